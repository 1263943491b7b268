Switching opamps: weipa_ota_a (stages 1-2) and weipa_ota_b (stages 3-6)
==========================================================================

Sources: ``xschem/src/weipa_ota_a.cell``, ``xschem/src/weipa_ota_b.cell`` (device tables with the
reason for each size), the sheets ``xschem/weipa_ota_*.sch/.sym`` made from them, and the stability
bench ``stb`` (note "Stability bench"). Technique: WEIPA architecture, "Switching opamp"; "A 10-Bit
300-MS/s Pipelined ADC With Digital Calibration and Digital Bias Generation" (Fang and Wu), Sections III and
VI. All figures below are schematic simulations (ngspice 45, SKY130 models), first cut.

Ports (fixed): ``VDD VSS INP INN ON ONB VBP VBN VREFP VREFN OFBP OFBN OCFP OCFN OCAP OCAN OCBP OCBN``.
INP is the P side's summing node: a rise of INP lowers every P output. VBN is not used.

Topology
--------
* **First stage, folded cascode.** PMOS lvt pair at VCMI (~0.4 V), tail from VBP (L=0.5) through a
  PMOS power switch. The pair drains fold into NMOS sinks (L=0.5) and NMOS cascodes (L=0.3) whose
  drains G1P/G1N, fed from VBP sources (L=0.5, own power switches), drive the output stage. The fold
  is needed because a PMOS pair at VCMI must keep its drains below VCMI+|Vt| (~0.8 V) while the
  output NMOS needs its gate at 0.8-0.9 V. The cascode gate VCN comes from a narrow long diode
  (W=0.42, L=4, 5 uA from VBP) between two power switches, held on a 50 fF MIM while off.
* **First-stage CM.** Two res_high_po resistors (400 kohm, ota_b 800 kohm) from G1P/G1N to CMS,
  each bridged by a 20 fF MIM (10 fF in ota_b), and CMS drives the sink gates: the G1 common mode is
  the sink's Vgs at its density, and the output NMOS (same L and finger width) takes that density.
* **Output stage.** Per side an NMOS common source (gate G1) and a PMOS source (gate VC, the CMFB
  node), joined only through a PMOS-lvt and an NMOS-lvt power switch per branch: FB (own Cf), CF,
  CA, CB (next stage), CC (compensation) and CM (CMFB). Each branch is a number of identical unit
  switches in proportion to its capacitance (FB 4, CF 4, CA 2, CB 2, CC 4 (ota_b 3), CM 1), each unit
  its own instance: units 4 um PMOS / 3 um NMOS in ota_a, 1.0 / 0.42 um in ota_b. The PMOS switches
  have their n-well on their source ``dp`` (no body effect). See "Branch agreement" below.
* **Compensation.** Miller Cc (MIM, 160 fF; ota_b 75 fF) in series with a res_high_po nulling
  resistor (3 kohm; ota_b 8 kohm), from G1 to the dedicated CC branch.
* **CMFB.** 60 fF (ota_b 30 fF) MIM from each CM branch node to VC. While off: OCMP to VREFP (PMOS,
  Vsg 1.15 V), OCMN to VREFN (NMOS, Vgs >= 0.97 V), VC to VBP (NMOS; VBP <= 0.8 V so Vgs >= 1.1 V).
  No standard-Vt switch passes a mid-rail level. When on, output CM = (VREFP+VREFN)/2 + the gate
  offset that the output PMOS needs from VBP, times (1 + C_VC/2C_cm).
* **Off state.** Every current path has a switch: tail, fold sources, sinks, cascode bias and the
  branch switches. The first-stage nodes and VCN float and keep their level; Cc keeps its charge.

Sizes and currents (DC, tt, 1.8 V, 27 C, stb operating point; * at tt, 1.62 V, 85 C)
------------------------------------------------------------------------------------
=========================  =====================  ===================
item                       weipa_ota_a            weipa_ota_b
=========================  =====================  ===================
tail / fold source / sink  50 / 25 / 50 uA        20 / 10 / 20 uA
input pair (lvt, L=0.35)   W=40, gm 0.28 mS*      W=16
output stage per side      ~136 uA, gm2 0.93 mS*  ~60 uA
output PMOS (VC)           W=26 nf=13 L=0.5       W=12 nf=6 L=0.5
output NMOS (G1)           W=9 nf=2 L=0.5         W=4 nf=2 L=0.5
Cc / Rz / C_cm             160 fF / 3 k / 60 fF   75 fF / 8 k / 30 fF
supply current (DC op)     ~381 uA                ~165 uA (sum of ratios)
=========================  =====================  ===================

