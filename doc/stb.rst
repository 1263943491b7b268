Stability bench: the six switching opamps in their amplification phase
=======================================================================

The bench ``stb`` (``benches/stb.sp``) holds each of the six opamps in its amplification phase with its
real load and measures its differential loop and its CMFB loop. It gives the row ``phase_margin``
(``stb.pm_deg`` at least 50 deg at every corner, -20 C and 85 C) and the project's row ``review_r6_op``.
Every figure here is a schematic simulation (ngspice, SKY130 models, leaf cells netlisted from their xschem
sheets).

Harness
-------
What the bench adds around one opamp is one subcircuit, ``stb_harness`` (``benches/stb_harness.inc``),
instantiated once per opamp. The opamp, its own array, the plates' sampling switches and the next stage's
load are instantiated beside it, so a deck for the drawn first stage can wrap the same harness around its
extracted cell. The harness contains the block's own references (1.15 V and 0.65 V through 50 ohm, each
with the core's 10 pF MIM), the loop probes, the DC network and the estimated wire loads.

=====================  ==========================================================================
port or parameter      connection
=====================  ==========================================================================
VDD VSS VCM VCMI VBP   supply, ground, common mode, summing-node level, the opamp's bias line
VREFP VREFN            the block's references (driven by the harness)
FBP FBN                the opamp's feedback pin (OFBP/OFBN)
CFP CFN                the Cf plates; the differential probe sits between FB* and CF*
CAP CAN CBP CBN        the Cs halves' plates
XP XN                  the summing nodes
OCFP ... OCBN          the next stage's plates (route estimate ``cwo`` on each)
VC OCMP OCMN           the opamp's CMFB gate node and CMFB capacitor plates (inner nodes)
cf, ccm                Cf and the CMFB capacitor per side (250 fF / 120 fF for ota_a, 125 / 100 for ota_b)
cwx, cwo               wire estimates on the summing nodes (2 fF) and on each branch route (6 fF)
=====================  ==========================================================================

The deck places opamp j (weipa_ota_a for 1-2, weipa_ota_b for 3-6) ON in stage j, with stage j's array at
digit 0 (P side Cs_a on VREFP, Cs_b on VREFN, mirrored on N), its plates sampled by two weipa_sampler
(stage 1's own samplers; for stages 2-6 they stand in for opamp j-1's branches), and stage j+1 sampling as
its load: that stage's array with its summing nodes reset, and its two weipa_cmp_q on the Cf branch with
the clock low. Opamp 6 drives the flash. Bias lines come from weipa_bias fed by 20 uA from a bench PMOS
mirror. Left out for run time are the next opamp (off), the previous opamp's branches and stage j's own
comparators; added back to opamp 3 in a scratch run of the first cut they lowered its margin by 1.0 deg.

Method
------
*DC point (review R6).* Across Cf and each Cs half the harness places R = 1e-4 s / C in series with the
sampled charge state VCM - VCMI and a correction source; across the CMFB capacitors R = 1e-4 s / C with
VBP - VREFP and VBP - VREFN. R is proportional to 1/C, so the feedback divider does not change with
frequency. The deck first switches every block through two conversions from that state (sample with the
summing nodes reset, amplify) and takes the end of the second amplification, 0.5 ns before P falls, as
the switched operating point. It sets each correction source to the capacitor's voltage there minus its
nominal state and solves the operating point.

*Differential loop.* A series source and then a shunt current at the feedback pin, in opposite phase on
the two sides, give T = 1/(i1 v2/i2 + i2) - 1 (two-injection method).

*CMFB loop.* It closes inside the opamp, so Blackman's relation at the output is used: a common-mode
current into both feedback pins with the loop live and with VC held by a 1 F bench capacitor gives
T = Z_held/Z_live - 1.

All six opamps are measured in the same four ac runs (1 kHz to 3 GHz, 30 points a decade). A loop with
no unity crossing prints 0 for its crossover and margin.

*Gain at the swing ends (review R3).* After the ac runs the deck offsets every charge state of opamp 1's
P side by d and of its N side by -d, which moves its outputs by 2d a side, and solves two operating points
4 mV apart in d at d = +/-0.125 V. A0 is the output step over the summing-node step, and the printed
figure is A0 times the capacitive feedback factor read at 1 MHz in the first ac run. With 2 mV and 8 mV
steps the figure moved by less than 0.1 dB.

Printed figures, per opamp j:

=================  ====================================================================================
figure             meaning
=================  ====================================================================================
tran_cm_v_j        output common mode at the end of the switched amplification
op_err_mv_j        operating-point common mode minus that (review R6, 10 mV)
op0_err_mv_j       the same for the nominal charge state, before correction
x_err_mv_j         summing-node common mode, operating point minus transient
a0beta_db_j        differential loop gain at 1 kHz
ugf_mhz_j          differential crossover
pm_dm_deg_j        differential phase margin
ugf_cm_mhz_j       CMFB crossover
pm_cm_deg_j        CMFB phase margin
cm_ratio_j         ugf_cm_mhz_j / ugf_mhz_j (the plan asks at least 1/3)
pm_deg             the smaller margin, once per opamp (row phase_margin)
beta_1             opamp 1's capacitive feedback factor at 1 MHz
a0beta_lo_db_1     opamp 1's static A0*beta, P output 0.25 V below its operating point, N above
a0beta_hi_db_1     the same with P 0.25 V above and N below (review R3 needs 56.5 dB)
=================  ====================================================================================

