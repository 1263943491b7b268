Switching opamps: weipa_ota_a (stages 1-2) and weipa_ota_b (stages 3-6)
==========================================================================

Each opamp is a two-stage Miller amplifier that draws current only while it amplifies, and whose
outputs, split after one output node per side, are the next stage's sampling switches (WEIPA
architecture, "Switching opamp"; "A 10-Bit 300-MS/s Pipelined ADC With Digital Calibration and Digital
Bias Generation", Fang and Wu, Sections III and VI). Sources: the xschem sheets ``xschem/weipa_ota_a.sch``
and ``xschem/weipa_ota_b.sch``, with the reason for each size beside the device. Every figure here is a
schematic simulation (ngspice 45, SKY130 models).

Ports: ``VDD VSS INP INN ON ONB VBP VBN VREFP VREFN OFBP OFBN OCFP OCFN OCAP OCAN OCBP OCBN``. INP is
the P side's summing node: a rise of INP lowers every P output. VBN is not used.

Topology
--------
* **First stage.** Folded cascode: PMOS lvt pair at VCMI (~0.4 V), tail from VBP through a power switch,
  NMOS sinks and cascodes, VBP fold sources with their own power switches. The G1 common mode is held
  by two res_high_po resistors to CMS (800 kohm in ota_a, 530 kohm in ota_b), each bridged by a MIM
  (60 / 30 fF), and CMS drives the sink gates. The cascode gate VCN comes from a long diode fed with
  20 uA in ota_a (5 uA in ota_b) between two power switches, held on a 50 fF MIM while off. Off, every
  first-stage node floats and keeps its level.
* **Output stage.** Per side an NMOS common source (gate G1) and a PMOS source (gate VC, the CMFB node)
  reach one output node OUT, each through one standard-Vt power switch at its drain. The PMOS keeps its
  source on VDD, so its channel charge is not refilled from VC at turn-on (design review S1). Near the
  ends of the swing the drain switches work as cascodes with their gates at a rail.
* **Split outputs.** After OUT, one lvt transmission gate per branch joins OUT to its plate, each branch
  a count of identical units (nfet_01v8_lvt W=2 L=0.15 with pfet_01v8_lvt W=6 L=0.35 in ota_a, half in
  ota_b; PMOS n-well on OUT): FB (own Cf) 4, CF (next Cf and comparators) 4, CA 2, CB 2, CM (CMFB) 1.
  The gates carry only their plates' charging current, so at the end of the phase every plate equals
  OUT whatever the gates' mismatch (design review S0). They open with the opamp, after the next stage's
  early edge, so they are that stage's sampling switches.
* **Compensation.** Miller Cc (160 / 75 fF MIM) with a res_high_po nulling resistor (9 / 25 kohm) from G1
  to OUT.
* **CMFB.** A MIM (120 / 100 fF) from each CM branch plate to VC. While off the plates are refreshed to
  VREFP (PMOS) and VREFN (NMOS), and VC to VBP through a transmission gate, so in power-down, where VBP
  is at VDD, VC reaches VDD and the output PMOS is off (design review S3).

=========================  =====================  ===================
item                       weipa_ota_a            weipa_ota_b
=========================  =====================  ===================
tail / fold source / sink  50 / 25 / 50 uA        20 / 10 / 20 uA
input pair (lvt, L=0.35)   W=40                   W=16
output PMOS (gate VC)      W=22 nf=11 L=0.5       W=10 nf=5 L=0.5
output NMOS (gate G1)      W=9 nf=2 L=0.5         W=4 nf=2 L=0.5
drain switches P / N       W=16 / 4, L=0.15       W=8 / 2, L=0.15
gate unit N / P (lvt)      2 / 6 um               1 / 3 um
cascode bias               20 uA                  5 uA
Cc / Rz / CMFB cap         160 fF / 9 k / 120 fF  75 fF / 25 k / 100 fF
=========================  =====================  ===================

Switched operation
------------------
``make ota-plot`` runs the bench ``ota_tran`` (opamp 1 on its own supply source in stage 1, loaded by
stage 2, input +/-0.3 V alternating every period) at tt, 1.8 V, 27 C and draws doc/ota_switching.png:

.. image:: ota_switching.png

Over the amplification phase the opamp draws 336 uA on average and 0.05 uA while off (run
``sim_ota_tran_tt``). The next stage's Cf, Cs_a and Cs_b plates follow OUT within the phase and are
left at OUT's level when the gates open. Off, OUT floats and is lifted by the gates' channel charge.

Stability and operating point
-----------------------------
Bench ``stb`` (six opamps, differential and CMFB loops; note "Stability bench"), with opamp 1 as the drawn
first stage: its figures at every corner are those of the sign-off run in the README (row ``phase_margin``,
project row ``review_r6_op``), and the extracted stage alone is in the note "First-stage layout". Scratch
runs of the schematic with the committed cells, ``op_err`` being review R6's check for opamp 1:

