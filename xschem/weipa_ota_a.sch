v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_ota_a: written by tools/mksch.py from xschem/src/weipa_ota_a.cell; edit that table, not this sheet.
Switching opamp for stages 1-2 (WEIPA architecture, Switching opamp): folded-cascode PMOS-lvt first stage,
NMOS common-source output stage joined through per-branch PMOS/NMOS power switches, Miller Cc with nulling
resistor on its own branch, switched-capacitor CMFB on its own branch. ON=VDD/ONB=0 amplifies; ON=0 draws no current.} -400 -220 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CKP W=3.2 L=3.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 750 2 0 {name=l_CKP_c0 lab=G1P}
C {lab_pin.sym} 0 810 0 0 {name=l_CKP_c1 lab=CMS}
T {~20 fF across RCP: makes the CM sense broadband (the 400 kohm alone gives a ~10 ns CM time constant)} 90 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 780 0 0 {name=RCP L=360 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 750 2 0 {name=l_RCP_P lab=G1P}
C {lab_pin.sym} 700 810 0 0 {name=l_RCP_M lab=CMS}
C {lab_pin.sym} 680 780 2 0 {name=l_RCP_B lab=VSS}
T {first-stage CM sense, ~400 kohm (1112 ohm/um): G1 average drives the sink gates (local CM loop); large against the fold's ~1 Mohm} 790 820 0 0 0.18 0.18 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1300 0 0 {name=CKN W=3.2 L=3.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 1270 2 0 {name=l_CKN_c0 lab=G1N}
C {lab_pin.sym} 700 1330 0 0 {name=l_CKN_c1 lab=CMS}
T {~20 fF across RCN: makes the CM sense broadband (the 400 kohm alone gives a ~10 ns CM time constant)} 790 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1300 0 0 {name=RCN L=360 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1400 1270 2 0 {name=l_RCN_P lab=G1N}
C {lab_pin.sym} 1400 1330 0 0 {name=l_RCN_M lab=CMS}
C {lab_pin.sym} 1380 1300 2 0 {name=l_RCN_B lab=VSS}
T {first-stage CM sense, ~400 kohm (1112 ohm/um): G1 average drives the sink gates (local CM loop); large against the fold's ~1 Mohm} 1490 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPB W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l_MPB_D lab=cb1}
C {lab_pin.sym} -20 1560 2 0 {name=l_MPB_G lab=VBP}
C {lab_pin.sym} 20 1530 0 0 {name=l_MPB_S lab=VDD}
C {lab_pin.sym} 20 1560 0 0 {name=l_MPB_B lab=VDD}
T {cascode bias current 5 uA (half the VBP reference)} 90 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1560 0 0 {name=MSB W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1590 0 0 {name=l_MSB_D lab=VCN}
C {lab_pin.sym} 680 1560 2 0 {name=l_MSB_G lab=ONB}
C {lab_pin.sym} 720 1530 0 0 {name=l_MSB_S lab=cb1}
C {lab_pin.sym} 720 1560 0 0 {name=l_MSB_B lab=VDD}
T {cascode-bias power switch (top)} 790 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1560 0 0 {name=MDB W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=l_MDB_D lab=VCN}
C {lab_pin.sym} 1380 1560 2 0 {name=l_MDB_G lab=VCN}
C {lab_pin.sym} 1420 1590 0 0 {name=l_MDB_S lab=cb2}
C {lab_pin.sym} 1420 1560 0 0 {name=l_MDB_B lab=VSS}
T {narrow long diode: Vgs ~1.26-1.35 V at 5 uA = cascode Vgs + ~0.45 V sink Vds (brings the sink density nearer the output NMOS's), tracks nfet Vt} 1490 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MSBN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPP W=26 L=0.5 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l_MPP_D lab=dpP}
C {lab_pin.sym} -20 2080 2 0 {name=l_MPP_G lab=VC}
C {lab_pin.sym} 20 2050 0 0 {name=l_MPP_S lab=VDD}
C {lab_pin.sym} 20 2080 0 0 {name=l_MPP_B lab=VDD}
T {output PMOS source 130 uA (26/2 of the VBP reference) with its gate on the CMFB node VC (reset to VBP while off)} 90 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2080 0 0 {name=MNN W=9 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2050 0 0 {name=l_MNN_D lab=dnN}
C {lab_pin.sym} 680 2080 2 0 {name=l_MNN_G lab=G1N}
C {lab_pin.sym} 720 2110 0 0 {name=l_MNN_S lab=VSS}
C {lab_pin.sym} 720 2080 0 0 {name=l_MNN_B lab=VSS}
T {output NMOS ~130 uA, ~15 uA/um (gm/Id ~8, gm2 ~1.2 mS): same L and finger width as the fold sink, whose density it takes x1.45 at its higher Vds (DIBL)} 790 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2080 0 0 {name=MPN W=26 L=0.5 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2110 0 0 {name=l_MPN_D lab=dpN}
C {lab_pin.sym} 1380 2080 2 0 {name=l_MPN_G lab=VC}
C {lab_pin.sym} 1420 2050 0 0 {name=l_MPN_S lab=VDD}
C {lab_pin.sym} 1420 2080 0 0 {name=l_MPN_B lab=VDD}
T {output PMOS source 130 uA (26/2 of the VBP reference) with its gate on the CMFB node VC (reset to VBP while off)} 1490 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=SPFBP W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l_SPFBP_D lab=OFBP}
C {lab_pin.sym} -20 2340 2 0 {name=l_SPFBP_G lab=ONB}
C {lab_pin.sym} 20 2310 0 0 {name=l_SPFBP_S lab=dpP}
C {lab_pin.sym} 20 2340 0 0 {name=l_SPFBP_B lab=VDD}
T {FB branch PMOS power switch, 4 unit(s) of 2.0 um (own Cf 250 fF); Ron*C equal on every branch so the branches track} 90 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2340 0 0 {name=SNFBP W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2310 0 0 {name=l_SNFBP_D lab=OFBP}
C {lab_pin.sym} 680 2340 2 0 {name=l_SNFBP_G lab=ON}
C {lab_pin.sym} 720 2370 0 0 {name=l_SNFBP_S lab=dnP}
C {lab_pin.sym} 720 2340 0 0 {name=l_SNFBP_B lab=VSS}
T {FB branch NMOS power switch, 4 unit(s) of 0.84 um; lvt: triode with Vgs 0.47 V at 1.15 V out (ss, 1.62 V)} 790 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2340 0 0 {name=SPFBN W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l_SPFBN_D lab=OFBN}
C {lab_pin.sym} 1380 2340 2 0 {name=l_SPFBN_G lab=ONB}
C {lab_pin.sym} 1420 2310 0 0 {name=l_SPFBN_S lab=dpN}
C {lab_pin.sym} 1420 2340 0 0 {name=l_SPFBN_B lab=VDD}
T {FB branch PMOS power switch, 4 unit(s) of 2.0 um (own Cf 250 fF); Ron*C equal on every branch so the branches track} 1490 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=SNFBN W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l_SNFBN_D lab=OFBN}
C {lab_pin.sym} -20 2600 2 0 {name=l_SNFBN_G lab=ON}
C {lab_pin.sym} 20 2630 0 0 {name=l_SNFBN_S lab=dnN}
C {lab_pin.sym} 20 2600 0 0 {name=l_SNFBN_B lab=VSS}
T {FB branch NMOS power switch, 4 unit(s) of 0.84 um; lvt: triode with Vgs 0.47 V at 1.15 V out (ss, 1.62 V)} 90 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2600 0 0 {name=SPCFP W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2630 0 0 {name=l_SPCFP_D lab=OCFP}
C {lab_pin.sym} 680 2600 2 0 {name=l_SPCFP_G lab=ONB}
C {lab_pin.sym} 720 2570 0 0 {name=l_SPCFP_S lab=dpP}
C {lab_pin.sym} 720 2600 0 0 {name=l_SPCFP_B lab=VDD}
T {CF branch PMOS power switch, 4 unit(s) of 2.0 um (next Cf 250 fF + 2 comparators); Ron*C equal on every branch so the branches track} 790 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2600 0 0 {name=SNCFP W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 0 {name=l_SNCFP_D lab=OCFP}
C {lab_pin.sym} 1380 2600 2 0 {name=l_SNCFP_G lab=ON}
C {lab_pin.sym} 1420 2630 0 0 {name=l_SNCFP_S lab=dnP}
C {lab_pin.sym} 1420 2600 0 0 {name=l_SNCFP_B lab=VSS}
T {CF branch NMOS power switch, 4 unit(s) of 0.84 um; lvt: triode with Vgs 0.47 V at 1.15 V out (ss, 1.62 V)} 1490 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2860 0 0 {name=SPCFN W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l_SPCFN_D lab=OCFN}
C {lab_pin.sym} -20 2860 2 0 {name=l_SPCFN_G lab=ONB}
C {lab_pin.sym} 20 2830 0 0 {name=l_SPCFN_S lab=dpN}
C {lab_pin.sym} 20 2860 0 0 {name=l_SPCFN_B lab=VDD}
T {CF branch PMOS power switch, 4 unit(s) of 2.0 um (next Cf 250 fF + 2 comparators); Ron*C equal on every branch so the branches track} 90 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2860 0 0 {name=SNCFN W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2830 0 0 {name=l_SNCFN_D lab=OCFN}
C {lab_pin.sym} 680 2860 2 0 {name=l_SNCFN_G lab=ON}
C {lab_pin.sym} 720 2890 0 0 {name=l_SNCFN_S lab=dnN}
C {lab_pin.sym} 720 2860 0 0 {name=l_SNCFN_B lab=VSS}
T {CF branch NMOS power switch, 4 unit(s) of 0.84 um; lvt: triode with Vgs 0.47 V at 1.15 V out (ss, 1.62 V)} 790 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2860 0 0 {name=SPCAP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2890 0 0 {name=l_SPCAP_D lab=OCAP}
C {lab_pin.sym} 1380 2860 2 0 {name=l_SPCAP_G lab=ONB}
C {lab_pin.sym} 1420 2830 0 0 {name=l_SPCAP_S lab=dpP}
C {lab_pin.sym} 1420 2860 0 0 {name=l_SPCAP_B lab=VDD}
T {CA branch PMOS power switch, 2 unit(s) of 2.0 um (next Cs_a 125 fF); Ron*C equal on every branch so the branches track} 1490 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3120 0 0 {name=SNCAP W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l_SNCAP_D lab=OCAP}
C {lab_pin.sym} -20 3120 2 0 {name=l_SNCAP_G lab=ON}
C {lab_pin.sym} 20 3150 0 0 {name=l_SNCAP_S lab=dnP}
C {lab_pin.sym} 20 3120 0 0 {name=l_SNCAP_B lab=VSS}
T {CA branch NMOS power switch, 2 unit(s) of 0.84 um; lvt: triode with Vgs 0.47 V at 1.15 V out (ss, 1.62 V)} 90 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3120 0 0 {name=SPCAN W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 3150 0 0 {name=l_SPCAN_D lab=OCAN}
C {lab_pin.sym} 680 3120 2 0 {name=l_SPCAN_G lab=ONB}
C {lab_pin.sym} 720 3090 0 0 {name=l_SPCAN_S lab=dpN}
C {lab_pin.sym} 720 3120 0 0 {name=l_SPCAN_B lab=VDD}
T {CA branch PMOS power switch, 2 unit(s) of 2.0 um (next Cs_a 125 fF); Ron*C equal on every branch so the branches track} 790 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3120 0 0 {name=SNCAN W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3090 0 0 {name=l_SNCAN_D lab=OCAN}
C {lab_pin.sym} 1380 3120 2 0 {name=l_SNCAN_G lab=ON}
C {lab_pin.sym} 1420 3150 0 0 {name=l_SNCAN_S lab=dnN}
C {lab_pin.sym} 1420 3120 0 0 {name=l_SNCAN_B lab=VSS}
T {CA branch NMOS power switch, 2 unit(s) of 0.84 um; lvt: triode with Vgs 0.47 V at 1.15 V out (ss, 1.62 V)} 1490 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3380 0 0 {name=SPCBP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3410 0 0 {name=l_SPCBP_D lab=OCBP}
C {lab_pin.sym} -20 3380 2 0 {name=l_SPCBP_G lab=ONB}
C {lab_pin.sym} 20 3350 0 0 {name=l_SPCBP_S lab=dpP}
C {lab_pin.sym} 20 3380 0 0 {name=l_SPCBP_B lab=VDD}
T {CB branch PMOS power switch, 2 unit(s) of 2.0 um (next Cs_b 125 fF); Ron*C equal on every branch so the branches track} 90 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3380 0 0 {name=SNCBP W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 3350 0 0 {name=l_SNCBP_D lab=OCBP}
C {lab_pin.sym} 680 3380 2 0 {name=l_SNCBP_G lab=ON}
C {lab_pin.sym} 720 3410 0 0 {name=l_SNCBP_S lab=dnP}
C {lab_pin.sym} 720 3380 0 0 {name=l_SNCBP_B lab=VSS}
T {CB branch NMOS power switch, 2 unit(s) of 0.84 um; lvt: triode with Vgs 0.47 V at 1.15 V out (ss, 1.62 V)} 790 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3380 0 0 {name=SPCBN W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3410 0 0 {name=l_SPCBN_D lab=OCBN}
C {lab_pin.sym} 1380 3380 2 0 {name=l_SPCBN_G lab=ONB}
C {lab_pin.sym} 1420 3350 0 0 {name=l_SPCBN_S lab=dpN}
C {lab_pin.sym} 1420 3380 0 0 {name=l_SPCBN_B lab=VDD}
T {CB branch PMOS power switch, 2 unit(s) of 2.0 um (next Cs_b 125 fF); Ron*C equal on every branch so the branches track} 1490 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3640 0 0 {name=SNCBN W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l_SNCBN_D lab=OCBN}
C {lab_pin.sym} -20 3640 2 0 {name=l_SNCBN_G lab=ON}
C {lab_pin.sym} 20 3670 0 0 {name=l_SNCBN_S lab=dnN}
C {lab_pin.sym} 20 3640 0 0 {name=l_SNCBN_B lab=VSS}
T {CB branch NMOS power switch, 2 unit(s) of 0.84 um; lvt: triode with Vgs 0.47 V at 1.15 V out (ss, 1.62 V)} 90 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3640 0 0 {name=SPCCP W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 3670 0 0 {name=l_SPCCP_D lab=OCCP}
C {lab_pin.sym} 680 3640 2 0 {name=l_SPCCP_G lab=ONB}
C {lab_pin.sym} 720 3610 0 0 {name=l_SPCCP_S lab=dpP}
C {lab_pin.sym} 720 3640 0 0 {name=l_SPCCP_B lab=VDD}
T {CC branch PMOS power switch, 4 unit(s) of 2.0 um (Miller Cc); Ron*C equal on every branch so the branches track} 790 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3640 0 0 {name=SNCCP W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3610 0 0 {name=l_SNCCP_D lab=OCCP}
C {lab_pin.sym} 1380 3640 2 0 {name=l_SNCCP_G lab=ON}
C {lab_pin.sym} 1420 3670 0 0 {name=l_SNCCP_S lab=dnP}
C {lab_pin.sym} 1420 3640 0 0 {name=l_SNCCP_B lab=VSS}
T {CC branch NMOS power switch, 4 unit(s) of 0.84 um; lvt: triode with Vgs 0.47 V at 1.15 V out (ss, 1.62 V)} 1490 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3900 0 0 {name=SPCCN W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3930 0 0 {name=l_SPCCN_D lab=OCCN}
C {lab_pin.sym} -20 3900 2 0 {name=l_SPCCN_G lab=ONB}
C {lab_pin.sym} 20 3870 0 0 {name=l_SPCCN_S lab=dpN}
C {lab_pin.sym} 20 3900 0 0 {name=l_SPCCN_B lab=VDD}
T {CC branch PMOS power switch, 4 unit(s) of 2.0 um (Miller Cc); Ron*C equal on every branch so the branches track} 90 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3900 0 0 {name=SNCCN W=3.36 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 3870 0 0 {name=l_SNCCN_D lab=OCCN}
C {lab_pin.sym} 680 3900 2 0 {name=l_SNCCN_G lab=ON}
C {lab_pin.sym} 720 3930 0 0 {name=l_SNCCN_S lab=dnN}
C {lab_pin.sym} 720 3900 0 0 {name=l_SNCCN_B lab=VSS}
T {CC branch NMOS power switch, 4 unit(s) of 0.84 um; lvt: triode with Vgs 0.47 V at 1.15 V out (ss, 1.62 V)} 790 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3900 0 0 {name=SPCMP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3930 0 0 {name=l_SPCMP_D lab=OCMP}
C {lab_pin.sym} 1380 3900 2 0 {name=l_SPCMP_G lab=ONB}
C {lab_pin.sym} 1420 3870 0 0 {name=l_SPCMP_S lab=dpP}
C {lab_pin.sym} 1420 3900 0 0 {name=l_SPCMP_B lab=VDD}
T {CM branch PMOS power switch, 1 unit(s) of 2.0 um (CMFB cap); Ron*C equal on every branch so the branches track} 1490 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4160 0 0 {name=SNCMP W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l_SNCMP_D lab=OCMP}
C {lab_pin.sym} -20 4160 2 0 {name=l_SNCMP_G lab=ON}
C {lab_pin.sym} 20 4190 0 0 {name=l_SNCMP_S lab=dnP}
C {lab_pin.sym} 20 4160 0 0 {name=l_SNCMP_B lab=VSS}
T {CM branch NMOS power switch, 1 unit(s) of 0.84 um; lvt: triode with Vgs 0.47 V at 1.15 V out (ss, 1.62 V)} 90 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4160 0 0 {name=SPCMN W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 4190 0 0 {name=l_SPCMN_D lab=OCMN}
C {lab_pin.sym} 680 4160 2 0 {name=l_SPCMN_G lab=ONB}
C {lab_pin.sym} 720 4130 0 0 {name=l_SPCMN_S lab=dpN}
C {lab_pin.sym} 720 4160 0 0 {name=l_SPCMN_B lab=VDD}
T {CM branch PMOS power switch, 1 unit(s) of 2.0 um (CMFB cap); Ron*C equal on every branch so the branches track} 790 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 4160 0 0 {name=SNCMN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 4130 0 0 {name=l_SNCMN_D lab=OCMN}
C {lab_pin.sym} 1380 4160 2 0 {name=l_SNCMN_G lab=ON}
C {lab_pin.sym} 1420 4190 0 0 {name=l_SNCMN_S lab=dnN}
C {lab_pin.sym} 1420 4160 0 0 {name=l_SNCMN_B lab=VSS}
T {CM branch NMOS power switch, 1 unit(s) of 0.84 um; lvt: triode with Vgs 0.47 V at 1.15 V out (ss, 1.62 V)} 1490 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 4420 0 0 {name=RZP L=2.2 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 4390 2 0 {name=l_RZP_P lab=G1P}
C {lab_pin.sym} 0 4450 0 0 {name=l_RZP_M lab=zP}
C {lab_pin.sym} -20 4420 2 0 {name=l_RZP_B lab=VSS}
T {nulling resistor ~3 kohm: LHP zero near the output pole (1/gm2 (1+CL/Cc))} 90 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4420 0 0 {name=CCP W=8.9 L=8.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 4390 2 0 {name=l_CCP_c0 lab=zP}
C {lab_pin.sym} 700 4450 0 0 {name=l_CCP_c1 lab=OCCP}
T {Miller Cc ~160 fF: loop crossover beta gm1/(2 pi Cc); bottom plate on the low-impedance branch node} 790 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 4420 0 0 {name=RZN L=2.2 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1400 4390 2 0 {name=l_RZN_P lab=G1N}
C {lab_pin.sym} 1400 4450 0 0 {name=l_RZN_M lab=zN}
C {lab_pin.sym} 1380 4420 2 0 {name=l_RZN_B lab=VSS}
T {nulling resistor ~3 kohm: LHP zero near the output pole (1/gm2 (1+CL/Cc))} 1490 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4680 0 0 {name=CCN W=8.9 L=8.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 4650 2 0 {name=l_CCN_c0 lab=zN}
C {lab_pin.sym} 0 4710 0 0 {name=l_CCN_c1 lab=OCCN}
T {Miller Cc ~160 fF: loop crossover beta gm1/(2 pi Cc); bottom plate on the low-impedance branch node} 90 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4680 0 0 {name=CMP W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 4650 2 0 {name=l_CMP_c0 lab=VC}
C {lab_pin.sym} 700 4710 0 0 {name=l_CMP_c1 lab=OCMP}
T {CM sense cap ~60 fF from the P CMFB branch to VC} 790 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 4680 0 0 {name=CMN W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 4650 2 0 {name=l_CMN_c0 lab=VC}
C {lab_pin.sym} 1400 4710 0 0 {name=l_CMN_c1 lab=OCMN}
T {CM sense cap ~60 fF from the N CMFB branch to VC} 1490 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4940 0 0 {name=SRP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4970 0 0 {name=l_SRP_D lab=OCMP}
C {lab_pin.sym} -20 4940 2 0 {name=l_SRP_G lab=ON}
C {lab_pin.sym} 20 4910 0 0 {name=l_SRP_S lab=VREFP}
C {lab_pin.sym} 20 4940 0 0 {name=l_SRP_B lab=VDD}
T {refresh: OCMP to VREFP while off (Vsg 1.15 V, not mid-rail)} 90 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4940 0 0 {name=SRN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4910 0 0 {name=l_SRN_D lab=OCMN}
C {lab_pin.sym} 680 4940 2 0 {name=l_SRN_G lab=ONB}
C {lab_pin.sym} 720 4970 0 0 {name=l_SRN_S lab=VREFN}
C {lab_pin.sym} 720 4940 0 0 {name=l_SRN_B lab=VSS}
T {refresh: OCMN to VREFN while off (Vgs >= 0.97 V)} 790 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4940 0 0 {name=SRC W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4910 0 0 {name=l_SRC_D lab=VC}
C {lab_pin.sym} 1380 4940 2 0 {name=l_SRC_G lab=ONB}
C {lab_pin.sym} 1420 4970 0 0 {name=l_SRC_S lab=VBP}
C {lab_pin.sym} 1420 4940 0 0 {name=l_SRC_B lab=VSS}
T {refresh: VC to VBP while off (VBP <= 0.8 V, so Vgs >= 1.1 V): caps store VCM-VBP, output CM = (VREFP+VREFN)/2} 1490 4980 0 0 0.18 0.18 {}
