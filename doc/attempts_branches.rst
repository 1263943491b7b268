Switching opamp: making the split output branches track (review C1)
======================================================================

Opamps ``weipa_ota_a`` and ``weipa_ota_b`` (see the opamp note, "Topology", "Output stage"). Each output
branch (FB, CF, CA, CB, CC, CM) joins the common PMOS drain ``dp*`` to the common NMOS drain ``dn*``
through its own PMOS-lvt and NMOS-lvt power switch, and the output stage's DC current flows through
every branch's pair. Review C1 asks stage 1's Cs_a/Cs_b branches to agree with its Cf branch within
about 1 mV at the instant stage 2 samples them.

All figures are schematic simulations (ngspice 45, SKY130 models). "signoff" runs are the project's
sign-off runs of ``benches/stage1.sp`` and ``benches/stb.sp``; "scratch" runs are copies of the
sign-off decks with only the opamp's branch switches changed in the netlist.

Starting point (first cut)
--------------------------
Branch switches per side: FB 4, CF 4, CA 2, CB 2, CC 4, CM 1 "units", each branch drawn as one
device of that many unit widths (ota_a PMOS 2 um/L 0.35 per unit, n-well on VDD; NMOS 0.84 um/L 0.15
per unit; ota_b half the widths).

* signoff stage1, ss, 1.62 V, -20 C, nominal: ``branch_mv`` = 13.6 mV, gain 2.0029.
* signoff stage1, tt, 1.62 V, -20 C and 85 C, 10 fixed-seed mismatch samples each: branch
  differences 14-42 mV, gain 1.96-2.057 (sigma 1.5 %); the row asks 2 +/- 0.5 %.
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
