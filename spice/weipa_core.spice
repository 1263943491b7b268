* weipa_core: the WEIPA converter's analog core (hand-written SPICE above the leaf cells).
* bias tree, clock generator, two bootstrapped samplers, six switched-opamp stages, the 2-bit flash,
* reference decoupling and estimated wire loads. The controller weipa_ctrl (SystemVerilog) takes the
* digits D*H/D*L/F* and the logic clock LCLK; in ngspice it runs beside this core through d_cosim.
* Phases (WEIPA architecture, "Timing"): odd stages sample in phi1 (P1) and amplify in phi2 (P2); even
* stages the reverse; each stage's summing nodes are released on the early fall of its sampling phase
* (P1E/P2E) and its comparators latch then (L1/L2); the flash latches on L1 at the end of stage 6's
* amplification.
* Ports: VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK PD, digits D1H D1L .. D6H D6L F0 F1 F2, LCLK.
.subckt weipa_core VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK PD
+ D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F0 F1 F2 LCLK
xbias VDD VSS IBIAS PD VBP1 VBP2 VBP3 VBP4 VBP5 VBP6 VBN VCMI weipa_bias
xclk VDD VSS CLK PD P1 P1B P2 P2B P1E P2E L1 L2 LCLK weipa_clkgen
* stage 1's input: bootstrapped switches from the pins onto stage 1's Cf, Cs_a, Cs_b plates during phi1
xsp VDD VSS VINP P1 P1B S1FP S1AP S1BP weipa_sampler
xsn VDD VSS VINN P1 P1B S1FN S1AN S1BN weipa_sampler
* stage j: ... CIN (comparators) | this stage's plates | RST AMP AMPB LAT PD | next stage's plates | digits
xs1 VDD VSS VREFP VREFN VCMI VBP1 VBN VINP VINN S1FP S1FN S1AP S1AN S1BP S1BN
+ P1E P2 P2B L1 PD S2FP S2FN S2AP S2AN S2BP S2BN D1H D1L weipa_stage_a
xs2 VDD VSS VREFP VREFN VCMI VBP2 VBN S2FP S2FN S2FP S2FN S2AP S2AN S2BP S2BN
+ P2E P1 P1B L2 PD S3FP S3FN S3AP S3AN S3BP S3BN D2H D2L weipa_stage_a
xs3 VDD VSS VREFP VREFN VCMI VBP3 VBN S3FP S3FN S3FP S3FN S3AP S3AN S3BP S3BN
+ P1E P2 P2B L1 PD S4FP S4FN S4AP S4AN S4BP S4BN D3H D3L weipa_stage_b
xs4 VDD VSS VREFP VREFN VCMI VBP4 VBN S4FP S4FN S4FP S4FN S4AP S4AN S4BP S4BN
+ P2E P1 P1B L2 PD S5FP S5FN S5AP S5AN S5BP S5BN D4H D4L weipa_stage_b
xs5 VDD VSS VREFP VREFN VCMI VBP5 VBN S5FP S5FN S5FP S5FN S5AP S5AN S5BP S5BN
+ P1E P2 P2B L1 PD S6FP S6FN S6AP S6AN S6BP S6BN D5H D5L weipa_stage_b
xs6 VDD VSS VREFP VREFN VCMI VBP6 VBN S6FP S6FN S6FP S6FN S6AP S6AN S6BP S6BN
+ P2E P1 P1B L2 PD S7FP S7FN S7AP S7AN S7BP S7BN D6H D6L weipa_stage_b
xfl VDD VSS VREFP VREFN VCM S7FP S7FN S7AP S7AN S7BP S7BN L1 PD F0 F1 F2 weipa_flash
* reference decoupling on chip: 10 pF MIM on each reference (the bench's 50 ohm and this make a 0.5 ns
* time constant, and each stage's reference charge of ~0.1 pC moves it by < 10 mV that recovers in < 3 ns);
* 4 pF on VCM (only the flash's mid comparator reads it); 40 units each of 16 x 16 um (about 0.5 pF each)
xdrp VREFP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xdrn VREFN VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xdcm VCM VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=8
* estimated wire loads (routing estimates, 1 fF per 10 um; not kit devices): references and VCMI run the
* length of the pipeline (~600 um)
cwrp VREFP VSS 60f
cwrn VREFN VSS 60f
cwcmi VCMI VSS 60f
cwin1 VINP VSS 30f
cwin2 VINN VSS 30f
.ends weipa_core
