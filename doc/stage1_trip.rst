Stage 1's comparator trip points in the converter
==================================================

In the whole-converter run at tt (``signoff sim signoff/weipa.toml adc --corner tt``) stage 1's digit
changes between input levels of 0.166 and 0.182 V and between -0.178 and -0.162 V, so its comparators trip
near +-170 mV. The comparator bench (``cmp_trip``) measures the same cell at 112-127 mV, and stages 2 to 6
trip near +-125 mV in the same run. The runs below find the cause on stage 1 alone.

Each run is a scratch deck (not committed) run by ``signoff sim`` from a copy of the sign-off
configuration with one deck bench added, on the working tree of commit a4632e3. The deck holds the bias,
the clock generator, the drawn ``weipa_stage1`` from its extracted layout (C only), stage 2 and stage 3's
capacitors as its load (as in the stage1 bench), the pins at 0.9 V common mode through 200 ohm a side with
the core's 30 fF route estimate, and a 0.1 ns step limit. Two pairs of schematic ``weipa_cmp_q`` are added
as witnesses, both clocked by the same L1: pair A on the pins themselves, pair B on inputs of their own
through 200 ohm from the same sources (the block bench's arrangement). The input is either a ramp of 4 mV a
clock over 30 clocks or held levels of alternating sign stepping outwards, 6.7-12 mV a step. A trip point is
the mean of the last source level that gives the old digit and the first that gives the new one, the
digit read 10 ns after the latch edge. Every figure is nominal (no mismatch sample).

Results
-------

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

Cause
-----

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

Recommendation
--------------

This is a fault to be fixed in the circuit, not a threshold for the model to carry. Its size depends on the
corner, on the decision time and on the source impedance that drives the pins, and at ff it exceeds the
60 mV threshold budget of the redundancy (WEIPA architecture, Budgets) before any offset is added.

The sampler must break before it makes: ``XM1`` must stay off until the switch gate has fallen, for example
driven from P1B through two small inverters (about 0.5 ns), so that P1's fall leaves only the switches'
channel charge on the pins. This costs two inverters per sampler and no static power, and it leaves the
phases and the non-overlap as they are. Delaying P1 itself would cost the same time out of phi2, and stage
1's settling error already reads 0.076 % of the 0.1 % allowed at ss. The drawn comparator should then be
redrawn with the wiring on xp, xn, op, on and the tail cut towards the schematic's and the pins kept clear
of op and on, so that it decides before P1 falls as its schematic does at tt, and L1 to P1's fall should exceed the
drawn comparator's decision time at every corner. The slow cell also costs amplification time: at ss the
drawn upper comparator's digit arrives 3.0-4.7 ns after L1, well into phi2, where the digit gates the
reference switches and the budget allows 1.5 ns for decision and reference switching.

The cmp_trip bench cannot see either part, because it runs the schematic cell on inputs of its own with no
sampler. The check that does is this set-up: stage 1 alone, drawn, on the pins through 200 ohm, with held
levels of alternating sign at 125 +- 20 mV and one or two between (about 10 clocks, 4-5 minutes), run at ff
where L1 to P1 is shortest and at ss. The same levels can ride in the model's block bench
(``benches/model_stages.sp``, the whole pipeline over about 12 clocks) to give the model stage 1's
in-circuit thresholds once the fault is fixed.

Not run here: mismatch samples, the ss and ff early-latch runs (so the static part is known at tt only),
a sampler or comparator with the changes above, and the whole converter.