Figures measured
----------------
**Loop stability** (a single-opamp deck of the first cut, since folded into the ``stb`` bench; opamp
held on with its real load, CMFB loop by Blackman's relation at the outputs):

=================  =====  =======  =========  =================  ======  ======
corner             opamp  A0*beta  UGF (MHz)  PM dm (deg) PM cm  op_err
=================  =====  =======  =========  =================  ======  ======
tt, 1.8 V, 27 C    a      63.5 dB  95.7       62.7               84.8    -17 mV
tt, 1.62 V, 85 C   a      59.8 dB  80.2       62.8               82.2    -22 mV
ss, 1.62 V, 85 C   a      61.9 dB  84.0       62.4               80.2    -35 mV
ss, 1.62 V, -20 C  a      69.9 dB  108.9      70.1               77.0    -59 mV
tt, 1.62 V, -20 C  a      67.5 dB  106.3      67.2               79.4    -33 mV
ff, 1.98 V, 85 C   a      55.5 dB  66.4       66.2               88.2    -8 mV
tt, 1.8 V, 27 C    b      62.8 dB  75.8       58.1               81.8    +10 mV
tt, 1.62 V, 85 C   b      59.6 dB  64.6       60.3               78.8    0 mV
ss, 1.62 V, 85 C   b      61.5 dB  66.6       60.9               76.3    -19 mV
ss, 1.62 V, -20 C  b      70.0 dB  89.0       66.5               73.1    -27 mV
tt, 1.62 V, -20 C  b      67.6 dB  85.1       63.1               75.6    +3 mV
ff, 1.98 V, 85 C   b      56.2 dB  56.1       62.0               86.2    +14 mV
=================  =====  =======  =========  =================  ======  ======

**Gain at the swing ends (review R3)**: static loop gain from two operating points of the stb
configuration (sampled level offset by d and d+0.5 mV on every capacitor, A0*beta = 1/(1-G/G0)),
outputs at VCM and VCM +/- 0.25 V per side. Needed: A0*beta >= 56.5 dB (A0 >= 64 dB at beta 0.42).
The ``stb`` bench now prints this for opamp 1 at every run as a0beta_lo_db_1 and a0beta_hi_db_1
(note "Stability bench", "Method").

=================  =======  ========  ========  =======  ========  ========
corner             a, VCM   a, +0.25  a, -0.25  b, VCM   b, +0.25  b, -0.25
=================  =======  ========  ========  =======  ========  ========
tt, 1.62 V, 85 C   61.0 dB  59.5 dB   59.6 dB   60.8 dB  59.2 dB   59.2 dB
ss, 1.62 V, 85 C   63.0 dB  60.9 dB   60.9 dB   62.7 dB  60.2 dB   60.2 dB
ss, 1.62 V, -20 C  70.8 dB  66.8 dB   66.8 dB   71.0 dB  66.8 dB   66.9 dB
=================  =======  ========  ========  =======  ========  ========

**Switched transient** (scratch deck: one opamp in its stage, 20 MHz, ON from 1 ns edges through
50 ohm, own Cf/Cs and the next stage's Cf/Cs_a/Cs_b as MIM, 20 fF comparator load on OCF, 5 fF
per branch; input +/-0.45 V differential alternating each period, digit +/-1, so the residue is
+/-0.40 V and the branches start each phase from the next stage's reference levels). Settling:
time from the ON mid-edge until the differential output stays within 0.1 % of its end value.
Error: end of phase (0.5 ns before ON falls) against 2*Vin - d*Vref. Branch: largest difference
between OFBP and OCFP/OCAP/OCBP at that instant. Currents: opamp supply only.

====================  ============  ============  ===========  ==========  ===========  ============
corner                settle 0.1%   error         out CM (V)   branch      I end/phase  I off
====================  ============  ============  ===========  ==========  ===========  ============
a: tt, 1.8 V, 27 C    10.6-11.2 ns  0.34-0.38 mV  0.916-0.924  0.5-2.7 mV  441-450 uA   77-90 nA
a: ss, 1.62 V, -20 C  11.5-11.9 ns  0.58 mV       0.893-0.899  4.1-8.4 mV  444-450 uA   < 20 nA
a: ss, 1.62 V, 85 C   12.7-13.1 ns  0.44-0.46 mV  0.894-0.900  1.1-6.4 mV  443-449 uA   121-134 nA
a: tt, 1.62 V, 85 C   13.9-14.2 ns  0.45-0.48 mV  0.904-0.910  0.8-2.7 mV  439-444 uA   0.95-0.99 uA
a: ff, 1.98 V, 85 C   15.9-16.1 ns  1.03 mV       0.950-0.955  0.6-1.0 mV  426-431 uA   8.2 uA
b: tt, 1.8 V, 27 C    17.1-19.3 ns  0.54-0.60 mV  0.944-0.990  0.5-5.4 mV  169-189 uA   54-62 nA
====================  ============  ============  ===========  ==========  ===========  ============

Turn-on: the supply current reaches 80 % of its phase peak 0.01-0.25 ns after the ON mid-edge
(the first-stage nodes and Cc keep their state while off); the settling times above run from the
ON edge and so include it.

Branch agreement (review C1)
----------------------------
The note "Switching opamp: making the split output branches track (review C1)", section
"Attempts", records each run. Every branch node is the divider of its two switch conductances
between ``dp`` and ``dn``, and the output stage's DC current flows through it. In the first cut
each branch was one device of its total width: the 2-unit and 4-unit devices differ in threshold by 14 mV (NMOS) and 22 mV (PMOS) through width effects, and at
ss/1.62 V/-20 C, where the NMOS switch sits near saturation (Vth 0.79 V with body effect, Vgs
0.87-0.90 V), that gave 13.6 mV between stage 1's branches. Identical unit instances, the PMOS
n-well on ``dp`` and wider ota_a units (4 / 3 um) give (sign-off runs, schematic):

=======================================  ======================  ======================
figure                                   first cut               units (now)
=======================================  ======================  ======================
stage1 branch_mv, ss, 1.62 V, -20 C      13.6 mV                 0.34 mV
stage1 gain, ss, 1.62 V, -20 C           2.0029                  2.0046
stage1 gain, tt, 1.62 V, 20 samples      1.96-2.057 (1.5 %)      1.9875-2.0144 (0.34 %)
stb lowest PM, ff, 1.98 V, 85 C          56.8 deg (opamp 6)      56.9 deg (opamp 6)
stb PM opamp 1, ff, 1.98 V, 85 C         61.7 deg                57.2 deg
stb op_err_mv_1, ff                      13.6 mV                 7.2 mV
=======================================  ======================  ======================

The loop-stability and switched-transient tables above are of the first cut and were not rerun in
full with the units (only the ff and ss stb runs listed in "Attempts").

Not met or not shown (open)
---------------------------
* ON current: ~440-450 uA at the end of the phase in ota_a (budget ~350 uA), 170-190 uA in
  ota_b (~150 uA); the DC point is 381 uA. The G1 common mode settles above its DC value in the
  switched run (0.87-0.91 V against 0.857 V) and the output stage draws more; the CMFB loop crosses
  over at only 20-28 MHz.
* Branch agreement under mismatch: nominal 0.34 mV at ss/1.62 V/-20 C (review C1 met), but with
  fixed-seed mismatch at tt/1.62 V the stage-1 gain still spreads 1.9875-2.0144 (sigma 0.34 %, 5 of
  20 samples outside 2 +/- 0.5 %). Wider switches track better but cost phase margin; see "Branch
  agreement" above.
* The operating-point CM of the stb bench differs from the switched run's end-of-phase CM (0.883 V
  against 0.924 V at tt): review R6 asks for 10 mV.
* ota_a PM at tt/1.62 V/85 C is 62.8 deg (target 65); crossover there is 80.2 MHz (floor 80).
* ota_b settles to 0.1 % in 17-19 ns at tt (its stages need less accuracy than stage 1; not judged).
* Off current at ff/1.98 V/85 C is 8.2 uA (leakage of two off lvt branch switches in series while
  the output PMOS is on with VC = VBP); in power-down VBP = VDD turns that PMOS off (not simulated).
* Not run: mismatch, switch Ron plots at ss/1.62 V/-20 C, power-down, noise, ota_b transients at
  other corners, VCMI other than 0.40 V.

Design failures met
-------------------
1. *Unfolded first stage did not fit the levels.* A PMOS pair at VCMI must keep its drains below
   ~0.8 V, the output NMOS needs 0.8-0.9 V on its gate. Fix: folded cascode.
2. *First-stage CM time constant ~10 ns.* The 400 kohm sense resistors alone with the sink gates
   gave a slow CM that wandered each phase; settling took 21-22 ns. Fix: 20 fF MIM across each
   resistor.
3. *Asymmetric Cc slewing.* With the fold sink (40 uA) below the tail (50 uA) one side slewed at
   only the fold-source current. Fix: sink = tail = 50 uA, fold source 25 uA.
4. *Mirror ratios 20 % low.* PMOS mirrors drawn with wide fingers (6-8 um) fall in another model bin
   than the W=2 um VBP reference and gave ~80 % of their ratio. Fix: 2 um fingers (nf = W/2).
5. *Output NMOS takes 1.45x the sink density.* Sink Vds ~0.3 V against ~0.9 V (DIBL at L=0.5).
   Fix: output NMOS sized down (W=9 for 5 um of sink), sink Vds raised to ~0.45 V (VCN diode L=4).
6. *Stability bench operating point at 85 C.* Resistors of R*C = 0.2 s (3e12 ohm) across the CMFB
   capacitors lost against leakage on VC; the bench found an output CM of 1.46 V. Fix: R*C = 0.1 ms
   for the CMFB capacitors only (the Cf/Cs network keeps its 0.8 Hz pole).
7. *lvt switches with several fingers.* nfet_01v8_lvt at 0.84 um fingers with nf=4 (and 1 um with
   nf=4) stops ngspice (negative u0 in the selected bin). Kept nf=1; see the branch-agreement item.
8. *Probe-based gain at the swing ends.* The two-injection return ratio taken on one side only is
   wrong when the two sides sit at different levels (it gave 41-45 dB). Fix: static two-point gain
   for the R3 check.
9. *Split branches not scaled copies.* One device a branch (widths 1, 2 and 4 units) gave thresholds
   that differ with width; with the NMOS switch near saturation at ss/-20 C the branches differed by
   13.6 mV. Fix: identical unit instances, PMOS n-well on its source, wider ota_a units (the
   mismatch part is reduced, not removed: wider units cost phase margin).

