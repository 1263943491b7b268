Switching opamp: making the split output branches track (review C1)
======================================================================

Opamps ``weipa_ota_a`` and ``weipa_ota_b`` (see the opamp note, "Topology", "Output stage"). Each output
branch (FB, CF, CA, CB, CC, CM) joins the common PMOS drain ``dp*`` to the common NMOS drain ``dn*``
through its own PMOS-lvt and NMOS-lvt power switch, and the output stage's DC current flows through
every branch's pair. Review C1 asks stage 1's Cs_a/Cs_b branches to agree with its Cf branch within
about 1 mV at the instant stage 2 samples them.

All figures are schematic simulations (ngspice 45, SKY130 models). "signoff" runs are
``signoff sim signoff/weipa.toml stage1|stb --corner C`` (stage1 nominal only: ``--samples 0``; the
tt stage1 run has its 10 fixed-seed mismatch samples at -20 C and at 85 C); "scratch" runs are
copies of those decks with only the opamp's branch switches changed in the netlist. The first cut's
mismatch figures below were measured with the same sign-off bench before this work.

Starting point (first cut)
--------------------------
Branch switches per side: FB 4, CF 4, CA 2, CB 2, CC 4, CM 1 "units", each branch drawn as one
device of that many unit widths (ota_a PMOS 2 um/L 0.35 per unit, n-well on VDD; NMOS 0.84 um/L 0.15
per unit; ota_b half the widths).

