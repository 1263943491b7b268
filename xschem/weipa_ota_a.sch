v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_ota_a: written by tools/mksch.py from xschem/src/weipa_ota_a.cell; edit that table, not this sheet.
Switching opamp for stages 1-2 (WEIPA architecture, Switching opamp): folded-cascode PMOS-lvt first stage, NMOS
common-source output stage whose PMOS and NMOS each reach one output node OUT per side through a drain power switch,
Miller Cc with nulling resistor from G1 to OUT, and the outputs split after OUT by identical lvt transmission-gate units
(FB 4, CF 4, CA 2, CB 2, CM 1 a side) that carry only their plates' charge. ON=VDD/ONB=0 amplifies; ON=0 draws no current.} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ON}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ONB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VBP}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VBN}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VREFP}
C {ipin.sym} -400 360 0 0 {name=p10 lab=VREFN}
C {opin.sym} -400 400 0 0 {name=p11 lab=OFBP}
C {opin.sym} -400 440 0 0 {name=p12 lab=OFBN}
C {opin.sym} -400 480 0 0 {name=p13 lab=OCFP}
C {opin.sym} -400 520 0 0 {name=p14 lab=OCFN}
C {opin.sym} -400 560 0 0 {name=p15 lab=OCAP}
C {opin.sym} -400 600 0 0 {name=p16 lab=OCAN}
C {opin.sym} -400 640 0 0 {name=p17 lab=OCBP}
C {opin.sym} -400 680 0 0 {name=p18 lab=OCBN}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT W=10 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MT_D lab=t1}
C {lab_pin.sym} -20 0 2 0 {name=l_MT_G lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l_MT_S lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MT_B lab=VDD}
T {tail 50 uA: 10/2 of the VBP reference (10 uA at W=2), L=0.5 as the line asks; Vsd 0.6 V left at 1.62 V} 90 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MST W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l_MST_D lab=tail}
C {lab_pin.sym} 680 0 2 0 {name=l_MST_G lab=ONB}
C {lab_pin.sym} 720 -30 0 0 {name=l_MST_S lab=t1}
C {lab_pin.sym} 720 0 0 0 {name=l_MST_B lab=VDD}
T {tail power switch between the source and the pair (the source's gate-source stays at VDD-VBP); Vsd < 10 mV at 50 uA} 790 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M1 W=40 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l_M1_D lab=FN}
C {lab_pin.sym} 1380 0 2 0 {name=l_M1_G lab=INP}
C {lab_pin.sym} 1420 -30 0 0 {name=l_M1_S lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l_M1_B lab=tail}
T {input pair, 25 uA a side at gm/Id ~13: gm1 0.33 mS; lvt so that Vsg ~0.45 V keeps the tail saturated at VCMI 0.32-0.48 V; own well at the source (no body effect); INP turns the N-side fold (rise of INP lowers every P output)} 1490 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M2 W=40 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_M2_D lab=FP}
C {lab_pin.sym} -20 260 2 0 {name=l_M2_G lab=INN}
C {lab_pin.sym} 20 230 0 0 {name=l_M2_S lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l_M2_B lab=tail}
T {input pair, 25 uA a side at gm/Id ~13: gm1 0.33 mS; lvt so that Vsg ~0.45 V keeps the tail saturated at VCMI 0.32-0.48 V; own well at the source (no body effect); INP turns the N-side fold (rise of INP lowers every P output)} 90 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MKP W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l_MKP_D lab=FP}
C {lab_pin.sym} 680 260 2 0 {name=l_MKP_G lab=CMS}
C {lab_pin.sym} 720 290 0 0 {name=l_MKP_S lab=kP}
C {lab_pin.sym} 720 260 0 0 {name=l_MKP_B lab=VSS}
T {fold sink 50 uA at ~10 uA/um (the VBN density), same L and density as the output device MNP: G1 common mode = its Vgs, so the output stage is a mirror of it} 790 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MSKP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l_MSKP_D lab=kP}
C {lab_pin.sym} 1380 260 2 0 {name=l_MSKP_G lab=ON}
C {lab_pin.sym} 1420 290 0 0 {name=l_MSKP_S lab=VSS}
C {lab_pin.sym} 1420 260 0 0 {name=l_MSKP_B lab=VSS}
T {sink power switch: Vds < 10 mV on; off it floats FP and G1P so they keep their level (fast turn-on)} 1490 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MCP W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_MCP_D lab=G1P}
C {lab_pin.sym} -20 520 2 0 {name=l_MCP_G lab=VCN}
C {lab_pin.sym} 20 550 0 0 {name=l_MCP_S lab=FP}
C {lab_pin.sym} 20 520 0 0 {name=l_MCP_B lab=VSS}
T {NMOS cascode, 25 uA at gm/Id ~14; holds FP at ~0.4-0.48 V (sink saturated; pair keeps Vsd >= 0.2 V)} 90 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 520 0 0 {name=MUP W=5 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 550 0 0 {name=l_MUP_D lab=uP}
C {lab_pin.sym} 680 520 2 0 {name=l_MUP_G lab=VBP}
C {lab_pin.sym} 720 490 0 0 {name=l_MUP_S lab=VDD}
C {lab_pin.sym} 720 520 0 0 {name=l_MUP_B lab=VDD}
T {fold current source 25 uA (W/2 of the VBP reference); Vsd ~0.7 V} 790 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 520 0 0 {name=MSUP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 550 0 0 {name=l_MSUP_D lab=G1P}
C {lab_pin.sym} 1380 520 2 0 {name=l_MSUP_G lab=ONB}
C {lab_pin.sym} 1420 490 0 0 {name=l_MSUP_S lab=uP}
C {lab_pin.sym} 1420 520 0 0 {name=l_MSUP_B lab=VDD}
T {fold-source power switch; off it leaves G1P floating at its level} 1490 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CKP W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 750 2 0 {name=l_CKP_c0 lab=G1P}
C {lab_pin.sym} 0 810 0 0 {name=l_CKP_c1 lab=CMS}
T {~60 fF across the sense resistor: the CM sense follows G1 at once by 0.7 (20 fF: 0.47), so the slow resistive part after turn-on is smaller; more loads G1 and rings the differential loop} 90 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 780 0 0 {name=RCP L=720 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 750 2 0 {name=l_RCP_P lab=G1P}
C {lab_pin.sym} 700 810 0 0 {name=l_RCP_M lab=CMS}
C {lab_pin.sym} 680 780 2 0 {name=l_RCP_B lab=VSS}
T {first-stage CM sense, ~800 kohm (1112 ohm/um): G1 average drives the sink gates; against 400 kohm the stability bench's DC point of the output CM moved from 13 to 9 mV off the switched run at ff/85 C} 790 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=MKN W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l_MKN_D lab=FN}
C {lab_pin.sym} 1380 780 2 0 {name=l_MKN_G lab=CMS}
C {lab_pin.sym} 1420 810 0 0 {name=l_MKN_S lab=kN}
C {lab_pin.sym} 1420 780 0 0 {name=l_MKN_B lab=VSS}
T {fold sink 50 uA at ~10 uA/um (the VBN density), same L and density as the output device MNN: G1 common mode = its Vgs, so the output stage is a mirror of it} 1490 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MSKN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l_MSKN_D lab=kN}
C {lab_pin.sym} -20 1040 2 0 {name=l_MSKN_G lab=ON}
C {lab_pin.sym} 20 1070 0 0 {name=l_MSKN_S lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=l_MSKN_B lab=VSS}
T {sink power switch: Vds < 10 mV on; off it floats FN and G1N so they keep their level (fast turn-on)} 90 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1040 0 0 {name=MCN W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 0 {name=l_MCN_D lab=G1N}
C {lab_pin.sym} 680 1040 2 0 {name=l_MCN_G lab=VCN}
C {lab_pin.sym} 720 1070 0 0 {name=l_MCN_S lab=FN}
C {lab_pin.sym} 720 1040 0 0 {name=l_MCN_B lab=VSS}
T {NMOS cascode, 25 uA at gm/Id ~14; holds FN at ~0.4-0.48 V (sink saturated; pair keeps Vsd >= 0.2 V)} 790 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1040 0 0 {name=MUN W=5 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l_MUN_D lab=uN}
C {lab_pin.sym} 1380 1040 2 0 {name=l_MUN_G lab=VBP}
C {lab_pin.sym} 1420 1010 0 0 {name=l_MUN_S lab=VDD}
C {lab_pin.sym} 1420 1040 0 0 {name=l_MUN_B lab=VDD}
T {fold current source 25 uA (W/2 of the VBP reference); Vsd ~0.7 V} 1490 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MSUN W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l_MSUN_D lab=G1N}
C {lab_pin.sym} -20 1300 2 0 {name=l_MSUN_G lab=ONB}
C {lab_pin.sym} 20 1270 0 0 {name=l_MSUN_S lab=uN}
C {lab_pin.sym} 20 1300 0 0 {name=l_MSUN_B lab=VDD}
T {fold-source power switch; off it leaves G1N floating at its level} 90 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1300 0 0 {name=CKN W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 1270 2 0 {name=l_CKN_c0 lab=G1N}
C {lab_pin.sym} 700 1330 0 0 {name=l_CKN_c1 lab=CMS}
T {~60 fF across the sense resistor: the CM sense follows G1 at once by 0.7 (20 fF: 0.47), so the slow resistive part after turn-on is smaller; more loads G1 and rings the differential loop} 790 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1300 0 0 {name=RCN L=720 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1400 1270 2 0 {name=l_RCN_P lab=G1N}
C {lab_pin.sym} 1400 1330 0 0 {name=l_RCN_M lab=CMS}
C {lab_pin.sym} 1380 1300 2 0 {name=l_RCN_B lab=VSS}
T {first-stage CM sense, ~800 kohm (1112 ohm/um): G1 average drives the sink gates; against 400 kohm the stability bench's DC point of the output CM moved from 13 to 9 mV off the switched run at ff/85 C} 1490 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPB W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l_MPB_D lab=cb1}
C {lab_pin.sym} -20 1560 2 0 {name=l_MPB_G lab=VBP}
C {lab_pin.sym} 20 1530 0 0 {name=l_MPB_S lab=VDD}
C {lab_pin.sym} 20 1560 0 0 {name=l_MPB_B lab=VDD}
T {cascode bias current 20 uA (twice the VBP reference): at 5 uA VCN took ~20 ns to recover from the turn-on kick, and the fold's drift moved the output CM 8 mV after the end of the phase (ff/85 C); 20 uA: 0.1 mV} 90 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1560 0 0 {name=MSB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1590 0 0 {name=l_MSB_D lab=VCN}
C {lab_pin.sym} 680 1560 2 0 {name=l_MSB_G lab=ONB}
C {lab_pin.sym} 720 1530 0 0 {name=l_MSB_S lab=cb1}
C {lab_pin.sym} 720 1560 0 0 {name=l_MSB_B lab=VDD}
T {cascode-bias power switch (top), scaled with the current} 790 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1560 0 0 {name=MDB W=1.68 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=l_MDB_D lab=VCN}
C {lab_pin.sym} 1380 1560 2 0 {name=l_MDB_G lab=VCN}
C {lab_pin.sym} 1420 1590 0 0 {name=l_MDB_S lab=cb2}
C {lab_pin.sym} 1420 1560 0 0 {name=l_MDB_B lab=VSS}
T {long diode at 20 uA, the density of the 5 uA W=0.42 first cut: narrow long diode: Vgs ~1.26-1.35 V at 5 uA = cascode Vgs + ~0.45 V sink Vds (brings the sink density nearer the output NMOS's), tracks nfet Vt} 1490 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MSBN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l_MSBN_D lab=cb2}
C {lab_pin.sym} -20 1820 2 0 {name=l_MSBN_G lab=ON}
C {lab_pin.sym} 20 1850 0 0 {name=l_MSBN_S lab=VSS}
C {lab_pin.sym} 20 1820 0 0 {name=l_MSBN_B lab=VSS}
T {cascode-bias power switch (bottom): off, VCN floats and holds on CB} 90 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1820 0 0 {name=CB W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 1790 2 0 {name=l_CB_c0 lab=VCN}
C {lab_pin.sym} 700 1850 0 0 {name=l_CB_c1 lab=VSS}
T {50 fF hold/decoupling of the cascode gate line while off and against switching kicks} 790 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1820 0 0 {name=MNP W=9 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 0 {name=l_MNP_D lab=dnP}
C {lab_pin.sym} 1380 1820 2 0 {name=l_MNP_G lab=G1P}
C {lab_pin.sym} 1420 1850 0 0 {name=l_MNP_S lab=VSS}
C {lab_pin.sym} 1420 1820 0 0 {name=l_MNP_B lab=VSS}
T {output NMOS ~130 uA, ~15 uA/um (gm/Id ~8, gm2 ~1.2 mS): same L and finger width as the fold sink, whose density it takes x1.45 at its higher Vds (DIBL)} 1490 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=SNP W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l_SNP_D lab=OUTP}
C {lab_pin.sym} -20 2080 2 0 {name=l_SNP_G lab=ON}
C {lab_pin.sym} 20 2110 0 0 {name=l_SNP_S lab=dnP}
C {lab_pin.sym} 20 2080 0 0 {name=l_SNP_B lab=VSS}
T {drain power switch: triode at low outputs (~0.2 kohm, 25 mV), a cascode with its gate at VDD near the top of the swing; standard Vt keeps the off leakage low} 90 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2080 0 0 {name=MPP W=22 L=0.5 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2110 0 0 {name=l_MPP_D lab=dpP}
C {lab_pin.sym} 680 2080 2 0 {name=l_MPP_G lab=VC}
C {lab_pin.sym} 720 2050 0 0 {name=l_MPP_S lab=VDD}
C {lab_pin.sym} 720 2080 0 0 {name=l_MPP_B lab=VDD}
T {output PMOS source ~140 uA: 22/2 of the VBP reference (110 uA at VC = VBP) plus the ~45 mV that VC loses at turn-on (its drain's step through Cgd), so the output CM sits near 0.9 V at tt, gate on the CMFB node VC; source stays on VDD, so its channel charge is kept while off} 790 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2080 0 0 {name=SPP W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2110 0 0 {name=l_SPP_D lab=OUTP}
C {lab_pin.sym} 1380 2080 2 0 {name=l_SPP_G lab=ONB}
C {lab_pin.sym} 1420 2050 0 0 {name=l_SPP_S lab=dpP}
C {lab_pin.sym} 1420 2080 0 0 {name=l_SPP_B lab=VDD}
T {drain power switch: triode at high outputs (~0.4 kohm at W=8 dropped 0.25 V at tt; W=16 keeps dp below VDD-0.4 V at ss/1.62 V), a cascode with its gate at 0 near the bottom of the swing (dp stays above 0.9 V, the PMOS saturated); standard Vt} 1490 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MNN W=9 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l_MNN_D lab=dnN}
C {lab_pin.sym} -20 2340 2 0 {name=l_MNN_G lab=G1N}
C {lab_pin.sym} 20 2370 0 0 {name=l_MNN_S lab=VSS}
C {lab_pin.sym} 20 2340 0 0 {name=l_MNN_B lab=VSS}
T {output NMOS ~130 uA, ~15 uA/um (gm/Id ~8, gm2 ~1.2 mS): same L and finger width as the fold sink, whose density it takes x1.45 at its higher Vds (DIBL)} 90 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2340 0 0 {name=SNN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2310 0 0 {name=l_SNN_D lab=OUTN}
C {lab_pin.sym} 680 2340 2 0 {name=l_SNN_G lab=ON}
C {lab_pin.sym} 720 2370 0 0 {name=l_SNN_S lab=dnN}
C {lab_pin.sym} 720 2340 0 0 {name=l_SNN_B lab=VSS}
T {drain power switch: triode at low outputs (~0.2 kohm, 25 mV), a cascode with its gate at VDD near the top of the swing; standard Vt keeps the off leakage low} 790 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2340 0 0 {name=MPN W=22 L=0.5 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l_MPN_D lab=dpN}
C {lab_pin.sym} 1380 2340 2 0 {name=l_MPN_G lab=VC}
C {lab_pin.sym} 1420 2310 0 0 {name=l_MPN_S lab=VDD}
C {lab_pin.sym} 1420 2340 0 0 {name=l_MPN_B lab=VDD}
T {output PMOS source ~140 uA: 22/2 of the VBP reference (110 uA at VC = VBP) plus the ~45 mV that VC loses at turn-on (its drain's step through Cgd), so the output CM sits near 0.9 V at tt, gate on the CMFB node VC; source stays on VDD, so its channel charge is kept while off} 1490 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=SPN W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l_SPN_D lab=OUTN}
C {lab_pin.sym} -20 2600 2 0 {name=l_SPN_G lab=ONB}
C {lab_pin.sym} 20 2570 0 0 {name=l_SPN_S lab=dpN}
C {lab_pin.sym} 20 2600 0 0 {name=l_SPN_B lab=VDD}
T {drain power switch: triode at high outputs (~0.4 kohm at W=8 dropped 0.25 V at tt; W=16 keeps dp below VDD-0.4 V at ss/1.62 V), a cascode with its gate at 0 near the bottom of the swing (dp stays above 0.9 V, the PMOS saturated); standard Vt} 90 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2600 0 0 {name=TFBP1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2570 0 0 {name=l_TFBP1N_D lab=OFBP}
C {lab_pin.sym} 680 2600 2 0 {name=l_TFBP1N_G lab=ON}
C {lab_pin.sym} 720 2630 0 0 {name=l_TFBP1N_S lab=OUTP}
C {lab_pin.sym} 720 2600 0 0 {name=l_TFBP1N_B lab=VSS}
T {FB unit 1 of 4 (own Cf): lvt, gate ON; carries only its plate's charging current, so the plate equals OUT at the end of the phase whatever the units' mismatch; 2/6 um unit with its PMOS: Ron <= 2.5 kohm over 0.6-1.2 V at ss/1.62 V/-20 C, so 4 units x (Cf in series with X, plus the plate) <= 0.17 ns} 790 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2600 0 0 {name=TFBP1P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2630 0 0 {name=l_TFBP1P_D lab=OFBP}
C {lab_pin.sym} 1380 2600 2 0 {name=l_TFBP1P_G lab=ONB}
C {lab_pin.sym} 1420 2570 0 0 {name=l_TFBP1P_S lab=OUTP}
C {lab_pin.sym} 1420 2600 0 0 {name=l_TFBP1P_B lab=OUTP}
T {FB unit 1 of 4 (own Cf): lvt pair of the NMOS unit, gate ONB, n-well on OUT (no body effect: 3.7 against 5.3 kohm with the well on VDD); L=0.35 is the lvt PMOS minimum} 1490 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2860 0 0 {name=TFBP2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l_TFBP2N_D lab=OFBP}
C {lab_pin.sym} -20 2860 2 0 {name=l_TFBP2N_G lab=ON}
C {lab_pin.sym} 20 2890 0 0 {name=l_TFBP2N_S lab=OUTP}
C {lab_pin.sym} 20 2860 0 0 {name=l_TFBP2N_B lab=VSS}
T {FB unit 2 of 4 (own Cf), as TFBP1N} 90 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2860 0 0 {name=TFBP2P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2890 0 0 {name=l_TFBP2P_D lab=OFBP}
C {lab_pin.sym} 680 2860 2 0 {name=l_TFBP2P_G lab=ONB}
C {lab_pin.sym} 720 2830 0 0 {name=l_TFBP2P_S lab=OUTP}
C {lab_pin.sym} 720 2860 0 0 {name=l_TFBP2P_B lab=OUTP}
T {FB unit 2 of 4 (own Cf), as TFBP1P} 790 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2860 0 0 {name=TFBP3N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2830 0 0 {name=l_TFBP3N_D lab=OFBP}
C {lab_pin.sym} 1380 2860 2 0 {name=l_TFBP3N_G lab=ON}
C {lab_pin.sym} 1420 2890 0 0 {name=l_TFBP3N_S lab=OUTP}
C {lab_pin.sym} 1420 2860 0 0 {name=l_TFBP3N_B lab=VSS}
T {FB unit 3 of 4 (own Cf), as TFBP1N} 1490 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3120 0 0 {name=TFBP3P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3150 0 0 {name=l_TFBP3P_D lab=OFBP}
C {lab_pin.sym} -20 3120 2 0 {name=l_TFBP3P_G lab=ONB}
C {lab_pin.sym} 20 3090 0 0 {name=l_TFBP3P_S lab=OUTP}
C {lab_pin.sym} 20 3120 0 0 {name=l_TFBP3P_B lab=OUTP}
T {FB unit 3 of 4 (own Cf), as TFBP1P} 90 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3120 0 0 {name=TFBP4N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 3090 0 0 {name=l_TFBP4N_D lab=OFBP}
C {lab_pin.sym} 680 3120 2 0 {name=l_TFBP4N_G lab=ON}
C {lab_pin.sym} 720 3150 0 0 {name=l_TFBP4N_S lab=OUTP}
C {lab_pin.sym} 720 3120 0 0 {name=l_TFBP4N_B lab=VSS}
T {FB unit 4 of 4 (own Cf), as TFBP1N} 790 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3120 0 0 {name=TFBP4P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3150 0 0 {name=l_TFBP4P_D lab=OFBP}
C {lab_pin.sym} 1380 3120 2 0 {name=l_TFBP4P_G lab=ONB}
C {lab_pin.sym} 1420 3090 0 0 {name=l_TFBP4P_S lab=OUTP}
C {lab_pin.sym} 1420 3120 0 0 {name=l_TFBP4P_B lab=OUTP}
T {FB unit 4 of 4 (own Cf), as TFBP1P} 1490 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3380 0 0 {name=TCFP1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l_TCFP1N_D lab=OCFP}
C {lab_pin.sym} -20 3380 2 0 {name=l_TCFP1N_G lab=ON}
C {lab_pin.sym} 20 3410 0 0 {name=l_TCFP1N_S lab=OUTP}
C {lab_pin.sym} 20 3380 0 0 {name=l_TCFP1N_B lab=VSS}
T {CF unit 1 of 4 (next Cf and two comparators), as TFBP1N} 90 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3380 0 0 {name=TCFP1P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 3410 0 0 {name=l_TCFP1P_D lab=OCFP}
C {lab_pin.sym} 680 3380 2 0 {name=l_TCFP1P_G lab=ONB}
C {lab_pin.sym} 720 3350 0 0 {name=l_TCFP1P_S lab=OUTP}
C {lab_pin.sym} 720 3380 0 0 {name=l_TCFP1P_B lab=OUTP}
T {CF unit 1 of 4 (next Cf and two comparators), as TFBP1P} 790 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3380 0 0 {name=TCFP2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3350 0 0 {name=l_TCFP2N_D lab=OCFP}
C {lab_pin.sym} 1380 3380 2 0 {name=l_TCFP2N_G lab=ON}
C {lab_pin.sym} 1420 3410 0 0 {name=l_TCFP2N_S lab=OUTP}
C {lab_pin.sym} 1420 3380 0 0 {name=l_TCFP2N_B lab=VSS}
T {CF unit 2 of 4 (next Cf and two comparators), as TFBP1N} 1490 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3640 0 0 {name=TCFP2P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3670 0 0 {name=l_TCFP2P_D lab=OCFP}
C {lab_pin.sym} -20 3640 2 0 {name=l_TCFP2P_G lab=ONB}
C {lab_pin.sym} 20 3610 0 0 {name=l_TCFP2P_S lab=OUTP}
C {lab_pin.sym} 20 3640 0 0 {name=l_TCFP2P_B lab=OUTP}
T {CF unit 2 of 4 (next Cf and two comparators), as TFBP1P} 90 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3640 0 0 {name=TCFP3N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 3610 0 0 {name=l_TCFP3N_D lab=OCFP}
C {lab_pin.sym} 680 3640 2 0 {name=l_TCFP3N_G lab=ON}
C {lab_pin.sym} 720 3670 0 0 {name=l_TCFP3N_S lab=OUTP}
C {lab_pin.sym} 720 3640 0 0 {name=l_TCFP3N_B lab=VSS}
T {CF unit 3 of 4 (next Cf and two comparators), as TFBP1N} 790 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3640 0 0 {name=TCFP3P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3670 0 0 {name=l_TCFP3P_D lab=OCFP}
C {lab_pin.sym} 1380 3640 2 0 {name=l_TCFP3P_G lab=ONB}
C {lab_pin.sym} 1420 3610 0 0 {name=l_TCFP3P_S lab=OUTP}
C {lab_pin.sym} 1420 3640 0 0 {name=l_TCFP3P_B lab=OUTP}
T {CF unit 3 of 4 (next Cf and two comparators), as TFBP1P} 1490 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3900 0 0 {name=TCFP4N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l_TCFP4N_D lab=OCFP}
C {lab_pin.sym} -20 3900 2 0 {name=l_TCFP4N_G lab=ON}
C {lab_pin.sym} 20 3930 0 0 {name=l_TCFP4N_S lab=OUTP}
C {lab_pin.sym} 20 3900 0 0 {name=l_TCFP4N_B lab=VSS}
T {CF unit 4 of 4 (next Cf and two comparators), as TFBP1N} 90 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3900 0 0 {name=TCFP4P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 3930 0 0 {name=l_TCFP4P_D lab=OCFP}
C {lab_pin.sym} 680 3900 2 0 {name=l_TCFP4P_G lab=ONB}
C {lab_pin.sym} 720 3870 0 0 {name=l_TCFP4P_S lab=OUTP}
C {lab_pin.sym} 720 3900 0 0 {name=l_TCFP4P_B lab=OUTP}
T {CF unit 4 of 4 (next Cf and two comparators), as TFBP1P} 790 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3900 0 0 {name=TCAP1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3870 0 0 {name=l_TCAP1N_D lab=OCAP}
C {lab_pin.sym} 1380 3900 2 0 {name=l_TCAP1N_G lab=ON}
C {lab_pin.sym} 1420 3930 0 0 {name=l_TCAP1N_S lab=OUTP}
C {lab_pin.sym} 1420 3900 0 0 {name=l_TCAP1N_B lab=VSS}
T {CA unit 1 of 2 (next Cs_a), as TFBP1N} 1490 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4160 0 0 {name=TCAP1P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4190 0 0 {name=l_TCAP1P_D lab=OCAP}
C {lab_pin.sym} -20 4160 2 0 {name=l_TCAP1P_G lab=ONB}
C {lab_pin.sym} 20 4130 0 0 {name=l_TCAP1P_S lab=OUTP}
C {lab_pin.sym} 20 4160 0 0 {name=l_TCAP1P_B lab=OUTP}
T {CA unit 1 of 2 (next Cs_a), as TFBP1P} 90 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 4160 0 0 {name=TCAP2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 4130 0 0 {name=l_TCAP2N_D lab=OCAP}
C {lab_pin.sym} 680 4160 2 0 {name=l_TCAP2N_G lab=ON}
C {lab_pin.sym} 720 4190 0 0 {name=l_TCAP2N_S lab=OUTP}
C {lab_pin.sym} 720 4160 0 0 {name=l_TCAP2N_B lab=VSS}
T {CA unit 2 of 2 (next Cs_a), as TFBP1N} 790 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 4160 0 0 {name=TCAP2P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 4190 0 0 {name=l_TCAP2P_D lab=OCAP}
C {lab_pin.sym} 1380 4160 2 0 {name=l_TCAP2P_G lab=ONB}
C {lab_pin.sym} 1420 4130 0 0 {name=l_TCAP2P_S lab=OUTP}
C {lab_pin.sym} 1420 4160 0 0 {name=l_TCAP2P_B lab=OUTP}
T {CA unit 2 of 2 (next Cs_a), as TFBP1P} 1490 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4420 0 0 {name=TCBP1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4390 0 0 {name=l_TCBP1N_D lab=OCBP}
C {lab_pin.sym} -20 4420 2 0 {name=l_TCBP1N_G lab=ON}
C {lab_pin.sym} 20 4450 0 0 {name=l_TCBP1N_S lab=OUTP}
C {lab_pin.sym} 20 4420 0 0 {name=l_TCBP1N_B lab=VSS}
T {CB unit 1 of 2 (next Cs_b), as TFBP1N} 90 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4420 0 0 {name=TCBP1P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 4450 0 0 {name=l_TCBP1P_D lab=OCBP}
C {lab_pin.sym} 680 4420 2 0 {name=l_TCBP1P_G lab=ONB}
C {lab_pin.sym} 720 4390 0 0 {name=l_TCBP1P_S lab=OUTP}
C {lab_pin.sym} 720 4420 0 0 {name=l_TCBP1P_B lab=OUTP}
T {CB unit 1 of 2 (next Cs_b), as TFBP1P} 790 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 4420 0 0 {name=TCBP2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 4390 0 0 {name=l_TCBP2N_D lab=OCBP}
C {lab_pin.sym} 1380 4420 2 0 {name=l_TCBP2N_G lab=ON}
C {lab_pin.sym} 1420 4450 0 0 {name=l_TCBP2N_S lab=OUTP}
C {lab_pin.sym} 1420 4420 0 0 {name=l_TCBP2N_B lab=VSS}
T {CB unit 2 of 2 (next Cs_b), as TFBP1N} 1490 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4680 0 0 {name=TCBP2P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4710 0 0 {name=l_TCBP2P_D lab=OCBP}
C {lab_pin.sym} -20 4680 2 0 {name=l_TCBP2P_G lab=ONB}
C {lab_pin.sym} 20 4650 0 0 {name=l_TCBP2P_S lab=OUTP}
C {lab_pin.sym} 20 4680 0 0 {name=l_TCBP2P_B lab=OUTP}
T {CB unit 2 of 2 (next Cs_b), as TFBP1P} 90 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 4680 0 0 {name=TCMP1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 4650 0 0 {name=l_TCMP1N_D lab=OCMP}
C {lab_pin.sym} 680 4680 2 0 {name=l_TCMP1N_G lab=ON}
C {lab_pin.sym} 720 4710 0 0 {name=l_TCMP1N_S lab=OUTP}
C {lab_pin.sym} 720 4680 0 0 {name=l_TCMP1N_B lab=VSS}
T {CM unit 1 of 1 (CMFB capacitor), as TFBP1N} 790 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 4680 0 0 {name=TCMP1P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 4710 0 0 {name=l_TCMP1P_D lab=OCMP}
C {lab_pin.sym} 1380 4680 2 0 {name=l_TCMP1P_G lab=ONB}
C {lab_pin.sym} 1420 4650 0 0 {name=l_TCMP1P_S lab=OUTP}
C {lab_pin.sym} 1420 4680 0 0 {name=l_TCMP1P_B lab=OUTP}
T {CM unit 1 of 1 (CMFB capacitor), as TFBP1P} 1490 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4940 0 0 {name=TFBN1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4910 0 0 {name=l_TFBN1N_D lab=OFBN}
C {lab_pin.sym} -20 4940 2 0 {name=l_TFBN1N_G lab=ON}
C {lab_pin.sym} 20 4970 0 0 {name=l_TFBN1N_S lab=OUTN}
C {lab_pin.sym} 20 4940 0 0 {name=l_TFBN1N_B lab=VSS}
T {FB unit 1 of 4 (own Cf): lvt, gate ON; carries only its plate's charging current, so the plate equals OUT at the end of the phase whatever the units' mismatch; 2/6 um unit with its PMOS: Ron <= 2.5 kohm over 0.6-1.2 V at ss/1.62 V/-20 C, so 4 units x (Cf in series with X, plus the plate) <= 0.17 ns} 90 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4940 0 0 {name=TFBN1P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 4970 0 0 {name=l_TFBN1P_D lab=OFBN}
C {lab_pin.sym} 680 4940 2 0 {name=l_TFBN1P_G lab=ONB}
C {lab_pin.sym} 720 4910 0 0 {name=l_TFBN1P_S lab=OUTN}
C {lab_pin.sym} 720 4940 0 0 {name=l_TFBN1P_B lab=OUTN}
T {FB unit 1 of 4 (own Cf): lvt pair of the NMOS unit, gate ONB, n-well on OUT (no body effect: 3.7 against 5.3 kohm with the well on VDD); L=0.35 is the lvt PMOS minimum} 790 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 4940 0 0 {name=TFBN2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 4910 0 0 {name=l_TFBN2N_D lab=OFBN}
C {lab_pin.sym} 1380 4940 2 0 {name=l_TFBN2N_G lab=ON}
C {lab_pin.sym} 1420 4970 0 0 {name=l_TFBN2N_S lab=OUTN}
C {lab_pin.sym} 1420 4940 0 0 {name=l_TFBN2N_B lab=VSS}
T {FB unit 2 of 4 (own Cf), as TFBN1N} 1490 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5200 0 0 {name=TFBN2P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5230 0 0 {name=l_TFBN2P_D lab=OFBN}
C {lab_pin.sym} -20 5200 2 0 {name=l_TFBN2P_G lab=ONB}
C {lab_pin.sym} 20 5170 0 0 {name=l_TFBN2P_S lab=OUTN}
C {lab_pin.sym} 20 5200 0 0 {name=l_TFBN2P_B lab=OUTN}
T {FB unit 2 of 4 (own Cf), as TFBN1P} 90 5240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 5200 0 0 {name=TFBN3N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 5170 0 0 {name=l_TFBN3N_D lab=OFBN}
C {lab_pin.sym} 680 5200 2 0 {name=l_TFBN3N_G lab=ON}
C {lab_pin.sym} 720 5230 0 0 {name=l_TFBN3N_S lab=OUTN}
C {lab_pin.sym} 720 5200 0 0 {name=l_TFBN3N_B lab=VSS}
T {FB unit 3 of 4 (own Cf), as TFBN1N} 790 5240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 5200 0 0 {name=TFBN3P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 5230 0 0 {name=l_TFBN3P_D lab=OFBN}
C {lab_pin.sym} 1380 5200 2 0 {name=l_TFBN3P_G lab=ONB}
C {lab_pin.sym} 1420 5170 0 0 {name=l_TFBN3P_S lab=OUTN}
C {lab_pin.sym} 1420 5200 0 0 {name=l_TFBN3P_B lab=OUTN}
T {FB unit 3 of 4 (own Cf), as TFBN1P} 1490 5240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 5460 0 0 {name=TFBN4N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5430 0 0 {name=l_TFBN4N_D lab=OFBN}
C {lab_pin.sym} -20 5460 2 0 {name=l_TFBN4N_G lab=ON}
C {lab_pin.sym} 20 5490 0 0 {name=l_TFBN4N_S lab=OUTN}
C {lab_pin.sym} 20 5460 0 0 {name=l_TFBN4N_B lab=VSS}
T {FB unit 4 of 4 (own Cf), as TFBN1N} 90 5500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 5460 0 0 {name=TFBN4P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 5490 0 0 {name=l_TFBN4P_D lab=OFBN}
C {lab_pin.sym} 680 5460 2 0 {name=l_TFBN4P_G lab=ONB}
C {lab_pin.sym} 720 5430 0 0 {name=l_TFBN4P_S lab=OUTN}
C {lab_pin.sym} 720 5460 0 0 {name=l_TFBN4P_B lab=OUTN}
T {FB unit 4 of 4 (own Cf), as TFBN1P} 790 5500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 5460 0 0 {name=TCFN1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 5430 0 0 {name=l_TCFN1N_D lab=OCFN}
C {lab_pin.sym} 1380 5460 2 0 {name=l_TCFN1N_G lab=ON}
C {lab_pin.sym} 1420 5490 0 0 {name=l_TCFN1N_S lab=OUTN}
C {lab_pin.sym} 1420 5460 0 0 {name=l_TCFN1N_B lab=VSS}
T {CF unit 1 of 4 (next Cf and two comparators), as TFBN1N} 1490 5500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5720 0 0 {name=TCFN1P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5750 0 0 {name=l_TCFN1P_D lab=OCFN}
C {lab_pin.sym} -20 5720 2 0 {name=l_TCFN1P_G lab=ONB}
C {lab_pin.sym} 20 5690 0 0 {name=l_TCFN1P_S lab=OUTN}
C {lab_pin.sym} 20 5720 0 0 {name=l_TCFN1P_B lab=OUTN}
T {CF unit 1 of 4 (next Cf and two comparators), as TFBN1P} 90 5760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 5720 0 0 {name=TCFN2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 5690 0 0 {name=l_TCFN2N_D lab=OCFN}
C {lab_pin.sym} 680 5720 2 0 {name=l_TCFN2N_G lab=ON}
C {lab_pin.sym} 720 5750 0 0 {name=l_TCFN2N_S lab=OUTN}
C {lab_pin.sym} 720 5720 0 0 {name=l_TCFN2N_B lab=VSS}
T {CF unit 2 of 4 (next Cf and two comparators), as TFBN1N} 790 5760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 5720 0 0 {name=TCFN2P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 5750 0 0 {name=l_TCFN2P_D lab=OCFN}
C {lab_pin.sym} 1380 5720 2 0 {name=l_TCFN2P_G lab=ONB}
C {lab_pin.sym} 1420 5690 0 0 {name=l_TCFN2P_S lab=OUTN}
C {lab_pin.sym} 1420 5720 0 0 {name=l_TCFN2P_B lab=OUTN}
T {CF unit 2 of 4 (next Cf and two comparators), as TFBN1P} 1490 5760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 5980 0 0 {name=TCFN3N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5950 0 0 {name=l_TCFN3N_D lab=OCFN}
C {lab_pin.sym} -20 5980 2 0 {name=l_TCFN3N_G lab=ON}
C {lab_pin.sym} 20 6010 0 0 {name=l_TCFN3N_S lab=OUTN}
C {lab_pin.sym} 20 5980 0 0 {name=l_TCFN3N_B lab=VSS}
T {CF unit 3 of 4 (next Cf and two comparators), as TFBN1N} 90 6020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 5980 0 0 {name=TCFN3P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 6010 0 0 {name=l_TCFN3P_D lab=OCFN}
C {lab_pin.sym} 680 5980 2 0 {name=l_TCFN3P_G lab=ONB}
C {lab_pin.sym} 720 5950 0 0 {name=l_TCFN3P_S lab=OUTN}
C {lab_pin.sym} 720 5980 0 0 {name=l_TCFN3P_B lab=OUTN}
T {CF unit 3 of 4 (next Cf and two comparators), as TFBN1P} 790 6020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 5980 0 0 {name=TCFN4N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 5950 0 0 {name=l_TCFN4N_D lab=OCFN}
C {lab_pin.sym} 1380 5980 2 0 {name=l_TCFN4N_G lab=ON}
C {lab_pin.sym} 1420 6010 0 0 {name=l_TCFN4N_S lab=OUTN}
C {lab_pin.sym} 1420 5980 0 0 {name=l_TCFN4N_B lab=VSS}
T {CF unit 4 of 4 (next Cf and two comparators), as TFBN1N} 1490 6020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6240 0 0 {name=TCFN4P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 6270 0 0 {name=l_TCFN4P_D lab=OCFN}
C {lab_pin.sym} -20 6240 2 0 {name=l_TCFN4P_G lab=ONB}
C {lab_pin.sym} 20 6210 0 0 {name=l_TCFN4P_S lab=OUTN}
C {lab_pin.sym} 20 6240 0 0 {name=l_TCFN4P_B lab=OUTN}
T {CF unit 4 of 4 (next Cf and two comparators), as TFBN1P} 90 6280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 6240 0 0 {name=TCAN1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 6210 0 0 {name=l_TCAN1N_D lab=OCAN}
C {lab_pin.sym} 680 6240 2 0 {name=l_TCAN1N_G lab=ON}
C {lab_pin.sym} 720 6270 0 0 {name=l_TCAN1N_S lab=OUTN}
C {lab_pin.sym} 720 6240 0 0 {name=l_TCAN1N_B lab=VSS}
T {CA unit 1 of 2 (next Cs_a), as TFBN1N} 790 6280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 6240 0 0 {name=TCAN1P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 6270 0 0 {name=l_TCAN1P_D lab=OCAN}
C {lab_pin.sym} 1380 6240 2 0 {name=l_TCAN1P_G lab=ONB}
C {lab_pin.sym} 1420 6210 0 0 {name=l_TCAN1P_S lab=OUTN}
C {lab_pin.sym} 1420 6240 0 0 {name=l_TCAN1P_B lab=OUTN}
T {CA unit 1 of 2 (next Cs_a), as TFBN1P} 1490 6280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 6500 0 0 {name=TCAN2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 6470 0 0 {name=l_TCAN2N_D lab=OCAN}
C {lab_pin.sym} -20 6500 2 0 {name=l_TCAN2N_G lab=ON}
C {lab_pin.sym} 20 6530 0 0 {name=l_TCAN2N_S lab=OUTN}
C {lab_pin.sym} 20 6500 0 0 {name=l_TCAN2N_B lab=VSS}
T {CA unit 2 of 2 (next Cs_a), as TFBN1N} 90 6540 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 6500 0 0 {name=TCAN2P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 6530 0 0 {name=l_TCAN2P_D lab=OCAN}
C {lab_pin.sym} 680 6500 2 0 {name=l_TCAN2P_G lab=ONB}
C {lab_pin.sym} 720 6470 0 0 {name=l_TCAN2P_S lab=OUTN}
C {lab_pin.sym} 720 6500 0 0 {name=l_TCAN2P_B lab=OUTN}
T {CA unit 2 of 2 (next Cs_a), as TFBN1P} 790 6540 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 6500 0 0 {name=TCBN1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 6470 0 0 {name=l_TCBN1N_D lab=OCBN}
C {lab_pin.sym} 1380 6500 2 0 {name=l_TCBN1N_G lab=ON}
C {lab_pin.sym} 1420 6530 0 0 {name=l_TCBN1N_S lab=OUTN}
C {lab_pin.sym} 1420 6500 0 0 {name=l_TCBN1N_B lab=VSS}
T {CB unit 1 of 2 (next Cs_b), as TFBN1N} 1490 6540 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6760 0 0 {name=TCBN1P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 6790 0 0 {name=l_TCBN1P_D lab=OCBN}
C {lab_pin.sym} -20 6760 2 0 {name=l_TCBN1P_G lab=ONB}
C {lab_pin.sym} 20 6730 0 0 {name=l_TCBN1P_S lab=OUTN}
C {lab_pin.sym} 20 6760 0 0 {name=l_TCBN1P_B lab=OUTN}
T {CB unit 1 of 2 (next Cs_b), as TFBN1P} 90 6800 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 6760 0 0 {name=TCBN2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 6730 0 0 {name=l_TCBN2N_D lab=OCBN}
C {lab_pin.sym} 680 6760 2 0 {name=l_TCBN2N_G lab=ON}
C {lab_pin.sym} 720 6790 0 0 {name=l_TCBN2N_S lab=OUTN}
C {lab_pin.sym} 720 6760 0 0 {name=l_TCBN2N_B lab=VSS}
T {CB unit 2 of 2 (next Cs_b), as TFBN1N} 790 6800 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 6760 0 0 {name=TCBN2P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 6790 0 0 {name=l_TCBN2P_D lab=OCBN}
C {lab_pin.sym} 1380 6760 2 0 {name=l_TCBN2P_G lab=ONB}
C {lab_pin.sym} 1420 6730 0 0 {name=l_TCBN2P_S lab=OUTN}
C {lab_pin.sym} 1420 6760 0 0 {name=l_TCBN2P_B lab=OUTN}
T {CB unit 2 of 2 (next Cs_b), as TFBN1P} 1490 6800 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 7020 0 0 {name=TCMN1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 6990 0 0 {name=l_TCMN1N_D lab=OCMN}
C {lab_pin.sym} -20 7020 2 0 {name=l_TCMN1N_G lab=ON}
C {lab_pin.sym} 20 7050 0 0 {name=l_TCMN1N_S lab=OUTN}
C {lab_pin.sym} 20 7020 0 0 {name=l_TCMN1N_B lab=VSS}
T {CM unit 1 of 1 (CMFB capacitor), as TFBN1N} 90 7060 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 7020 0 0 {name=TCMN1P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 7050 0 0 {name=l_TCMN1P_D lab=OCMN}
C {lab_pin.sym} 680 7020 2 0 {name=l_TCMN1P_G lab=ONB}
C {lab_pin.sym} 720 6990 0 0 {name=l_TCMN1P_S lab=OUTN}
C {lab_pin.sym} 720 7020 0 0 {name=l_TCMN1P_B lab=OUTN}
T {CM unit 1 of 1 (CMFB capacitor), as TFBN1P} 790 7060 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 7020 0 0 {name=RZP L=8 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1400 6990 2 0 {name=l_RZP_P lab=G1P}
C {lab_pin.sym} 1400 7050 0 0 {name=l_RZP_M lab=zP}
C {lab_pin.sym} 1380 7020 2 0 {name=l_RZP_B lab=VSS}
T {nulling resistor ~9 kohm: Cc sits on OUT, so the LHP zero 1/(Cc (Rz - 1/gm2)) ~130 MHz must meet the output pole gm2/CL with the drawn wiring on OUT; 3 kohm left 53 deg at tt/85 C, 7 kohm 51 deg on the extracted stage at ff/-20 C} 1490 7060 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 7280 0 0 {name=CCP W=8.9 L=8.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 7250 2 0 {name=l_CCP_c0 lab=zP}
C {lab_pin.sym} 0 7310 0 0 {name=l_CCP_c1 lab=OUTP}
T {Miller Cc ~160 fF: loop crossover beta gm1/(2 pi Cc)} 90 7320 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 7280 0 0 {name=RZN L=8 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 7250 2 0 {name=l_RZN_P lab=G1N}
C {lab_pin.sym} 700 7310 0 0 {name=l_RZN_M lab=zN}
C {lab_pin.sym} 680 7280 2 0 {name=l_RZN_B lab=VSS}
T {nulling resistor ~9 kohm: Cc sits on OUT, so the LHP zero 1/(Cc (Rz - 1/gm2)) ~130 MHz must meet the output pole gm2/CL with the drawn wiring on OUT; 3 kohm left 53 deg at tt/85 C, 7 kohm 51 deg on the extracted stage at ff/-20 C} 790 7320 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 7280 0 0 {name=CCN W=8.9 L=8.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 7250 2 0 {name=l_CCN_c0 lab=zN}
C {lab_pin.sym} 1400 7310 0 0 {name=l_CCN_c1 lab=OUTN}
T {Miller Cc ~160 fF: loop crossover beta gm1/(2 pi Cc)} 1490 7320 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 7540 0 0 {name=CMP W=7.8 L=7.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 7510 2 0 {name=l_CMP_c0 lab=VC}
C {lab_pin.sym} 0 7570 0 0 {name=l_CMP_c1 lab=OCMP}
T {CM sense cap ~120 fF from the CMFB branch to VC: against VC's ~250 fF of output-PMOS gate it sets the CMFB gain, so the CM loop crosses over at >= 1/3 of the differential loop (60 fF: 0.29 at ss/-20 C) (P side)} 90 7580 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 7540 0 0 {name=CMN W=7.8 L=7.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 7510 2 0 {name=l_CMN_c0 lab=VC}
C {lab_pin.sym} 700 7570 0 0 {name=l_CMN_c1 lab=OCMN}
T {CM sense cap ~120 fF from the CMFB branch to VC: against VC's ~250 fF of output-PMOS gate it sets the CMFB gain, so the CM loop crosses over at >= 1/3 of the differential loop (60 fF: 0.29 at ss/-20 C) (N side)} 790 7580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 7540 0 0 {name=SRP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 7570 0 0 {name=l_SRP_D lab=OCMP}
C {lab_pin.sym} 1380 7540 2 0 {name=l_SRP_G lab=ON}
C {lab_pin.sym} 1420 7510 0 0 {name=l_SRP_S lab=VREFP}
C {lab_pin.sym} 1420 7540 0 0 {name=l_SRP_B lab=VDD}
T {refresh OCMP to VREFP while off (Vsg 1.15 V, not mid-rail)} 1490 7580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 7800 0 0 {name=SRN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 7770 0 0 {name=l_SRN_D lab=OCMN}
C {lab_pin.sym} -20 7800 2 0 {name=l_SRN_G lab=ONB}
C {lab_pin.sym} 20 7830 0 0 {name=l_SRN_S lab=VREFN}
C {lab_pin.sym} 20 7800 0 0 {name=l_SRN_B lab=VSS}
T {refresh OCMN to VREFN while off (Vgs >= 0.97 V)} 90 7840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 7800 0 0 {name=SRCN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 7770 0 0 {name=l_SRCN_D lab=VC}
C {lab_pin.sym} 680 7800 2 0 {name=l_SRCN_G lab=ONB}
C {lab_pin.sym} 720 7830 0 0 {name=l_SRCN_S lab=VBP}
C {lab_pin.sym} 720 7800 0 0 {name=l_SRCN_B lab=VSS}
T {refresh VC to VBP while off: the caps store VBP - VREFP/VREFN, so the output CM returns to (VREFP+VREFN)/2} 790 7840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 7800 0 0 {name=SRCP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 7830 0 0 {name=l_SRCP_D lab=VC}
C {lab_pin.sym} 1380 7800 2 0 {name=l_SRCP_G lab=ON}
C {lab_pin.sym} 1420 7770 0 0 {name=l_SRCP_S lab=VBP}
C {lab_pin.sym} 1420 7800 0 0 {name=l_SRCP_B lab=VDD}
T {PMOS half of the VC refresh gate: in power-down VBP = VDD and VC follows it fully, so the output PMOS is off (the NMOS alone stops a threshold short)} 1490 7840 0 0 0.18 0.18 {}
