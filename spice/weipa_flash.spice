* weipa_flash: the 2-bit flash back end on stage 6's residue (hand-written SPICE above the leaf cells).
* Three weipa_cmp_h (half-width reference pair) latch on LAT (the early fall of phi1, the end of stage 6's
* amplification): F2 = V > +Vref/2, F1 = V > 0, F0 = V > -Vref/2 (thermometer).
* Stage 6's opamp drives this stage as it would a pipeline stage: the comparators hang on its Cf branch
* (INP/INN), and its two Cs branches (LAP/LAN, LBP/LBN) and the Cf branch carry dummy MIM loads equal to a
* second-kind stage's capacitors, so stage 6 settles into the load that stages 3 to 5 see.
.subckt weipa_flash VDD VSS VREFP VREFN VCM INP INN LAP LAN LBP LBN LAT PD F0 F1 F2
xf2 VDD VSS INP INN VREFN VREFP LAT PD F2 F2B weipa_cmp_h
xf1 VDD VSS INP INN VCM VCM LAT PD F1 F1B weipa_cmp_h
xf0 VDD VSS INP INN VREFP VREFN LAT PD F0 F0B weipa_cmp_h
* dummy loads: Cf 125 fF (2 units of 62.5 fF) on the Cf branch, 62.5 fF on each Cs branch, returned to ground
* (the summing node they would face is an AC ground at VCMI); bottom plate (c1) on the branch as in the stages
xdfp1 VSS INP sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xdfp2 VSS INP sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xdfn1 VSS INN sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xdfn2 VSS INN sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xdap VSS LAP sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xdan VSS LAN sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xdbp VSS LBP sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xdbn VSS LBN sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
* estimated wire loads on the thermometer outputs (~100 um to the controller's edge)
cwf0 F0 VSS 10f
cwf1 F1 VSS 10f
cwf2 F2 VSS 10f
.ends weipa_flash
