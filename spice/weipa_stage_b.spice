* weipa_stage_b: one 1.5-bit switched-opamp pipeline stage of the second kind (stages 3 to 6), scaled down.
* Hand-written SPICE above the leaf cells.
* Per side: Cf = 125 fF, Cs_a = Cs_b = 62.5 fF (weipa_mdac_b); the opamp weipa_ota_b amplifies while AMP is
* high and its split outputs OCF*/OCA*/OCB* are the next stage's capacitor plates (no sampling switch of its
* own in the next stage). The two comparators (weipa_cmp_q) decide on CIN* when LAT rises (the early fall of
* the sampling phase): DHI = Vin > +Vref/4, DLO = Vin > -Vref/4; the digit d = DHI + DLO - 1 picks the
* reference halves in weipa_mdac_b, so OC* = 2 Vin - d Vref.
* Ports:
*  VDD VSS VREFP VREFN VCMI VBP VBN   supplies, references, bias lines (VBP: this opamp's own branch)
*  CINP CINN                          comparator inputs (the sampled input; stage 1: the pins VINP/VINN)
*  CFP CFN CAP CAN CBP CBN            this stage's capacitor plates (previous opamp's branches or sampler)
*  RST AMP AMPB LAT PD                early sampling phase, amplification phase, latch clock, power-down
*  OCFP OCFN OCAP OCAN OCBP OCBN      the next stage's Cf, Cs_a, Cs_b plates
*  DHI DLO                            latched digits for the controller
*  XP XN                              summing nodes
*  OFBP OFBN                          the opamp's feedback branch, joined to CFP/CFN by the level above
.subckt weipa_stage_b VDD VSS VREFP VREFN VCMI VBP VBN CINP CINN CFP CFN CAP CAN CBP CBN
+ RST AMP AMPB LAT PD OCFP OCFN OCAP OCAN OCBP OCBN DHI DLO XP XN OFBP OFBN
xota VDD VSS XP XN AMP AMPB VBP VBN VREFP VREFN OFBP OFBN OCFP OCFN OCAP OCAN OCBP OCBN weipa_ota_b
xmdac VDD VSS VREFP VREFN VCMI XP XN CFP CFN CAP CAN CBP CBN RST AMP AMPB DHI DHIB DLO DLOB weipa_mdac_b
* upper comparator: reference pair (VREFN, VREFP) puts the trip at +Vref/4
xchi VDD VSS CINP CINN VREFN VREFP LAT PD DHI DHIB weipa_cmp_q
* lower comparator: reference pair (VREFP, VREFN) puts the trip at -Vref/4
xclo VDD VSS CINP CINN VREFP VREFN LAT PD DLO DLOB weipa_cmp_q
.ends weipa_stage_b
