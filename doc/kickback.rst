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
(1.8 V, 27 C), with the bench's entry in the configuration, on the design of commit 67d51ee.
The leaf cells are schematics and stage 1 is extracted. Each run writes ``kickback.txt``, one row a
level, in its run folder.

Results
-------

=====================================================  ===============  ===============
figure (levels inside full scale)                      ff               tt
=====================================================  ===============  ===============
charge per clock from VINP, mean / worst               0.15 / 0.46 pC   0.15 / 0.49 pC
charge per clock from VINN, mean / worst               0.18 / 0.54 pC   0.17 / 0.57 pC
mean pin current at 20 MS/s                            3.1-3.5 uA       2.9-3.4 uA
kick on a pin, latch edge to the samplers' opening     30 mV            17 mV
kick on the differential input, same window            18 mV            15 mV
step on a pin as the samplers open (2 ns window)       29 mV            21 mV
absolute input range, differential                     +-0.75 V         +-0.45 V
absolute input range, each pin                         0.525-1.275 V    0.675-1.125 V
=====================================================  ===============  ===============

The charge is the integral of the pin source's current over one clock from its rising edge, and is
positive where the pin takes charge from the source. It depends on the level and on the previous
sample, because the Cs halves' top plates start each sampling phase at the reference that the last
digit chose. The worst single clock over every level, out-of-range levels included, is 0.87 pC (VINP
at +1.0 V) and 1.03 pC (VINN at -1.0 V) at ff.

The kick at the latch is the largest deviation of a pin from its value at the latch clock's rising
edge until P1 falls, 0.3-0.45 ns later; it includes the comparators' own kickback. The step when the
samplers open is the bootstrapped switches' channel charge returned to the pins. The samplers break before
they make, so no current flows from the pins into the boost circuit as they open (before the repair each
pin gave 0.4 pC and stepped by 0.2 V there; note "Stage 1's comparator trip points in the converter"). The
step comes after the bottom plates have opened on the early phase, so it does not enter the sample.

======  ===========  ===========  ===========================  ===============  =====
level   plates min   plates max   worst channel pair (device)  comparator pair  range
======  ===========  ===========  ===========================  ===============  =====
0       0.25 V       1.29 V       2.18 V (sampler, OFF gate)   2.21 V           yes
+-0.25  0.20 V       1.30 V       2.18 V (sampler, OFF gate)   2.22 V           yes
+-0.45  0.10 V       1.59 V       2.18 V (sampler, OFF gate)   2.22 V           yes
+-0.6   0.01 V       1.80 V       2.18 V (sampler, OFF gate)   2.22 V           yes
+-0.75  -0.07 V      2.19 V       2.19 V (output gate)         2.22 V           yes
+-1.0   -0.19 V      2.43 V       2.43 V (output gate)         2.21 V           no
======  ===========  ===========  ===========================  ===============  =====

The table is the ff run, the worse of the two signs at each level. At tt the plates reach 2.05 V at
+-0.75 V and 2.22 V at +-1.0 V against 1.8 V. Inside +-0.45 V the worst pair at tt is 2.02-2.04 V
(the sampler's M6, gate on P1), and at +-0.6 V the sampler's gate pull-down cascode M3C reaches 2.09 V
drain-source, 0.07 V above the zero-input figure, which ends the range at tt. M3 starts to pull the
cascode's source down on CKB while M1 waits for CK to fall, so M3C holds more of the boosted gate than
when both shared CKB (note "Bias tree, input sampler and stage capacitor arrays").

The absolute input range is the largest level at which, for it and every smaller level of either sign,
no plate or opamp output of stage 1 goes more than 0.3 V beyond a rail and the input drives no
MOSFET's gate-source, gate-drain or drain-source voltage past VDD. Where a device exceeds VDD at zero
input already, its zero-input figure plus 0.05 V is the limit instead, because those overshoots
scatter by up to 0.03 V between levels. At +-0.75 V stage 1's output branches rise 0.21 V above VDD
(ff) while their split gates are off, so the gates' gate-drain voltage exceeds VDD (2.19 V). At ff that
lies inside the zero-input figure plus 0.05 V only because the OFF node's overshoot (2.18 V at zero
input) raised the allowance, so the ff range of +-0.75 V says no more than +-0.6 V did before the
repair. At +-1.0 V the outputs rise 0.45 V above VDD and the plates leave the rails by more than 0.3 V.

Findings
--------

No level meets the check without the zero-input allowance, at either corner. At every level the node OFF
that drives the sampler's M1 overshoots VDD at ff by up to 0.2 V at a clock edge (2.18 V across its NOR's
NMOS), and the sampler's M6 sees 2.02-2.04 V gate-source at tt. The StrongARM latches' internal nodes
ring up to 0.22 V past a rail as they regenerate (2.20-2.22 V at ff, 2.01-2.02 V at tt) and float past it
between latches. These are independent of the input. They are recorded as open items for the sampler and
comparator cells, and the input range above is stated on top of them.

The bulk pairs are not judged. The bootstrapped switches' gates sit VDD above the input by design, so
their gate-bulk and the boost node's drain-bulk voltages reach 2.68 V at zero input and 3.17 V at
+-1.0 V (ff). These are junction and off-state voltages of the boost circuit, not gate-oxide stress
across a channel.