* signoff stage1, ss, 1.62 V, -20 C, nominal: ``branch_mv`` = 13.6 mV, gain 2.0029.
* signoff stage1 with ``--corner ss``, 1.62 V, -20 C and 85 C, the row's 10 fixed-seed mismatch
  samples each (so at ss process, not the row's tt): branch differences 14-42 mV, gain 1.96-2.057
  (sigma 1.5 %); the row asks 2 +/- 0.5 %. No tt mismatch run of the first cut was made.
* signoff stb, ff (1.98 V): phase margin (lowest of dm/cm) per opamp at 85 C: 61.7, 65.8, 58.6, 58.6,
  58.6, 56.8 deg (opamps 1-6); at -20 C 62.4 ... 57.1 deg. op_err_mv_1 = 13.6 mV at ff/85 C (row
  review_r6_op, already outside +/- 10 mV before this work).
* signoff stb, ss (1.62 V): lowest margins 67.4 deg (-20 C) and 62.9 deg (85 C), opamp 6; the
  nominal-temperature run of this corner was stopped by the machine (exit -9) and gave no value.

Mechanism (checked)
-------------------
Scratch run of the stage1 deck at ss, 1.62 V, -20 C, nominal, reading the switches' operating point
at the instant P2E falls:

* the drop from ``dp`` to ``dn`` is 0.21-0.28 V; each branch node is the divider of its two switch
  conductances between them;
* the NMOS switch has its source on ``dn`` (~0.72-0.75 V): body effect puts its Vth at 0.78-0.79 V
  against Vgs 0.87-0.90 V, so it is near saturation (Vds 0.07-0.18 V); the PMOS switch, n-well on
  VDD, has Vth 0.65-0.68 V;
* the nominal 13.6 mV is not mismatch: the branches are not scaled copies. The 2-unit NMOS
  (W 1.68) has Vth 14 mV above the 4-unit one (W 3.36), the 2-unit PMOS (W 4) 22 mV below the
  4-unit one (W 8): width effects on the threshold, at low overdrive.

So each branch must be a number of identical unit devices (separate instances: each its own
mismatch draw, and no width effect between branches), the PMOS should lose its body effect, and
the pair's drop and relative conductance mismatch must fall.

Attempts
--------
Scratch sweep of the unit size (stage1 deck, ss, 1.62 V, -20 C; every branch drawn as identical
unit instances, PMOS n-well on ``dp``; ota_a unit widths PMOS/NMOS; one mismatch draw is seed 3
or 5 of the deck's fixed seeds, so it is one sample, not a spread):

==================  ==================  ==================  ===========================
unit P / N (um)     branch_mv nominal   branch_mv seed 3    note
==================  ==================  ==================  ===========================
first cut           15.5                -                   scratch copy of the sign-off
4 / 2               0.37                -                   gain 2.0042
4 / 3               0.36                4.9                 gain 2.0105 (seed 3)
8 / 3               0.29                2.5                 gain 2.0026 (seed 3)
8 / 6               -                   1.9 (seed 5: 1.4)   gain 1.988 at seed 5
12 / 10             -                   1.1                 gain 2.0049 (seed 3)
==================  ==================  ==================  ===========================

With the units, the nominal difference falls from 15.5 mV to 0.3-0.4 mV at any size; the output
CM moves from 0.855 V to 0.90 V, because the CM branch no longer reads another level than the
signal branches. The mismatch part falls only slowly with size: at the high output the NMOS switch
stays near saturation (Vgs 0.83 V on Vth 0.79 V, Vds 0.15-0.17 V even at 10 um), so its current
mismatch moves the branch node by (PMOS drop) x (relative current error). Scratch stb runs (ff,
1.98 V, 85 C; ota_b units at half the ota_a widths) show the price: the switches' gate-channel
capacitance sits on the output nodes (PMOS L is 0.35 um, the lvt minimum):

=====================  =====================  ===============================
unit P / N (um)        PM opamp 1 (ota_a)     lowest PM, opamps 3-6 (ota_b)
=====================  =====================  ===============================
first cut              61.7 deg (signoff)     56.8 deg (signoff)
4 / 3, ota_b 2 / 1.5   58.2 deg               51.5 deg
6 / 4, ota_b 3 / 2     55.1 deg               48.9 deg (below 50)
12 / 10, ota_b 6 / 5   45.9 deg (signoff)     43.1 deg (signoff)
4 / 3, ota_b 1 / 0.42  58.5 deg               56.0 deg
=====================  =====================  ===============================

Attempt 1: units of 12 / 10 um (ota_b 6 / 5 um), PMOS n-well on its source
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
* signoff stage1, ss, 1.62 V, -20 C, nominal: branch_mv 0.21 mV (was 13.6), gain 2.0014.
* signoff stage1, tt, 1.62 V, 10 samples at each temperature: gain 1.9983-2.0026 at
  -20 C (sigma 0.07 %), but 2.0023-2.0147 at 85 C (mean 2.0094): 6 of 20 outside 2 +/- 0.5 %.
  Nominal branch_mv at tt/-20 C 0.40 mV.
* signoff stb, ff: dm phase margin 45.9 deg (opamp 1), 43.1 deg (opamp 6) at
  85 C; 46.9 / 43.8 deg at -20 C. Below the 50 deg row.

Cause: ~0.6 pF of gate-channel capacitance per side on the output nodes (PMOS 204 um x 0.35 um,
NMOS 170 um x 0.15 um in ota_a) lowers the output pole. The gain above 2 at 85 C is likely the
less damped step read at the sampling instant (not checked with a step run). Rejected: it breaks
the stb margins.

Attempt 2 (kept): units of 4 / 3 um in ota_a, 1 / 0.42 um in ota_b, PMOS n-well on its source
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
ota_a: PMOS unit 2x the first cut's, NMOS unit 3.6x (L 0.15 um, so its capacitance is cheap); ota_b
keeps the first cut's unit widths (its stages need less accuracy than its phase margin is worth) and
gains the identical units and the PMOS wells on ``dp``.

* signoff stage1, tt, 1.62 V, 10 samples at each temperature: gain 1.9998-2.0134 at
  -20 C (mean 2.0048), 1.9875-2.0144 at 85 C (mean 2.0026); all 20: sigma 0.34 % (first cut 1.5 %),
  5 of 20 outside 2 +/- 0.5 %. Nominal branch_mv at tt/-20 C 0.59 mV.
* signoff stage1, ss, 1.62 V, -20 C, nominal: branch_mv 0.34 mV (was 13.6; review C1
  met), gain 2.0046 (was 2.0029).
* signoff stb, ff, 1.98 V: phase margin per opamp 1-6 at 85 C 57.2, 60.8, 58.9,
  58.9, 58.9, 56.9 deg (first cut 61.7, 65.8, 58.6, 58.6, 58.6, 56.8); at -20 C 58.0 ... 57.9 deg
  (first cut 62.4 ... 57.1). op_err_mv_1 at ff 7.2 mV (first cut 13.6 mV; row review_r6_op now met
  at ff).
* signoff stb, ss, 1.62 V: lowest margin 65.1 deg at -20 C and 61.5 deg at 85 C,
  opamp 6 (first cut 67.4 and 62.9); opamp 1 69.4 / 65.9 deg (first cut 76.0 / 70.7). op_err_mv_1
  30.3 mV at ss/-20 C (first cut 43.4 mV; row review_r6_op still missed at ss).

Kept: it meets review C1 on its row (ss, nominal), cuts the tt gain spread from 1.5 % to 0.34 %
sigma and keeps every stb margin above 56 deg. It does not meet the stage-1 gain row (2 +/- 0.5 %
over the 20 mismatch samples: 5 outside), and the opamp-1 margin at ff falls by 4.5 deg.

Attempt 3 (scratch only, rejected): ota_a NMOS unit 6 um, PMOS 4 um
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
To see which switch now sets the spread: scratch copies of the tt/1.62 V/-20 C mismatch runs (5 of
the 10 fixed seeds; the other 5 not run) gave gain 1.9856-2.0158, no better than attempt 2,
and the scratch stb run at ff/85 C gave 56.3 deg for opamp 1 (58.5 deg for attempt 2 in the same
scratch deck). The remaining spread comes from the PMOS switches (weakest at low outputs, Vsg ~0.88
V) and wider PMOS units (L 0.35 um, the lvt minimum) cost the most phase margin.

Open
----
* Stage-1 gain row (tt, 1.62 V, 2 +/- 0.5 % over 20 samples): 5 samples outside with attempt 2.
  Attempt 1 shows the branches can be made to track (sigma 0.07 % at -20 C) but only with ~0.6 pF
  more on each output; the next step is wider PMOS units together with a new nulling resistor /
  Cc for ota_a to win the margin back, or less output-stage current (smaller drop), neither run yet.
* The PMOS n-well on ``dp`` adds the well-to-substrate capacitance to ``dp``; the schematic models
  have no such device, so it is not in these figures (expected a few tens of fF in ota_a, against
  ~1 pF of load). In power-down ``dp`` floats and a branch node above it forward-biases the drain-well
  junction: it only clamps ``dp``, there is no path to a supply.
* Not run with the units: the switched-transient table of the opamp note (settling, error, CM,
  supply current), the stb runs at tt, the whole-converter and wake benches, charge injection at
  turn-off (the next stage samples on P2E before the branch switches open, so it does not enter
  stage 1's residue), and extraction.
* The scratch copy of the first cut's stage1 deck gave 15.5 mV against the sign-off's 13.6 mV: it
  saved more vectors (the switches' operating points), which changes the time steps.