=================  ==========  ==========  =========  =========  ========
corner             PM 1 (deg)  PM 6 (deg)  UGF 1      CM UGF 1   op_err 1
=================  ==========  ==========  =========  =========  ========
tt, 1.8 V, 27 C    65.0        56.6        105 MHz    45 MHz     -3.5 mV
ss, 1.62 V, -20 C  71.9        59.2        111 MHz    34 MHz     -5.4 mV
ff, 1.98 V, 85 C   60.9        60.0        93 MHz     47 MHz     -0.1 mV
=================  ==========  ==========  =========  =========  ========

The CMFB loop crosses over at 0.30 (opamp 1) and 0.33 (opamps 3-6) of the differential loop at
ss/-20 C, just short of a third, and at 0.38-0.51 elsewhere. Opamps 3-6 keep their cascode bias at 5 uA:
at 20 uA their op_err moved from -1.6 to -6.5 mV at ff/85 C and stayed at -12 mV at ss/-20 C (not a
row; review R6's row is opamp 1's).

Sizing steps
------------
Scratch runs of the stage1 and stb decks with only the named devices changed (tt, 1.8 V unless said):

=====================================  ===============================================================
change                                 effect
=====================================  ===============================================================
first cut of this topology             output CM 0.97 V at the end of the phase, still rising 13 mV in
                                       its last 5 ns; PM 53.9 (opamp 1) and 45.7 deg (opamp 6) at 85 C
CM sense bypass 20 -> 60 fF            CM drift in the last 5 ns 13 -> 5.6 mV
Cc through its own gate branch         OUT floats to 1.69 V when off; CM drift 37 mV: dropped
output PMOS 26 -> 22 um, P switch 16   output CM 0.88 (ss/-20 C), 0.91 (tt), 0.92 V (ff/85 C)
Rz 3 -> 7 kohm, 8 -> 25 kohm (ota_b)   PM at tt/85 C 53 -> 63 deg (opamp 1), 46 -> 56 deg (opamp 6)
CM sense 400 -> 800 kohm (ota_a),      op_err at ff/85 C 13 -> 8.7 mV (opamp 1), -22 -> -1.4 mV
800 -> 530 kohm (ota_b)                (opamp 6)
CMFB capacitor 60 -> 120 fF (ota_a),   CM crossover against the differential one at ss/-20 C 0.29 ->
30 -> 100 fF (ota_b)                   0.35 (opamp 1), 0.27 -> 0.33 (opamp 6)
Rz 7 -> 9 kohm (ota_a)                 extracted stage at ff/-20 C 51.0 -> 52.8 deg (first floorplan)
cascode bias 5 -> 20 uA (ota_a)        op_err at ff/85 C 8.3 -> -0.1 mV (schematic), 18 -> 6 mV
                                       (extracted, with the reworked floorplan); CM crossover ratio at
                                       ss/-20 C 0.35 -> 0.30, because the differential loop sped up
=====================================  ===============================================================

Design failures met
-------------------
1. *OUT jumps when the opamp turns off.* The gates' PMOS halves carry about seven times the NMOS
   halves' channel charge, so OUT rises by ~0.5 V and, through Cc, kicks G1 up by ~0.3 V. Returning at
   turn-on, G1's common mode then settles through the CM sense resistors with a slow tail. The bypass
   MIMs and the sense resistors were sized so that the output CM is within 10 mV of its final value at
   the end of the phase. Moving Cc behind its own gate was tried and made it worse.
2. *Output CM offset from VC's step.* At turn-on the output PMOS's drain falls from VDD by ~0.6 V and
   its Cgd pulls VC down by ~45 mV; with the CMFB gain of ~0.35 that lifted the output CM to 0.97 V.
   The output PMOS was narrowed (22 um) so that its current at VC = VBP - 45 mV meets the NMOS's.
3. *Cc on OUT needs a larger nulling resistor.* With Cc on the true output node the zero
   1/(Cc (Rz - 1/gm2)) must meet the output pole gm2/CL; the first cut's 3 kohm left 46-54 deg.
4. *Drain switch drop.* The P drain switch at W=8 dropped 0.25 V at tt and would leave the output PMOS
   in triode at the top of the swing at ss/1.62 V; W=16.
5. *The cascode bias set the output CM's slow tail.* VCN, held on its MIM while off, is kicked at turn-on
   and was restored by a 5 uA diode in ~20 ns; the fold nodes follow VCN, the sinks' DIBL moves G1's CM,
   and the output CM crept by ~2 mV in the last 5 ns of the phase. A stiffer VCN (20 uA) removed it; a
   larger hold MIM (200 fF) did not.

The earlier output stage, where every branch carried the stage's DC current through a PMOS and an NMOS
switch, and its three attempts on the stage-1 gain under mismatch, are recorded in the note "Switching
opamp: making the split output branches track".
