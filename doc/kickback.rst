Input kickback and absolute input range
=======================================

The kickback bench (``benches/kickback.py``, ``make kickback``) drives stage 1 as the stage1
bench does: bias, clock generator, the drawn first stage from its extracted layout (C only), stage 2
and stage 3's capacitors as its load, and the bench set-up's pin sources at 0.9 V common mode through
200 ohm a side, clocked at 20 MS/s as in the converter. The differential input steps through 0,
+-0.25 and +-0.45 V (inside full scale, +-0.5 V), then +-0.6, +-0.75 and +-1.0 V, two samples a level,
each step 5 ns into phi2 as in the converter benches. The bench integrates each pin source's current
over every clock, reads the pins around the comparators' latch edge and the samplers' opening, and
checks every stage-1 MOSFET's terminal voltages and every plate and opamp output of stage 1 against the
rails.

The figures below come from ``signoff sim`` of the kickback bench at ff (1.98 V, 85 C) and at tt
(1.8 V, 27 C), with the bench's entry in the configuration, on the working tree of commit 8613721.
The leaf cells are schematics and stage 1 is extracted. Each run writes ``kickback.txt``, one row a
level, in its run folder.

Results
-------

=====================================================  ===============  ===============
figure (levels inside full scale)                      ff               tt
=====================================================  ===============  ===============
charge per clock from VINP, mean / worst               0.47 / 0.81 pC   0.44 / 0.79 pC
charge per clock from VINN, mean / worst               0.52 / 0.91 pC   0.49 / 0.90 pC
mean pin current at 20 MS/s                            9.5-10.3 uA      8.8-9.7 uA
kick on a pin, latch edge to the samplers' opening     47 mV            33 mV
kick on the differential input, same window            10.9 mV          11.2 mV
step on a pin as the samplers open (2 ns window)       230 mV           204 mV
absolute input range, differential                     +-0.6 V          +-0.6 V
absolute input range, each pin                         0.6-1.2 V        0.6-1.2 V
=====================================================  ===============  ===============

The charge is the integral of the pin source's current over one clock from its rising edge, and is
positive where the pin takes charge from the source. It depends on the level and on the previous
sample, because the Cs halves' top plates start each sampling phase at the reference that the last
digit chose. The worst single clock over every level, out-of-range levels included, is 1.24 pC (VINP
at +1.0 V) and 1.41 pC (VINN at -1.0 V) at ff.

The kick at the latch is the largest deviation of a pin from its value at the latch clock's rising
edge until P1 falls, 0.4-0.5 ns later. The step when the samplers open is the bootstrapped switches'
channel charge returned to the pins. It comes after the bottom plates have opened on the early phase,
so it does not enter the sample, and the pins recover to within 10 mV in 0.6 ns through the 200 ohm.

======  ===========  ===========  ===========================  ===============  =====
level   plates min   plates max   worst channel pair (device)  comparator pair  range
======  ===========  ===========  ===========================  ===============  =====
0       0.14 V       1.30 V       2.12 V (sampler boost)       2.20 V           yes
+-0.25  0.12 V       1.30 V       2.12 V (sampler boost)       2.21 V           yes
+-0.45  0.04 V       1.58 V       2.13 V (sampler boost)       2.22 V           yes
+-0.6   -0.05 V      1.81 V       2.12 V (sampler boost)       2.22 V           yes
+-0.75  -0.13 V      2.19 V       2.19 V (output gate)         2.21 V           no
+-1.0   -0.25 V      2.44 V       2.44 V (output gate)         2.21 V           no
======  ===========  ===========  ===========================  ===============  =====

The table is the ff run, the worse of the two signs at each level. At tt the same pattern holds 0.1-0.2 V
lower: the plates reach 2.06 V at +-0.75 V and 2.23 V at +-1.0 V against 1.8 V, and the worst pair
inside +-0.6 V is 1.98-2.01 V, the sampler's boost again.

The absolute input range is the largest level at which, for it and every smaller level of either sign,
no plate or opamp output of stage 1 goes more than 0.3 V beyond a rail and the input drives no
MOSFET's gate-source, gate-drain or drain-source voltage past VDD. Where a device exceeds VDD at zero
input already, its zero-input figure plus 0.05 V is the limit instead, because those overshoots
scatter by up to 0.03 V between levels. At +-0.75 V stage 1's output branches rise 0.21 V above VDD
(ff) while their split gates are off, so the gates' gate-drain voltage exceeds VDD. At +-1.0 V the
outputs rise 0.46 V above VDD and the plates leave the rails by more than 0.3 V.

Findings
--------

No level meets the check without the zero-input allowance, at either corner. At every level the
sampler's boost circuit drives the bottom plate of its boost capacitor 0.14 V below ground for about
80 ps at each P1 edge at ff, so the NMOS whose gate is P1 sees 2.12 V gate-source. The StrongARM
latches' internal nodes ring up to 0.22 V past a rail as they regenerate (2.20-2.22 V at ff, 2.01 V
at tt) and float 20-25 mV past it between latches. Both are independent of the input, and neither was
changed here. They are recorded as open items for the sampler and comparator cells, and the input range
above is stated on top of them.

The bulk pairs are not judged. The bootstrapped switches' gates sit VDD above the input by design, so
their gate-bulk and the boost node's drain-bulk voltages reach 2.67 V at zero input and 3.15 V at
+-1.0 V (ff). These are junction and off-state voltages of the boost circuit, not gate-oxide stress
across a channel.