Results
-------
Runs: the deck as ``signoff sim signoff/weipa.toml stb --corner tt`` writes it, run on the cell netlists
of commit cf7edcf (split branches carrying DC current, note "Switching opamp: making the split output
branches track"), tt, 1.8 V.

=====  =====  =====  =====  =====  =====  =====  =====  ======  =======  ======
temp   j      A0*b   UGF    PM     UGF    PM     ratio  CM      op_err   op0_err
              dB     dm     dm     cm     cm            tran    mV       mV
                     MHz    deg    MHz    deg           V
=====  =====  =====  =====  =====  =====  =====  =====  ======  =======  ======
-20 C  1      67.5   103.1  62.3   32.2   89.7   0.31   0.960   +22.0    -60.0
-20 C  2      67.5   114.4  65.8   35.0   90.0   0.31   0.964   +20.0    -64.2
-20 C  3-5    67.6   89.5   64.3   22.9   80.7   0.26   0.977   +19.6    -70.1
-20 C  6      67.5   91.8   61.2   21.9   78.6   0.24   0.975   +20.9    -67.4
85 C   1      61.9   80.1   60.0   28.9   91.1   0.36   0.963   +25.2    -63.5
85 C   2      61.9   88.4   63.3   31.4   91.4   0.36   0.967   +23.0    -68.1
85 C   3-5    61.8   69.9   61.9   20.9   82.5   0.30   0.993   +19.1    -83.3
85 C   6      61.8   71.9   58.6   20.1   80.3   0.28   0.990   +20.8    -80.0
=====  =====  =====  =====  =====  =====  =====  =====  ======  =======  ======

Opamp 1 at the swing ends: beta_1 0.465 and 0.458, a0beta_lo_db_1 67.5 and 61.7 dB, a0beta_hi_db_1
67.5 and 61.7 dB at -20 C and 85 C, against 56.5 dB.

Before the harness the deck held six copies of the same block written out by hand. Run on the same
netlists at tt, -20 C and 85 C, the two decks agree within 0.0001 deg on every margin and within 1 uV on
every common mode. A run of the harness deck took 76 CPU-s at 85 C on one thread (the former deck about
66 CPU-s; the R3 points add four operating points), about 35 s of it netlist expansion.

On the opamp netlists of the reworked output stage (WEIPA architecture, "Switching opamp", amended) as
they stood during this work, the same command gave a lowest margin of 56.4 deg (opamp 6, -20 C),
op_err_mv_1 of -1.9 mV at 27 C, a CMFB ratio of 0.41-0.54 and a0beta_lo_db_1 of 74.6 and 66.5 dB at
-20 C and 85 C, in 104 CPU-s a run.

On those first-cut netlists the phase_margin row is met at tt (lowest 58.6 deg, opamp 6 at 85 C) and
review R6 is not: the operating point lies 19-25 mV above the switched common mode.

Opamp 1 is now the drawn first stage weipa_stage1 (extracted where the layout exists), its inner plates
and CMFB nodes reaching the harness through 0 V sources; the continuous phase is folded into (-180, 180],
because on the extracted stage it started a turn away. With the committed cells, the clean-clone CI run
gives a lowest margin of 56.3 deg (ff, -20 C) over the six opamps, corners and both temperature ends, and
op_err_mv_1 within -3.1 to +3.0 mV (README, results). On the extracted stage a0beta_db_1 and the R3
figures read about 40 dB: at 1 kHz capacitive paths of the extraction that the probe does not break
compete with the bench's DC-setting resistors, so they are no DC gain there (with the extracted
capacitors removed the same run read 69.8 dB); the schematic's figures are those above and in the opamp
note.

Not run here: ss and ff (the CI run gives them), mismatch, supplies other than each corner's own, and
output levels other than the common mode for opamps 2-6.

Failures met while building the bench
-------------------------------------
1. *Summing nodes pulled by leakage at 85 C.* With R*C = 0.2 s (1e11-1e12 ohm) the summing nodes of
   opamp 1 sat at 0.15 V instead of 0.43 V at tt, 85 C, from about 0.7 pA of junction leakage, and the
   bench read 44 dB and 27 MHz. R*C is now 1e-4 s (2e8 ohm on an ota_a summing node, 0.2 mV a pA).
2. *Run time.* The first deck (whole previous and next stages around every opamp, about 2300 transistors,
   24 ac runs) took 6 min a run, 95 s of it netlist expansion. The loads behind open switches were left
   out and all six opamps share four ac runs.
3. *One switched conversion is not a steady state.* After one conversion the output common mode was 8 mV
   from its value after two or four, so the bench switches two.
4. *R6 check against the nominal charge state.* The review's network as written puts the operating point
   18-134 mV below the switched one (op0_err_mv_j): after switching the capacitors hold another charge.
   The correction sources carry the transient's charge into the operating point; what remains
   (op_err_mv_j) is the first stage's common mode, which has not settled at the end of the 23 ns phase and
   cannot be carried into a DC point from outside the cell.
5. *Static gain with tight tolerances.* Solving the R3 points with reltol 1e-6 failed to converge at -20 C
   (gmin and source stepping both failed, then a transient operating point). With the default tolerances
   the figure agrees within 0.1 dB between 2 mV and 8 mV steps, and at 85 C it is the same with reltol
   1e-5, so the deck keeps the defaults.
6. *Device names in loops.* ngspice reads ``$j.vdp`` as the variable ``j.vdp``; the deck writes
   ``{$j}`` wherever a dot follows the index.
