* weipa_core: the WEIPA converter's analog core (hand-written SPICE above the leaf cells).
* bias tree, clock generator, two bootstrapped samplers, six switched-opamp stages, the 2-bit flash,
* reference decoupling and estimated wire loads. The controller weipa_ctrl (SystemVerilog) takes the
* digits D*H/D*L/F* and the logic clock LCLK; in ngspice it runs beside this core through d_cosim.
* Phases: odd stages sample in phi1 (P1) and amplify in phi2 (P2); even
* stages the reverse; each stage's summing nodes are released on the early fall of its sampling phase
* (P1E/P2E) and its comparators latch then (L1/L2); the flash latches on L1 at the end of stage 6's
* amplification.
* Ports: VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK PD, digits D1H D1L .. D6H D6L F0 F1 F2, LCLK.
.subckt weipa_core VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK PD
+ D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F0 F1 F2 LCLK
xbias VDD VSS IBIAS PD VBP1 VBP2 VBP3 VBP4 VBP5 VBP6 VBN VCMI weipa_bias
xclk VDD VSS CLK PD P1 P1B P2 P2B P1E P2E L1 L2 LCLK weipa_clkgen
* stage 1 as drawn: bootstrapped samplers from the pins onto its plates during phi1, and the stage itself;
* its feedback branch joins its Cf plates here
xs1 VDD VSS VINP VINN VREFP VREFN VCMI VBP1 VBN P1 P1B P1E P2 P2B L1 PD
+ S1FP S1FN S1FP S1FN S2FP S2FN S2AP S2AN S2BP S2BN D1H D1L S1XP S1XN weipa_stage1
* stage j: ... CIN (comparators) | this stage's plates | RST AMP AMPB LAT PD | next stage's plates | digits |
* summing nodes | feedback branch
xs2 VDD VSS VREFP VREFN VCMI VBP2 VBN S2FP S2FN S2FP S2FN S2AP S2AN S2BP S2BN
+ P2E P1 P1B L2 PD S3FP S3FN S3AP S3AN S3BP S3BN D2H D2L S2XP S2XN S2FP S2FN weipa_stage_a
xs3 VDD VSS VREFP VREFN VCMI VBP3 VBN S3FP S3FN S3FP S3FN S3AP S3AN S3BP S3BN
+ P1E P2 P2B L1 PD S4FP S4FN S4AP S4AN S4BP S4BN D3H D3L S3XP S3XN S3FP S3FN weipa_stage_b
xs4 VDD VSS VREFP VREFN VCMI VBP4 VBN S4FP S4FN S4FP S4FN S4AP S4AN S4BP S4BN
+ P2E P1 P1B L2 PD S5FP S5FN S5AP S5AN S5BP S5BN D4H D4L S4XP S4XN S4FP S4FN weipa_stage_b
xs5 VDD VSS VREFP VREFN VCMI VBP5 VBN S5FP S5FN S5FP S5FN S5AP S5AN S5BP S5BN
+ P1E P2 P2B L1 PD S6FP S6FN S6AP S6AN S6BP S6BN D5H D5L S5XP S5XN S5FP S5FN weipa_stage_b
xs6 VDD VSS VREFP VREFN VCMI VBP6 VBN S6FP S6FN S6FP S6FN S6AP S6AN S6BP S6BN
+ P2E P1 P1B L2 PD S7FP S7FN S7AP S7AN S7BP S7BN D6H D6L S6XP S6XN S6FP S6FN weipa_stage_b
xfl VDD VSS VREFP VREFN VCM S7FP S7FN S7AP S7AN S7BP S7BN L1 PD F0 F1 F2 weipa_flash
* reference decoupling on chip: 10 pF MIM on each reference (the bench's 50 ohm and this make a 0.5 ns
* time constant, and each stage's reference charge of ~0.1 pC moves it by < 10 mV that recovers in < 3 ns);
* 4 pF on VCM (only the flash's mid comparator reads it); 20 units on each reference and 8 on VCM, each
* 16 x 16 um (about 0.52 pF). The count is m=, not MF=: the kit's subcircuit ignores MF, so MF=20 simulated
* one unit; m= copies share one mismatch draw, which decoupling does not need
xdrp VREFP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=20
xdrn VREFN VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=20
xdcm VCM VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=8
* estimated wire loads (routing estimates, 1 fF per 10 um; not kit devices): references and VCMI run the
* length of the pipeline (~600 um)
cwrp VREFP VSS 60f
cwrn VREFN VSS 60f
cwcmi VCMI VSS 60f
cwin1 VINP VSS 30f
cwin2 VINN VSS 30f
* estimated wire loads of the stages (1 fF per 10 um of minimum metal): summing nodes ~20 um between the
* capacitor array and the input pair (stages 2-6; stage 1's are drawn), digits ~100 um to the controller's
* edge, and each opamp's branches ~60 um to the next capacitor array (stage 1's too: stage 2 is not drawn)
cwd1h D1H VSS 10f
cwd1l D1L VSS 10f
cwo1fp S2FP VSS 6f
cwo1fn S2FN VSS 6f
cwo1ap S2AP VSS 6f
cwo1an S2AN VSS 6f
cwo1bp S2BP VSS 6f
cwo1bn S2BN VSS 6f
cwx2p S2XP VSS 2f
cwx2n S2XN VSS 2f
cwd2h D2H VSS 10f
cwd2l D2L VSS 10f
cwo2fp S3FP VSS 6f
cwo2fn S3FN VSS 6f
cwo2ap S3AP VSS 6f
cwo2an S3AN VSS 6f
cwo2bp S3BP VSS 6f
cwo2bn S3BN VSS 6f
cwx3p S3XP VSS 2f
cwx3n S3XN VSS 2f
cwd3h D3H VSS 10f
cwd3l D3L VSS 10f
cwo3fp S4FP VSS 6f
cwo3fn S4FN VSS 6f
cwo3ap S4AP VSS 6f
cwo3an S4AN VSS 6f
cwo3bp S4BP VSS 6f
cwo3bn S4BN VSS 6f
cwx4p S4XP VSS 2f
cwx4n S4XN VSS 2f
cwd4h D4H VSS 10f
cwd4l D4L VSS 10f
cwo4fp S5FP VSS 6f
cwo4fn S5FN VSS 6f
cwo4ap S5AP VSS 6f
cwo4an S5AN VSS 6f
cwo4bp S5BP VSS 6f
cwo4bn S5BN VSS 6f
cwx5p S5XP VSS 2f
cwx5n S5XN VSS 2f
cwd5h D5H VSS 10f
cwd5l D5L VSS 10f
cwo5fp S6FP VSS 6f
cwo5fn S6FN VSS 6f
cwo5ap S6AP VSS 6f
cwo5an S6AN VSS 6f
cwo5bp S6BP VSS 6f
cwo5bn S6BN VSS 6f
cwx6p S6XP VSS 2f
cwx6n S6XN VSS 2f
cwd6h D6H VSS 10f
cwd6l D6L VSS 10f
cwo6fp S7FP VSS 6f
cwo6fn S7FN VSS 6f
cwo6ap S7AP VSS 6f
cwo6an S7AN VSS 6f
cwo6bp S7BP VSS 6f
cwo6bn S7BN VSS 6f
.ends weipa_core
