* weipa_stage1: WEIPA's first stage as drawn, its two bootstrapped samplers and one weipa_stage_a.
* The LVS schematic of the layout (layout/weipa_stage1.tcl) and the netlist that the benches simulate, so it
* holds no ideal element; the route estimates from its split outputs to stage 2 stay in the level above.
* The opamp's feedback branch OFBP/OFBN and the Cf plates CFP/CFN are separate ports, joined by the level
* above, so a stability bench can break the loop there.
.subckt weipa_stage1 VDD VSS VINP VINN VREFP VREFN VCMI VBP VBN P1 P1B RST AMP AMPB LAT PD
+ CFP CFN OFBP OFBN OCFP OCFN OCAP OCAN OCBP OCBN DHI DLO XP XN
xsp VDD VSS VINP P1 P1B CFP CAP CBP weipa_sampler
xsn VDD VSS VINN P1 P1B CFN CAN CBN weipa_sampler
xs VDD VSS VREFP VREFN VCMI VBP VBN VINP VINN CFP CFN CAP CAN CBP CBN
+ RST AMP AMPB LAT PD OCFP OCFN OCAP OCAN OCBP OCBN DHI DLO XP XN OFBP OFBN weipa_stage_a
.ends weipa_stage1
