v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_mdac_a: written by tools/mksch.py from xschem/src/weipa_mdac_a.cell; edit that table, not this sheet.
One pipeline stage's capacitors and switches, both sides (stages 1-2, Cf 250 fF, Cs_a = Cs_b = 125 fF). Per side Cf = 4 units, Cs_a = Cs_b = 2
unit(s) of 62.5 fF (cap_mim_m3_1 5.6 x 5.6 um), each unit its own instance; top plates (c0) on the summing nodes XP/XN.
RST=VDD: standard-Vt NMOS switches reset XP/XN to VCMI (~0.4 V). AMP=VDD: each Cs half goes to VREFP (pfet lvt) or
VREFN (nfet lvt) by its digit: CAP/CBP to VREFP if DLO/DHI, else VREFN; CAN/CBN mirrored. AMP=0: every reference
switch open. Decoder: NAND2 drives each PMOS gate, NOR2 (with AMPB) each NMOS gate; strong NAND pull-ups and NOR
pull-downs, weak series devices, so a digit change breaks before it makes (no VREFP-VREFN short).
Dummies: 20 units ring the 6 x 6 (16 active units in the inner 4 x 4) array (plates at VSS) for the common-centroid layout.} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VCMI}
C {iopin.sym} -400 200 0 0 {name=p6 lab=XP}
C {iopin.sym} -400 240 0 0 {name=p7 lab=XN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=CFP}
C {iopin.sym} -400 320 0 0 {name=p9 lab=CFN}
C {iopin.sym} -400 360 0 0 {name=p10 lab=CAP}
C {iopin.sym} -400 400 0 0 {name=p11 lab=CAN}
C {iopin.sym} -400 440 0 0 {name=p12 lab=CBP}
C {iopin.sym} -400 480 0 0 {name=p13 lab=CBN}
C {ipin.sym} -400 520 0 0 {name=p14 lab=RST}
C {ipin.sym} -400 560 0 0 {name=p15 lab=AMP}
C {ipin.sym} -400 600 0 0 {name=p16 lab=AMPB}
C {ipin.sym} -400 640 0 0 {name=p17 lab=DHI}
C {ipin.sym} -400 680 0 0 {name=p18 lab=DHIB}
C {ipin.sym} -400 720 0 0 {name=p19 lab=DLO}
C {ipin.sym} -400 760 0 0 {name=p20 lab=DLOB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CFP1 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 2 0 {name=l_CFP1_c0 lab=XP}
C {lab_pin.sym} 0 30 0 0 {name=l_CFP1_c1 lab=CFP}
T {Cf unit 1/4, side P: 62.5 fF, own instance for its own mismatch draw} 90 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CFP2 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -30 2 0 {name=l_CFP2_c0 lab=XP}
C {lab_pin.sym} 700 30 0 0 {name=l_CFP2_c1 lab=CFP}
T {Cf unit 2/4, side P: 62.5 fF, own instance for its own mismatch draw} 790 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CFP3 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 2 0 {name=l_CFP3_c0 lab=XP}
C {lab_pin.sym} 1400 30 0 0 {name=l_CFP3_c1 lab=CFP}
T {Cf unit 3/4, side P: 62.5 fF, own instance for its own mismatch draw} 1490 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CFP4 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 230 2 0 {name=l_CFP4_c0 lab=XP}
C {lab_pin.sym} 0 290 0 0 {name=l_CFP4_c1 lab=CFP}
T {Cf unit 4/4, side P: 62.5 fF, own instance for its own mismatch draw} 90 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 260 0 0 {name=CAP1 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 230 2 0 {name=l_CAP1_c0 lab=XP}
C {lab_pin.sym} 700 290 0 0 {name=l_CAP1_c1 lab=CAP}
T {Cs_a unit 1/2, side P: 62.5 fF} 790 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 260 0 0 {name=CAP2 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 230 2 0 {name=l_CAP2_c0 lab=XP}
C {lab_pin.sym} 1400 290 0 0 {name=l_CAP2_c1 lab=CAP}
T {Cs_a unit 2/2, side P: 62.5 fF} 1490 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CBP1 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 490 2 0 {name=l_CBP1_c0 lab=XP}
C {lab_pin.sym} 0 550 0 0 {name=l_CBP1_c1 lab=CBP}
T {Cs_b unit 1/2, side P: 62.5 fF} 90 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 520 0 0 {name=CBP2 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 490 2 0 {name=l_CBP2_c0 lab=XP}
C {lab_pin.sym} 700 550 0 0 {name=l_CBP2_c1 lab=CBP}
T {Cs_b unit 2/2, side P: 62.5 fF} 790 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 520 0 0 {name=CFN1 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 490 2 0 {name=l_CFN1_c0 lab=XN}
C {lab_pin.sym} 1400 550 0 0 {name=l_CFN1_c1 lab=CFN}
T {Cf unit 1/4, side N: 62.5 fF, own instance for its own mismatch draw} 1490 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CFN2 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 750 2 0 {name=l_CFN2_c0 lab=XN}
C {lab_pin.sym} 0 810 0 0 {name=l_CFN2_c1 lab=CFN}
T {Cf unit 2/4, side N: 62.5 fF, own instance for its own mismatch draw} 90 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 780 0 0 {name=CFN3 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 750 2 0 {name=l_CFN3_c0 lab=XN}
C {lab_pin.sym} 700 810 0 0 {name=l_CFN3_c1 lab=CFN}
T {Cf unit 3/4, side N: 62.5 fF, own instance for its own mismatch draw} 790 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 780 0 0 {name=CFN4 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 750 2 0 {name=l_CFN4_c0 lab=XN}
C {lab_pin.sym} 1400 810 0 0 {name=l_CFN4_c1 lab=CFN}
T {Cf unit 4/4, side N: 62.5 fF, own instance for its own mismatch draw} 1490 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=CAN1 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1010 2 0 {name=l_CAN1_c0 lab=XN}
C {lab_pin.sym} 0 1070 0 0 {name=l_CAN1_c1 lab=CAN}
T {Cs_a unit 1/2, side N: 62.5 fF} 90 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1040 0 0 {name=CAN2 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 1010 2 0 {name=l_CAN2_c0 lab=XN}
C {lab_pin.sym} 700 1070 0 0 {name=l_CAN2_c1 lab=CAN}
T {Cs_a unit 2/2, side N: 62.5 fF} 790 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1040 0 0 {name=CBN1 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 1010 2 0 {name=l_CBN1_c0 lab=XN}
C {lab_pin.sym} 1400 1070 0 0 {name=l_CBN1_c1 lab=CBN}
T {Cs_b unit 1/2, side N: 62.5 fF} 1490 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CBN2 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1270 2 0 {name=l_CBN2_c0 lab=XN}
C {lab_pin.sym} 0 1330 0 0 {name=l_CBN2_c1 lab=CBN}
T {Cs_b unit 2/2, side N: 62.5 fF} 90 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1300 0 0 {name=CD1 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 1270 2 0 {name=l_CD1_c0 lab=VSS}
C {lab_pin.sym} 700 1330 0 0 {name=l_CD1_c1 lab=VSS}
T {dummy unit 1/20: edge ring of the array, both plates at VSS} 790 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1300 0 0 {name=CD2 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 1270 2 0 {name=l_CD2_c0 lab=VSS}
C {lab_pin.sym} 1400 1330 0 0 {name=l_CD2_c1 lab=VSS}
T {dummy unit 2/20: edge ring of the array, both plates at VSS} 1490 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=CD3 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1530 2 0 {name=l_CD3_c0 lab=VSS}
C {lab_pin.sym} 0 1590 0 0 {name=l_CD3_c1 lab=VSS}
T {dummy unit 3/20: edge ring of the array, both plates at VSS} 90 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1560 0 0 {name=CD4 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 1530 2 0 {name=l_CD4_c0 lab=VSS}
C {lab_pin.sym} 700 1590 0 0 {name=l_CD4_c1 lab=VSS}
T {dummy unit 4/20: edge ring of the array, both plates at VSS} 790 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1560 0 0 {name=CD5 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 1530 2 0 {name=l_CD5_c0 lab=VSS}
C {lab_pin.sym} 1400 1590 0 0 {name=l_CD5_c1 lab=VSS}
T {dummy unit 5/20: edge ring of the array, both plates at VSS} 1490 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1820 0 0 {name=CD6 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1790 2 0 {name=l_CD6_c0 lab=VSS}
C {lab_pin.sym} 0 1850 0 0 {name=l_CD6_c1 lab=VSS}
T {dummy unit 6/20: edge ring of the array, both plates at VSS} 90 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1820 0 0 {name=CD7 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 1790 2 0 {name=l_CD7_c0 lab=VSS}
C {lab_pin.sym} 700 1850 0 0 {name=l_CD7_c1 lab=VSS}
T {dummy unit 7/20: edge ring of the array, both plates at VSS} 790 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1820 0 0 {name=CD8 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 1790 2 0 {name=l_CD8_c0 lab=VSS}
C {lab_pin.sym} 1400 1850 0 0 {name=l_CD8_c1 lab=VSS}
T {dummy unit 8/20: edge ring of the array, both plates at VSS} 1490 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2080 0 0 {name=CD9 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2050 2 0 {name=l_CD9_c0 lab=VSS}
C {lab_pin.sym} 0 2110 0 0 {name=l_CD9_c1 lab=VSS}
T {dummy unit 9/20: edge ring of the array, both plates at VSS} 90 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2080 0 0 {name=CD10 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 2050 2 0 {name=l_CD10_c0 lab=VSS}
C {lab_pin.sym} 700 2110 0 0 {name=l_CD10_c1 lab=VSS}
T {dummy unit 10/20: edge ring of the array, both plates at VSS} 790 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2080 0 0 {name=CD11 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 2050 2 0 {name=l_CD11_c0 lab=VSS}
C {lab_pin.sym} 1400 2110 0 0 {name=l_CD11_c1 lab=VSS}
T {dummy unit 11/20: edge ring of the array, both plates at VSS} 1490 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2340 0 0 {name=CD12 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2310 2 0 {name=l_CD12_c0 lab=VSS}
C {lab_pin.sym} 0 2370 0 0 {name=l_CD12_c1 lab=VSS}
T {dummy unit 12/20: edge ring of the array, both plates at VSS} 90 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2340 0 0 {name=CD13 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 2310 2 0 {name=l_CD13_c0 lab=VSS}
C {lab_pin.sym} 700 2370 0 0 {name=l_CD13_c1 lab=VSS}
T {dummy unit 13/20: edge ring of the array, both plates at VSS} 790 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2340 0 0 {name=CD14 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 2310 2 0 {name=l_CD14_c0 lab=VSS}
C {lab_pin.sym} 1400 2370 0 0 {name=l_CD14_c1 lab=VSS}
T {dummy unit 14/20: edge ring of the array, both plates at VSS} 1490 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=CD15 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2570 2 0 {name=l_CD15_c0 lab=VSS}
C {lab_pin.sym} 0 2630 0 0 {name=l_CD15_c1 lab=VSS}
T {dummy unit 15/20: edge ring of the array, both plates at VSS} 90 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2600 0 0 {name=CD16 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 2570 2 0 {name=l_CD16_c0 lab=VSS}
C {lab_pin.sym} 700 2630 0 0 {name=l_CD16_c1 lab=VSS}
T {dummy unit 16/20: edge ring of the array, both plates at VSS} 790 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2600 0 0 {name=CD17 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 2570 2 0 {name=l_CD17_c0 lab=VSS}
C {lab_pin.sym} 1400 2630 0 0 {name=l_CD17_c1 lab=VSS}
T {dummy unit 17/20: edge ring of the array, both plates at VSS} 1490 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2860 0 0 {name=CD18 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2830 2 0 {name=l_CD18_c0 lab=VSS}
C {lab_pin.sym} 0 2890 0 0 {name=l_CD18_c1 lab=VSS}
T {dummy unit 18/20: edge ring of the array, both plates at VSS} 90 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2860 0 0 {name=CD19 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 2830 2 0 {name=l_CD19_c0 lab=VSS}
C {lab_pin.sym} 700 2890 0 0 {name=l_CD19_c1 lab=VSS}
T {dummy unit 19/20: edge ring of the array, both plates at VSS} 790 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2860 0 0 {name=CD20 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 2830 2 0 {name=l_CD20_c0 lab=VSS}
C {lab_pin.sym} 1400 2890 0 0 {name=l_CD20_c1 lab=VSS}
T {dummy unit 20/20: edge ring of the array, both plates at VSS} 1490 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3120 0 0 {name=MRP W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l_MRP_D lab=XP}
C {lab_pin.sym} -20 3120 2 0 {name=l_MRP_G lab=RST}
C {lab_pin.sym} 20 3150 0 0 {name=l_MRP_S lab=VCMI}
C {lab_pin.sym} 20 3120 0 0 {name=l_MRP_B lab=VSS}
T {reset XP to VCMI: Vgs ~1.2 V at 1.62 V, Ron <= 1.7 kohm over 0.3-0.5 V at ss/1.62 V/-20 C; tau ~0.9 ns with 0.5 pF; small for low charge injection (equal on both sides)} 90 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3120 0 0 {name=MRN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3090 0 0 {name=l_MRN_D lab=XN}
C {lab_pin.sym} 680 3120 2 0 {name=l_MRN_G lab=RST}
C {lab_pin.sym} 720 3150 0 0 {name=l_MRN_S lab=VCMI}
C {lab_pin.sym} 720 3120 0 0 {name=l_MRN_B lab=VSS}
T {reset XN to VCMI: Vgs ~1.2 V at 1.62 V, Ron <= 1.7 kohm over 0.3-0.5 V at ss/1.62 V/-20 C; tau ~0.9 ns with 0.5 pF; small for low charge injection (equal on both sides)} 790 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3120 0 0 {name=MPCAP W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3150 0 0 {name=l_MPCAP_D lab=CAP}
C {lab_pin.sym} 1380 3120 2 0 {name=l_MPCAP_G lab=pgCAP}
C {lab_pin.sym} 1420 3090 0 0 {name=l_MPCAP_S lab=VREFP}
C {lab_pin.sym} 1420 3120 0 0 {name=l_MPCAP_B lab=VDD}
T {CAP to VREFP when AMP and DLO: Ron <= 0.9 kohm over 1.00-1.25 V at ss/1.62 V/-20 C (0.7 at tt); Ron*Cs(125 fF) <= 0.11 ns} 1490 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3380 0 0 {name=MNCAP W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l_MNCAP_D lab=CAP}
C {lab_pin.sym} -20 3380 2 0 {name=l_MNCAP_G lab=ngCAP}
C {lab_pin.sym} 20 3410 0 0 {name=l_MNCAP_S lab=VREFN}
C {lab_pin.sym} 20 3380 0 0 {name=l_MNCAP_B lab=VSS}
T {CAP to VREFN when AMP and not DLO: Ron <= 1.3 kohm over 0.55-0.80 V at ss/1.62 V/-20 C (0.4 at 0.65 V); Ron*Cs <= 0.16 ns} 90 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3380 0 0 {name=NP1CAP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3410 0 0 {name=l_NP1CAP_D lab=pgCAP}
C {lab_pin.sym} 680 3380 2 0 {name=l_NP1CAP_G lab=AMP}
C {lab_pin.sym} 720 3350 0 0 {name=l_NP1CAP_S lab=VDD}
C {lab_pin.sym} 720 3380 0 0 {name=l_NP1CAP_B lab=VDD}
T {NAND2 pull-up (AMP): strong, so the PMOS switch turns off before the NMOS turns on} 790 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3380 0 0 {name=NP2CAP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3410 0 0 {name=l_NP2CAP_D lab=pgCAP}
C {lab_pin.sym} 1380 3380 2 0 {name=l_NP2CAP_G lab=DLO}
C {lab_pin.sym} 1420 3350 0 0 {name=l_NP2CAP_S lab=VDD}
C {lab_pin.sym} 1420 3380 0 0 {name=l_NP2CAP_B lab=VDD}
T {NAND2 pull-up (DLO): strong, as NP1} 1490 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3640 0 0 {name=NN1CAP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l_NN1CAP_D lab=pgCAP}
C {lab_pin.sym} -20 3640 2 0 {name=l_NN1CAP_G lab=AMP}
C {lab_pin.sym} 20 3670 0 0 {name=l_NN1CAP_S lab=naCAP}
C {lab_pin.sym} 20 3640 0 0 {name=l_NN1CAP_B lab=VSS}
T {NAND2 series pull-down (AMP): weak, the PMOS switch makes only after the NMOS has broken} 90 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3640 0 0 {name=NN2CAP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3610 0 0 {name=l_NN2CAP_D lab=naCAP}
C {lab_pin.sym} 680 3640 2 0 {name=l_NN2CAP_G lab=DLO}
C {lab_pin.sym} 720 3670 0 0 {name=l_NN2CAP_S lab=VSS}
C {lab_pin.sym} 720 3640 0 0 {name=l_NN2CAP_B lab=VSS}
T {NAND2 series pull-down (DLO)} 790 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3640 0 0 {name=OP1CAP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3670 0 0 {name=l_OP1CAP_D lab=noCAP}
C {lab_pin.sym} 1380 3640 2 0 {name=l_OP1CAP_G lab=AMPB}
C {lab_pin.sym} 1420 3610 0 0 {name=l_OP1CAP_S lab=VDD}
C {lab_pin.sym} 1420 3640 0 0 {name=l_OP1CAP_B lab=VDD}
T {NOR2 series pull-up (AMPB): weak, the NMOS switch makes only after the PMOS has broken} 1490 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3900 0 0 {name=OP2CAP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3930 0 0 {name=l_OP2CAP_D lab=ngCAP}
C {lab_pin.sym} -20 3900 2 0 {name=l_OP2CAP_G lab=DLO}
C {lab_pin.sym} 20 3870 0 0 {name=l_OP2CAP_S lab=noCAP}
C {lab_pin.sym} 20 3900 0 0 {name=l_OP2CAP_B lab=VDD}
T {NOR2 series pull-up (DLO)} 90 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3900 0 0 {name=ON1CAP W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3870 0 0 {name=l_ON1CAP_D lab=ngCAP}
C {lab_pin.sym} 680 3900 2 0 {name=l_ON1CAP_G lab=AMPB}
C {lab_pin.sym} 720 3930 0 0 {name=l_ON1CAP_S lab=VSS}
C {lab_pin.sym} 720 3900 0 0 {name=l_ON1CAP_B lab=VSS}
T {NOR2 pull-down (AMPB): strong, the NMOS switch turns off first} 790 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3900 0 0 {name=ON2CAP W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3870 0 0 {name=l_ON2CAP_D lab=ngCAP}
C {lab_pin.sym} 1380 3900 2 0 {name=l_ON2CAP_G lab=DLO}
C {lab_pin.sym} 1420 3930 0 0 {name=l_ON2CAP_S lab=VSS}
C {lab_pin.sym} 1420 3900 0 0 {name=l_ON2CAP_B lab=VSS}
T {NOR2 pull-down (DLO)} 1490 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4160 0 0 {name=MPCBP W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4190 0 0 {name=l_MPCBP_D lab=CBP}
C {lab_pin.sym} -20 4160 2 0 {name=l_MPCBP_G lab=pgCBP}
C {lab_pin.sym} 20 4130 0 0 {name=l_MPCBP_S lab=VREFP}
C {lab_pin.sym} 20 4160 0 0 {name=l_MPCBP_B lab=VDD}
T {CBP to VREFP when AMP and DHI: Ron <= 0.9 kohm over 1.00-1.25 V at ss/1.62 V/-20 C (0.7 at tt); Ron*Cs(125 fF) <= 0.11 ns} 90 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 4160 0 0 {name=MNCBP W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 4130 0 0 {name=l_MNCBP_D lab=CBP}
C {lab_pin.sym} 680 4160 2 0 {name=l_MNCBP_G lab=ngCBP}
C {lab_pin.sym} 720 4190 0 0 {name=l_MNCBP_S lab=VREFN}
C {lab_pin.sym} 720 4160 0 0 {name=l_MNCBP_B lab=VSS}
T {CBP to VREFN when AMP and not DHI: Ron <= 1.3 kohm over 0.55-0.80 V at ss/1.62 V/-20 C (0.4 at 0.65 V); Ron*Cs <= 0.16 ns} 790 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 4160 0 0 {name=NP1CBP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4190 0 0 {name=l_NP1CBP_D lab=pgCBP}
C {lab_pin.sym} 1380 4160 2 0 {name=l_NP1CBP_G lab=AMP}
C {lab_pin.sym} 1420 4130 0 0 {name=l_NP1CBP_S lab=VDD}
C {lab_pin.sym} 1420 4160 0 0 {name=l_NP1CBP_B lab=VDD}
T {NAND2 pull-up (AMP): strong, so the PMOS switch turns off before the NMOS turns on} 1490 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4420 0 0 {name=NP2CBP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4450 0 0 {name=l_NP2CBP_D lab=pgCBP}
C {lab_pin.sym} -20 4420 2 0 {name=l_NP2CBP_G lab=DHI}
C {lab_pin.sym} 20 4390 0 0 {name=l_NP2CBP_S lab=VDD}
C {lab_pin.sym} 20 4420 0 0 {name=l_NP2CBP_B lab=VDD}
T {NAND2 pull-up (DHI): strong, as NP1} 90 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4420 0 0 {name=NN1CBP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4390 0 0 {name=l_NN1CBP_D lab=pgCBP}
C {lab_pin.sym} 680 4420 2 0 {name=l_NN1CBP_G lab=AMP}
C {lab_pin.sym} 720 4450 0 0 {name=l_NN1CBP_S lab=naCBP}
C {lab_pin.sym} 720 4420 0 0 {name=l_NN1CBP_B lab=VSS}
T {NAND2 series pull-down (AMP): weak, the PMOS switch makes only after the NMOS has broken} 790 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4420 0 0 {name=NN2CBP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4390 0 0 {name=l_NN2CBP_D lab=naCBP}
C {lab_pin.sym} 1380 4420 2 0 {name=l_NN2CBP_G lab=DHI}
C {lab_pin.sym} 1420 4450 0 0 {name=l_NN2CBP_S lab=VSS}
C {lab_pin.sym} 1420 4420 0 0 {name=l_NN2CBP_B lab=VSS}
T {NAND2 series pull-down (DHI)} 1490 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4680 0 0 {name=OP1CBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4710 0 0 {name=l_OP1CBP_D lab=noCBP}
C {lab_pin.sym} -20 4680 2 0 {name=l_OP1CBP_G lab=AMPB}
C {lab_pin.sym} 20 4650 0 0 {name=l_OP1CBP_S lab=VDD}
C {lab_pin.sym} 20 4680 0 0 {name=l_OP1CBP_B lab=VDD}
T {NOR2 series pull-up (AMPB): weak, the NMOS switch makes only after the PMOS has broken} 90 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4680 0 0 {name=OP2CBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4710 0 0 {name=l_OP2CBP_D lab=ngCBP}
C {lab_pin.sym} 680 4680 2 0 {name=l_OP2CBP_G lab=DHI}
C {lab_pin.sym} 720 4650 0 0 {name=l_OP2CBP_S lab=noCBP}
C {lab_pin.sym} 720 4680 0 0 {name=l_OP2CBP_B lab=VDD}
T {NOR2 series pull-up (DHI)} 790 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4680 0 0 {name=ON1CBP W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4650 0 0 {name=l_ON1CBP_D lab=ngCBP}
C {lab_pin.sym} 1380 4680 2 0 {name=l_ON1CBP_G lab=AMPB}
C {lab_pin.sym} 1420 4710 0 0 {name=l_ON1CBP_S lab=VSS}
C {lab_pin.sym} 1420 4680 0 0 {name=l_ON1CBP_B lab=VSS}
T {NOR2 pull-down (AMPB): strong, the NMOS switch turns off first} 1490 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4940 0 0 {name=ON2CBP W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4910 0 0 {name=l_ON2CBP_D lab=ngCBP}
C {lab_pin.sym} -20 4940 2 0 {name=l_ON2CBP_G lab=DHI}
C {lab_pin.sym} 20 4970 0 0 {name=l_ON2CBP_S lab=VSS}
C {lab_pin.sym} 20 4940 0 0 {name=l_ON2CBP_B lab=VSS}
T {NOR2 pull-down (DHI)} 90 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4940 0 0 {name=MPCAN W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 4970 0 0 {name=l_MPCAN_D lab=CAN}
C {lab_pin.sym} 680 4940 2 0 {name=l_MPCAN_G lab=pgCAN}
C {lab_pin.sym} 720 4910 0 0 {name=l_MPCAN_S lab=VREFP}
C {lab_pin.sym} 720 4940 0 0 {name=l_MPCAN_B lab=VDD}
T {CAN to VREFP when AMP and DLOB: Ron <= 0.9 kohm over 1.00-1.25 V at ss/1.62 V/-20 C (0.7 at tt); Ron*Cs(125 fF) <= 0.11 ns} 790 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 4940 0 0 {name=MNCAN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 4910 0 0 {name=l_MNCAN_D lab=CAN}
C {lab_pin.sym} 1380 4940 2 0 {name=l_MNCAN_G lab=ngCAN}
C {lab_pin.sym} 1420 4970 0 0 {name=l_MNCAN_S lab=VREFN}
C {lab_pin.sym} 1420 4940 0 0 {name=l_MNCAN_B lab=VSS}
T {CAN to VREFN when AMP and not DLOB: Ron <= 1.3 kohm over 0.55-0.80 V at ss/1.62 V/-20 C (0.4 at 0.65 V); Ron*Cs <= 0.16 ns} 1490 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5200 0 0 {name=NP1CAN W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5230 0 0 {name=l_NP1CAN_D lab=pgCAN}
C {lab_pin.sym} -20 5200 2 0 {name=l_NP1CAN_G lab=AMP}
C {lab_pin.sym} 20 5170 0 0 {name=l_NP1CAN_S lab=VDD}
C {lab_pin.sym} 20 5200 0 0 {name=l_NP1CAN_B lab=VDD}
T {NAND2 pull-up (AMP): strong, so the PMOS switch turns off before the NMOS turns on} 90 5240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 5200 0 0 {name=NP2CAN W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5230 0 0 {name=l_NP2CAN_D lab=pgCAN}
C {lab_pin.sym} 680 5200 2 0 {name=l_NP2CAN_G lab=DLOB}
C {lab_pin.sym} 720 5170 0 0 {name=l_NP2CAN_S lab=VDD}
C {lab_pin.sym} 720 5200 0 0 {name=l_NP2CAN_B lab=VDD}
T {NAND2 pull-up (DLOB): strong, as NP1} 790 5240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 5200 0 0 {name=NN1CAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 5170 0 0 {name=l_NN1CAN_D lab=pgCAN}
C {lab_pin.sym} 1380 5200 2 0 {name=l_NN1CAN_G lab=AMP}
C {lab_pin.sym} 1420 5230 0 0 {name=l_NN1CAN_S lab=naCAN}
C {lab_pin.sym} 1420 5200 0 0 {name=l_NN1CAN_B lab=VSS}
T {NAND2 series pull-down (AMP): weak, the PMOS switch makes only after the NMOS has broken} 1490 5240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5460 0 0 {name=NN2CAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5430 0 0 {name=l_NN2CAN_D lab=naCAN}
C {lab_pin.sym} -20 5460 2 0 {name=l_NN2CAN_G lab=DLOB}
C {lab_pin.sym} 20 5490 0 0 {name=l_NN2CAN_S lab=VSS}
C {lab_pin.sym} 20 5460 0 0 {name=l_NN2CAN_B lab=VSS}
T {NAND2 series pull-down (DLOB)} 90 5500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 5460 0 0 {name=OP1CAN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5490 0 0 {name=l_OP1CAN_D lab=noCAN}
C {lab_pin.sym} 680 5460 2 0 {name=l_OP1CAN_G lab=AMPB}
C {lab_pin.sym} 720 5430 0 0 {name=l_OP1CAN_S lab=VDD}
C {lab_pin.sym} 720 5460 0 0 {name=l_OP1CAN_B lab=VDD}
T {NOR2 series pull-up (AMPB): weak, the NMOS switch makes only after the PMOS has broken} 790 5500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 5460 0 0 {name=OP2CAN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 5490 0 0 {name=l_OP2CAN_D lab=ngCAN}
C {lab_pin.sym} 1380 5460 2 0 {name=l_OP2CAN_G lab=DLOB}
C {lab_pin.sym} 1420 5430 0 0 {name=l_OP2CAN_S lab=noCAN}
C {lab_pin.sym} 1420 5460 0 0 {name=l_OP2CAN_B lab=VDD}
T {NOR2 series pull-up (DLOB)} 1490 5500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5720 0 0 {name=ON1CAN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5690 0 0 {name=l_ON1CAN_D lab=ngCAN}
C {lab_pin.sym} -20 5720 2 0 {name=l_ON1CAN_G lab=AMPB}
C {lab_pin.sym} 20 5750 0 0 {name=l_ON1CAN_S lab=VSS}
C {lab_pin.sym} 20 5720 0 0 {name=l_ON1CAN_B lab=VSS}
T {NOR2 pull-down (AMPB): strong, the NMOS switch turns off first} 90 5760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 5720 0 0 {name=ON2CAN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5690 0 0 {name=l_ON2CAN_D lab=ngCAN}
C {lab_pin.sym} 680 5720 2 0 {name=l_ON2CAN_G lab=DLOB}
C {lab_pin.sym} 720 5750 0 0 {name=l_ON2CAN_S lab=VSS}
C {lab_pin.sym} 720 5720 0 0 {name=l_ON2CAN_B lab=VSS}
T {NOR2 pull-down (DLOB)} 790 5760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 5720 0 0 {name=MPCBN W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 5750 0 0 {name=l_MPCBN_D lab=CBN}
C {lab_pin.sym} 1380 5720 2 0 {name=l_MPCBN_G lab=pgCBN}
C {lab_pin.sym} 1420 5690 0 0 {name=l_MPCBN_S lab=VREFP}
C {lab_pin.sym} 1420 5720 0 0 {name=l_MPCBN_B lab=VDD}
T {CBN to VREFP when AMP and DHIB: Ron <= 0.9 kohm over 1.00-1.25 V at ss/1.62 V/-20 C (0.7 at tt); Ron*Cs(125 fF) <= 0.11 ns} 1490 5760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 5980 0 0 {name=MNCBN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5950 0 0 {name=l_MNCBN_D lab=CBN}
C {lab_pin.sym} -20 5980 2 0 {name=l_MNCBN_G lab=ngCBN}
C {lab_pin.sym} 20 6010 0 0 {name=l_MNCBN_S lab=VREFN}
C {lab_pin.sym} 20 5980 0 0 {name=l_MNCBN_B lab=VSS}
T {CBN to VREFN when AMP and not DHIB: Ron <= 1.3 kohm over 0.55-0.80 V at ss/1.62 V/-20 C (0.4 at 0.65 V); Ron*Cs <= 0.16 ns} 90 6020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 5980 0 0 {name=NP1CBN W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 6010 0 0 {name=l_NP1CBN_D lab=pgCBN}
C {lab_pin.sym} 680 5980 2 0 {name=l_NP1CBN_G lab=AMP}
C {lab_pin.sym} 720 5950 0 0 {name=l_NP1CBN_S lab=VDD}
C {lab_pin.sym} 720 5980 0 0 {name=l_NP1CBN_B lab=VDD}
T {NAND2 pull-up (AMP): strong, so the PMOS switch turns off before the NMOS turns on} 790 6020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 5980 0 0 {name=NP2CBN W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 6010 0 0 {name=l_NP2CBN_D lab=pgCBN}
C {lab_pin.sym} 1380 5980 2 0 {name=l_NP2CBN_G lab=DHIB}
C {lab_pin.sym} 1420 5950 0 0 {name=l_NP2CBN_S lab=VDD}
C {lab_pin.sym} 1420 5980 0 0 {name=l_NP2CBN_B lab=VDD}
T {NAND2 pull-up (DHIB): strong, as NP1} 1490 6020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6240 0 0 {name=NN1CBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6210 0 0 {name=l_NN1CBN_D lab=pgCBN}
C {lab_pin.sym} -20 6240 2 0 {name=l_NN1CBN_G lab=AMP}
C {lab_pin.sym} 20 6270 0 0 {name=l_NN1CBN_S lab=naCBN}
C {lab_pin.sym} 20 6240 0 0 {name=l_NN1CBN_B lab=VSS}
T {NAND2 series pull-down (AMP): weak, the PMOS switch makes only after the NMOS has broken} 90 6280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 6240 0 0 {name=NN2CBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 6210 0 0 {name=l_NN2CBN_D lab=naCBN}
C {lab_pin.sym} 680 6240 2 0 {name=l_NN2CBN_G lab=DHIB}
C {lab_pin.sym} 720 6270 0 0 {name=l_NN2CBN_S lab=VSS}
C {lab_pin.sym} 720 6240 0 0 {name=l_NN2CBN_B lab=VSS}
T {NAND2 series pull-down (DHIB)} 790 6280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 6240 0 0 {name=OP1CBN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 6270 0 0 {name=l_OP1CBN_D lab=noCBN}
C {lab_pin.sym} 1380 6240 2 0 {name=l_OP1CBN_G lab=AMPB}
C {lab_pin.sym} 1420 6210 0 0 {name=l_OP1CBN_S lab=VDD}
C {lab_pin.sym} 1420 6240 0 0 {name=l_OP1CBN_B lab=VDD}
T {NOR2 series pull-up (AMPB): weak, the NMOS switch makes only after the PMOS has broken} 1490 6280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6500 0 0 {name=OP2CBN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6530 0 0 {name=l_OP2CBN_D lab=ngCBN}
C {lab_pin.sym} -20 6500 2 0 {name=l_OP2CBN_G lab=DHIB}
C {lab_pin.sym} 20 6470 0 0 {name=l_OP2CBN_S lab=noCBN}
C {lab_pin.sym} 20 6500 0 0 {name=l_OP2CBN_B lab=VDD}
T {NOR2 series pull-up (DHIB)} 90 6540 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 6500 0 0 {name=ON1CBN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 6470 0 0 {name=l_ON1CBN_D lab=ngCBN}
C {lab_pin.sym} 680 6500 2 0 {name=l_ON1CBN_G lab=AMPB}
C {lab_pin.sym} 720 6530 0 0 {name=l_ON1CBN_S lab=VSS}
C {lab_pin.sym} 720 6500 0 0 {name=l_ON1CBN_B lab=VSS}
T {NOR2 pull-down (AMPB): strong, the NMOS switch turns off first} 790 6540 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 6500 0 0 {name=ON2CBN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 6470 0 0 {name=l_ON2CBN_D lab=ngCBN}
C {lab_pin.sym} 1380 6500 2 0 {name=l_ON2CBN_G lab=DHIB}
C {lab_pin.sym} 1420 6530 0 0 {name=l_ON2CBN_S lab=VSS}
C {lab_pin.sym} 1420 6500 0 0 {name=l_ON2CBN_B lab=VSS}
T {NOR2 pull-down (DHIB)} 1490 6540 0 0 0.18 0.18 {}
