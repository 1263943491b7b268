Stage 1's comparator trip points in the converter
==================================================

Stage 1's two comparators read the input pins directly and latch on L1, which rises just after P1E has
opened the bottom plates; the samplers open when P1 falls. In the whole converter with the drawn first
stage extracted, their trip points sit 15 to 35 mV beyond the nominal +-125 mV at every corner:

==================  ===============  ==============  ================  ============  ============
corner              L1 after P1E     P1 after L1     digit after L1    upper trip    lower trip
==================  ===============  ==============  ================  ============  ============
tt, 1.8 V, 27 C     0.23 ns          0.44-0.45 ns    1.3-2.5 ns        +140..+150    -140..-150
ss, 1.62 V, -20 C   0.33 ns          0.64-0.66 ns    1.8-4.3 ns        +140..+150    -140..-150
ff, 1.98 V, 85 C    0.19-0.20 ns     0.32-0.35 ns    1.1-1.8 ns        +150..+160    -150..-160
ff, 1.98 V, -20 C   0.19 ns          0.25-0.26 ns    1.1-1.8 ns        +150..+160    -150..-160
==================  ===============  ==============  ================  ============  ============

Trip points are in mV of the source's differential level. Each run is a scratch command bench (not
committed) that ``signoff sim`` ran from a copy of the sign-off configuration with the bench added, on the
design of commit 67d51ee: the adc bench's deck (the whole converter, stage 1 extracted, the controller in
d_cosim), the release level for six clocks, then held levels of +-120 to +-190 mV in 10 mV steps, each sign
in turn, with stage 1's digit read as the adc bench reads it. A trip point lies between the last level that
gives the old digit and the first that gives the new one. The digit delay runs from L1's crossing of VDD/2
to the last crossing of the digit outputs. From L1's rise to 2 ns later the pins' differential voltage stays
within 10 mV of the source level. Three fixed-seed mismatch samples at fast, -20 C (the same bench with
``--samples 3``) trip between +150 and +160 mV and between -150 and -160 mV, as the nominal run does; at the
10 mV step of the levels they do not differ from one another (with an earlier state of the sampler the same
three samples differed by one step, so the bench does draw mismatch).

The drawn comparator still decides after the samplers have opened, because its internal nodes carry the
wiring of the netlist-driven layout and it is about three times slower than its schematic (the runs
below). Since the samplers now open without drawing charge from the pins, that late decision sees the
input as it was at the latch edge. The remaining shift lies inside the 60 mV threshold budget of the
redundancy (WEIPA architecture, Budgets). A comparator drawn with less wiring on its internal nodes would
decide before P1 falls; it comes with the stage redraw.

Design failure
--------------

Before the repair the same cell tripped at +-154 mV (ss) to +-214 mV (ff, 85 C) in the converter, and
at fast, -20 C its digits changed near -311 and +283 mV, beyond the +-250 mV that the redundancy corrects.
``signoff sim signoff/weipa.toml adc --corner ff --at temp=-20 --at stair_only=1`` on the design of commit
23a6b64 read the staircase 14 LSB off (worst step 12, the steps at ideal codes 50 to 62 all reading 64).

*Cause.* The sampler's M1 grounded the boost capacitor's bottom plate on P1B, which rises one gate before
P1 falls, while the switch gate and with it M4 were still high, so each pin was pulled towards ground
through M4 and M1: 0.4 pC a pin, a common-mode step of 190 to 250 mV and a differential dip of 26 to 50 mV,
just as the slow drawn comparator was deciding. L1, driven by a 5/2 um inverter into nine comparator
clocks (stages 1, 3 and 5 and the flash), rose 0.40 ns after P1E at fast, -20 C, and only 0.05 ns before
P1 fell, so at that corner the step arrived at the start of the decision.

*Fix.* The sampler breaks before it makes: a transmission gate between VIN and M4 opens with CK, and M1
waits for CK to fall (note "Bias tree, input sampler and stage capacitor arrays"). L1 and L2 are taken
from the early phases and end in 16/6 um drivers, so L1 rises only after P1E has fallen, 0.19 to 0.33 ns
after it in the converter, and leads P1's fall by 0.25 to 0.66 ns. The row ``staircase_ff_cold`` holds the
staircase at fast, 1.98 V, -20 C.

Diagnosis runs
--------------

The runs that found the cause used stage 1 alone. Each is a scratch deck (not committed) run by ``signoff
sim`` from a copy of the sign-off configuration with one deck bench added, on the working tree of commit
a4632e3. The deck holds the bias, the clock generator, the drawn ``weipa_stage1`` from its extracted layout
(C only), stage 2 and stage 3's capacitors as its load (as in the stage1 bench), the pins at 0.9 V common
mode through 200 ohm a side with the core's 30 fF route estimate, and a 0.1 ns step limit. Two pairs of
schematic ``weipa_cmp_q`` are added as witnesses, both clocked by the same L1: pair A on the pins
themselves, pair B on inputs of their own through 200 ohm from the same sources (the block bench's
arrangement). The input is either a ramp of 4 mV a clock over 30 clocks or held levels of alternating sign
stepping outwards, 6.7-12 mV a step. Every figure is nominal (no mismatch sample).


=========================  ======  ==============  ============  ============  ============  ===============
run                        corner  L1 after P1E,   stage 1       pair A        pair B        digit delay,
                                   P1 after L1     (drawn)       (pins)        (own inputs)  drawn / pair A
=========================  ======  ==============  ============  ============  ============  ===============
ramp, 30 clocks            tt      0.17, 0.46 ns   +172 / -172   +124 / -132   +124 / -124
alternating levels         tt      0.17, 0.46 ns   +178 / -178   +130 / -130   +118 / -118   1.4-2.4 / 0.4-0.7 ns
alternating levels         ss      0.26, 0.68 ns   +154 / -154   +142 / -142   +130 / -130   1.8-4.7 / 0.6-1.0 ns
alternating levels         ff      0.24, 0.25 ns   +214 / -214   +130 / -130   +118 / -118   1.2-1.9 / 0.3-0.5 ns
stage 1 latched early      tt      -0.90, 1.54 ns  +145 / -152   +125 / -125   +125 / -125
stage 1 latched earlier    tt      -4.41, 5.04 ns  +145 / -152   +125 / -125   +125 / -125
1 pF on each pin           tt      0.17, 0.46 ns   +158 / -158   +118 / -125   +125 / -125
=========================  ======  ==============  ============  ============  ============  ===============

Trip points are in mV of the source's differential level; the resolution is +-2 mV (ramp), +-3.3 mV (tt
alternating runs from 0.095 V) and +-6 mV (alternating runs from 0.10 V). The ss corner is 1.62 V and
-20 C, the ff corner 1.98 V and 85 C. In the two early runs stage 1's comparators take an ideal latch edge
1.54 ns and 5.04 ns ahead of P1's fall, and the witnesses stay on L1. The digit delay runs from L1's
crossing of VDD/2 to the digit's, over the levels that change the digit.

Just before P1E falls the pins equal the source within 0.1 mV in every run. Around the latch edge at tt
the pins see three events. P1E's fall (the bottom plates open) moves them by +2 mV common mode and +3.5 mV
differential. L1's rise (four comparators' kickback) moves them by -18 mV and -5 mV, recovered within
0.2 ns. P1's fall (the samplers open) pulls the common mode down by 230 mV (193 mV at ss, 247 mV at ff),
with a differential dip and overshoot of 26-50 mV over the corners, and the pins recover in about 0.6 ns.
Each pin source delivers about 0.4 pC in that event, at up to 1.2 mA. The same step is recorded in the note
"Input kickback and absolute input range".

Inside the comparators at tt, 170 mV input: pair A's internal nodes xp and xn fall at about 12 V/ns and it
has decided before P1 falls. The drawn comparator's xp and xn fall at about 3.5 V/ns, and its latch nodes
op and on are still within 3 mV of each other when P1 falls (1.418 and 1.421 V); it resolves about 0.5 ns
later, after the pins' step. The extraction puts 24 fF of wiring on each of xp and xn, 16-27 fF on op and
on, and 29 fF on the tail node. In the upper comparator the pins also couple to the latch nodes
unequally (VINN to op 3.6 fF, VINP to on 1.5 fF); the lower comparator has no such coupling.


Findings
--------

The shift has two parts. The drawn comparator trips at +145/-152 mV even when it is latched 5 ns before the
samplers open, on quiet pins, where its schematic trips at +-125 mV on the same pins and edge. This static
part (about 23 mV at tt) belongs to the drawn cell, whose decision is three times slower than the
schematic's because of the wiring capacitance on its internal nodes; the runs do not isolate its mechanism
further. The rest is a race. P1 falls only 0.25-0.68 ns after L1, while the drawn comparator is still
deciding, and at that instant the samplers turn off with a 190-250 mV step on the pins. The step comes from
the boost circuit: P1B turns on the boost capacitor's bottom-plate switch (``XM1``) while the switch gate,
and with it ``XM4`` from the pin to that plate, is still 2.5 V high and takes 0.5 ns to fall, so each pin
is pulled towards ground. The race part grows as the gap from L1 to P1 shrinks (ss +-154 mV, tt +-172 to
178 mV, ff +-214 mV). Even the schematic cell is touched at ss (+-142 against +-130 mV on its own inputs).
A 1 pF capacitor on each pin reduces the step only to 158 mV and the trip points to +-158 mV, because the path
to ground draws charge for as long as the gate is high.

