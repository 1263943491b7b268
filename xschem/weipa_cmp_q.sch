v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_cmp_q: written by tools/mksch.py from xschem/src/weipa_cmp_q.cell; edit that table, not this sheet.
StrongARM latch comparator with a signal pair (INP/INN, 4 units a side) and a parallel reference pair
(RP/RN, 1 unit a side, quarter width): the pull is W*(INP-INN)+(W*1/4)*(RP-RN), so Q trips at
INP-INN = -(RP-RN)*1/4 (+125 mV with RP/RN on VREFN/VREFP). CLK high = evaluate, low = precharge.
Two identical NOR2 buffers (with PD) feed a static NOR SR latch that holds Q/QB through precharge; PD=1 clears it (Q=0, QB=VDD).
Q=VDD: INP-INN was above the threshold. No static current in precharge, after the decision or in PD.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=RN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=CLK}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PD}
C {opin.sym} -400 320 0 0 {name=p9 lab=Q}
C {opin.sym} -400 360 0 0 {name=p10 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MT_D lab=tail}
C {lab_pin.sym} -20 0 2 0 {name=l_MT_G lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l_MT_S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_MT_B lab=VSS}
T {clocked tail: wide (Ron ~50 ohm) so the common source falls to ~0 V at once and the 0.65 V reference gate keeps its overdrive; 3 um gave a +8 % threshold error} 90 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MIP1 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l_MIP1_D lab=xp}
C {lab_pin.sym} 680 0 2 0 {name=l_MIP1_G lab=INP}
C {lab_pin.sym} 720 30 0 0 {name=l_MIP1_S lab=tail}
C {lab_pin.sym} 720 0 0 0 {name=l_MIP1_B lab=VSS}
T {signal pair unit 1/4: 4 x 1.0/0.5 um gives ~12 fF at INP (2 um2 per side, for the offset budget); L=0.5 keeps the pull square-law so the 0.5 V reference step scales (L=0.3/0.15 read +8/+30 %)} 790 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MIN1 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MIN1_D lab=xn}
C {lab_pin.sym} 1380 0 2 0 {name=l_MIN1_G lab=INN}
C {lab_pin.sym} 1420 30 0 0 {name=l_MIN1_S lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l_MIN1_B lab=VSS}
T {signal pair unit 1/4, mirror of MIP1} 1490 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MIP2 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_MIP2_D lab=xp}
C {lab_pin.sym} -20 260 2 0 {name=l_MIP2_G lab=INP}
C {lab_pin.sym} 20 290 0 0 {name=l_MIP2_S lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l_MIP2_B lab=VSS}
T {signal pair unit 2/4: 4 x 1.0/0.5 um gives ~12 fF at INP (2 um2 per side, for the offset budget); L=0.5 keeps the pull square-law so the 0.5 V reference step scales (L=0.3/0.15 read +8/+30 %)} 90 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MIN2 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l_MIN2_D lab=xn}
C {lab_pin.sym} 680 260 2 0 {name=l_MIN2_G lab=INN}
C {lab_pin.sym} 720 290 0 0 {name=l_MIN2_S lab=tail}
C {lab_pin.sym} 720 260 0 0 {name=l_MIN2_B lab=VSS}
T {signal pair unit 2/4, mirror of MIP2} 790 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MIP3 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l_MIP3_D lab=xp}
C {lab_pin.sym} 1380 260 2 0 {name=l_MIP3_G lab=INP}
C {lab_pin.sym} 1420 290 0 0 {name=l_MIP3_S lab=tail}
C {lab_pin.sym} 1420 260 0 0 {name=l_MIP3_B lab=VSS}
T {signal pair unit 3/4: 4 x 1.0/0.5 um gives ~12 fF at INP (2 um2 per side, for the offset budget); L=0.5 keeps the pull square-law so the 0.5 V reference step scales (L=0.3/0.15 read +8/+30 %)} 1490 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MIN3 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_MIN3_D lab=xn}
C {lab_pin.sym} -20 520 2 0 {name=l_MIN3_G lab=INN}
C {lab_pin.sym} 20 550 0 0 {name=l_MIN3_S lab=tail}
C {lab_pin.sym} 20 520 0 0 {name=l_MIN3_B lab=VSS}
T {signal pair unit 3/4, mirror of MIP3} 90 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=MIP4 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l_MIP4_D lab=xp}
C {lab_pin.sym} 680 520 2 0 {name=l_MIP4_G lab=INP}
C {lab_pin.sym} 720 550 0 0 {name=l_MIP4_S lab=tail}
C {lab_pin.sym} 720 520 0 0 {name=l_MIP4_B lab=VSS}
T {signal pair unit 4/4: 4 x 1.0/0.5 um gives ~12 fF at INP (2 um2 per side, for the offset budget); L=0.5 keeps the pull square-law so the 0.5 V reference step scales (L=0.3/0.15 read +8/+30 %)} 790 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=MIN4 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l_MIN4_D lab=xn}
C {lab_pin.sym} 1380 520 2 0 {name=l_MIN4_G lab=INN}
C {lab_pin.sym} 1420 550 0 0 {name=l_MIN4_S lab=tail}
C {lab_pin.sym} 1420 520 0 0 {name=l_MIN4_B lab=VSS}
T {signal pair unit 4/4, mirror of MIP4} 1490 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MRP1 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l_MRP1_D lab=xp}
C {lab_pin.sym} -20 780 2 0 {name=l_MRP1_G lab=RP}
C {lab_pin.sym} 20 810 0 0 {name=l_MRP1_S lab=tail}
C {lab_pin.sym} 20 780 0 0 {name=l_MRP1_B lab=VSS}
T {reference unit 1/1: same unit as the signal pair, so the 1:4 weight tracks over corners} 90 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 780 0 0 {name=MRN1 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 750 0 0 {name=l_MRN1_D lab=xn}
C {lab_pin.sym} 680 780 2 0 {name=l_MRN1_G lab=RN}
C {lab_pin.sym} 720 810 0 0 {name=l_MRN1_S lab=tail}
C {lab_pin.sym} 720 780 0 0 {name=l_MRN1_B lab=VSS}
T {reference unit 1/1, mirror of MRP1} 790 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=MLP W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l_MLP_D lab=on}
C {lab_pin.sym} 1380 780 2 0 {name=l_MLP_G lab=op}
C {lab_pin.sym} 1420 810 0 0 {name=l_MLP_S lab=xp}
C {lab_pin.sym} 1420 780 0 0 {name=l_MLP_B lab=VSS}
T {latch NMOS: 2/0.3 um (0.6 um2); with 1/0.15 latch devices and 0.5/0.5 units the offset sigma read ~14 mV} 1490 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MLN W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l_MLN_D lab=op}
C {lab_pin.sym} -20 1040 2 0 {name=l_MLN_G lab=on}
C {lab_pin.sym} 20 1070 0 0 {name=l_MLN_S lab=xn}
C {lab_pin.sym} 20 1040 0 0 {name=l_MLN_B lab=VSS}
T {latch NMOS, mirror of MLP} 90 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1040 0 0 {name=MPP W=2 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l_MPP_D lab=on}
C {lab_pin.sym} 680 1040 2 0 {name=l_MPP_G lab=op}
C {lab_pin.sym} 720 1010 0 0 {name=l_MPP_S lab=VDD}
C {lab_pin.sym} 720 1040 0 0 {name=l_MPP_B lab=VDD}
T {latch PMOS: restores the losing output to VDD, off once decided (no static current); same area as MLP for matching} 790 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1040 0 0 {name=MPN W=2 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l_MPN_D lab=op}
C {lab_pin.sym} 1380 1040 2 0 {name=l_MPN_G lab=on}
C {lab_pin.sym} 1420 1010 0 0 {name=l_MPN_S lab=VDD}
C {lab_pin.sym} 1420 1040 0 0 {name=l_MPN_B lab=VDD}
T {latch PMOS, mirror of MPP} 1490 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MRO1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l_MRO1_D lab=on}
C {lab_pin.sym} -20 1300 2 0 {name=l_MRO1_G lab=CLK}
C {lab_pin.sym} 20 1270 0 0 {name=l_MRO1_S lab=VDD}
C {lab_pin.sym} 20 1300 0 0 {name=l_MRO1_B lab=VDD}
T {precharge of on to VDD in reset: ~1 ns available, 0.6 um plenty} 90 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1300 0 0 {name=MRO2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1330 0 0 {name=l_MRO2_D lab=op}
C {lab_pin.sym} 680 1300 2 0 {name=l_MRO2_G lab=CLK}
C {lab_pin.sym} 720 1270 0 0 {name=l_MRO2_S lab=VDD}
C {lab_pin.sym} 720 1300 0 0 {name=l_MRO2_B lab=VDD}
T {precharge of op, mirror of MRO1} 790 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MRX1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 0 {name=l_MRX1_D lab=xp}
C {lab_pin.sym} 1380 1300 2 0 {name=l_MRX1_G lab=CLK}
C {lab_pin.sym} 1420 1270 0 0 {name=l_MRX1_S lab=VDD}
C {lab_pin.sym} 1420 1300 0 0 {name=l_MRX1_B lab=VDD}
T {precharge of xp: clears the previous decision's memory (no hysteresis)} 1490 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MRX2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l_MRX2_D lab=xn}
C {lab_pin.sym} -20 1560 2 0 {name=l_MRX2_G lab=CLK}
C {lab_pin.sym} 20 1530 0 0 {name=l_MRX2_S lab=VDD}
C {lab_pin.sym} 20 1560 0 0 {name=l_MRX2_B lab=VDD}
T {precharge of xn, mirror of MRX1} 90 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1560 0 0 {name=MSN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1530 0 0 {name=l_MSN1_D lab=sset}
C {lab_pin.sym} 680 1560 2 0 {name=l_MSN1_G lab=on}
C {lab_pin.sym} 720 1590 0 0 {name=l_MSN1_S lab=VSS}
C {lab_pin.sym} 720 1560 0 0 {name=l_MSN1_B lab=VSS}
T {S = NOR(on, PD): on's only load, identical to MTN1 on op so both latch nodes see equal, state-free loads} 790 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1560 0 0 {name=MSN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=l_MSN2_D lab=sset}
C {lab_pin.sym} 1380 1560 2 0 {name=l_MSN2_G lab=PD}
C {lab_pin.sym} 1420 1590 0 0 {name=l_MSN2_S lab=VSS}
C {lab_pin.sym} 1420 1560 0 0 {name=l_MSN2_B lab=VSS}
T {PD holds S low} 1490 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MSP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l_MSP1_D lab=sset}
C {lab_pin.sym} -20 1820 2 0 {name=l_MSP1_G lab=on}
C {lab_pin.sym} 20 1790 0 0 {name=l_MSP1_S lab=sb1}
C {lab_pin.sym} 20 1820 0 0 {name=l_MSP1_B lab=VDD}
T {NOR2 pull-up, input on: S rises in ~0.1 ns into the latch gate} 90 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1820 0 0 {name=MSP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1850 0 0 {name=l_MSP2_D lab=sb1}
C {lab_pin.sym} 680 1820 2 0 {name=l_MSP2_G lab=PD}
C {lab_pin.sym} 720 1790 0 0 {name=l_MSP2_S lab=VDD}
C {lab_pin.sym} 720 1820 0 0 {name=l_MSP2_B lab=VDD}
T {NOR2 pull-up series device, PD} 790 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1820 0 0 {name=MTN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 0 {name=l_MTN1_D lab=srst}
C {lab_pin.sym} 1380 1820 2 0 {name=l_MTN1_G lab=op}
C {lab_pin.sym} 1420 1850 0 0 {name=l_MTN1_S lab=VSS}
C {lab_pin.sym} 1420 1820 0 0 {name=l_MTN1_B lab=VSS}
T {R = NOR(op, PD): mirror of MSN1} 1490 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MTN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l_MTN2_D lab=srst}
C {lab_pin.sym} -20 2080 2 0 {name=l_MTN2_G lab=PD}
C {lab_pin.sym} 20 2110 0 0 {name=l_MTN2_S lab=VSS}
C {lab_pin.sym} 20 2080 0 0 {name=l_MTN2_B lab=VSS}
T {PD holds R low} 90 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2080 0 0 {name=MTP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2110 0 0 {name=l_MTP1_D lab=srst}
C {lab_pin.sym} 680 2080 2 0 {name=l_MTP1_G lab=op}
C {lab_pin.sym} 720 2050 0 0 {name=l_MTP1_S lab=rb1}
C {lab_pin.sym} 720 2080 0 0 {name=l_MTP1_B lab=VDD}
T {NOR2 pull-up, input op: mirror of MSP1} 790 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2080 0 0 {name=MTP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2110 0 0 {name=l_MTP2_D lab=rb1}
C {lab_pin.sym} 1380 2080 2 0 {name=l_MTP2_G lab=PD}
C {lab_pin.sym} 1420 2050 0 0 {name=l_MTP2_S lab=VDD}
C {lab_pin.sym} 1420 2080 0 0 {name=l_MTP2_B lab=VDD}
T {NOR2 pull-up series device, PD} 1490 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MQN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l_MQN1_D lab=Q}
C {lab_pin.sym} -20 2340 2 0 {name=l_MQN1_G lab=srst}
C {lab_pin.sym} 20 2370 0 0 {name=l_MQN1_S lab=VSS}
C {lab_pin.sym} 20 2340 0 0 {name=l_MQN1_B lab=VSS}
T {Q = NOR3(R, QB, PD): R resets Q; 0.84 um pulls 15 fF down in ~0.1 ns} 90 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2340 0 0 {name=MQN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2310 0 0 {name=l_MQN2_D lab=Q}
C {lab_pin.sym} 680 2340 2 0 {name=l_MQN2_G lab=QB}
C {lab_pin.sym} 720 2370 0 0 {name=l_MQN2_S lab=VSS}
C {lab_pin.sym} 720 2340 0 0 {name=l_MQN2_B lab=VSS}
T {latch feedback from QB} 790 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2340 0 0 {name=MQN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2310 0 0 {name=l_MQN3_D lab=Q}
C {lab_pin.sym} 1380 2340 2 0 {name=l_MQN3_G lab=PD}
C {lab_pin.sym} 1420 2370 0 0 {name=l_MQN3_S lab=VSS}
C {lab_pin.sym} 1420 2340 0 0 {name=l_MQN3_B lab=VSS}
T {PD clears Q to 0} 1490 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MQP1 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l_MQP1_D lab=q1}
C {lab_pin.sym} -20 2600 2 0 {name=l_MQP1_G lab=PD}
C {lab_pin.sym} 20 2570 0 0 {name=l_MQP1_S lab=VDD}
C {lab_pin.sym} 20 2600 0 0 {name=l_MQP1_B lab=VDD}
T {NOR3 pull-up stack (3 series PMOS): 2.5 um each so Q rises into 15 fF in ~0.3 ns} 90 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2600 0 0 {name=MQP2 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2630 0 0 {name=l_MQP2_D lab=q2}
C {lab_pin.sym} 680 2600 2 0 {name=l_MQP2_G lab=QB}
C {lab_pin.sym} 720 2570 0 0 {name=l_MQP2_S lab=q1}
C {lab_pin.sym} 720 2600 0 0 {name=l_MQP2_B lab=VDD}
T {NOR3 pull-up stack, QB} 790 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2600 0 0 {name=MQP3 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2630 0 0 {name=l_MQP3_D lab=Q}
C {lab_pin.sym} 1380 2600 2 0 {name=l_MQP3_G lab=srst}
C {lab_pin.sym} 1420 2570 0 0 {name=l_MQP3_S lab=q2}
C {lab_pin.sym} 1420 2600 0 0 {name=l_MQP3_B lab=VDD}
T {NOR3 pull-up stack, R (next to the output)} 1490 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MBN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l_MBN1_D lab=QB}
C {lab_pin.sym} -20 2860 2 0 {name=l_MBN1_G lab=sset}
C {lab_pin.sym} 20 2890 0 0 {name=l_MBN1_S lab=VSS}
C {lab_pin.sym} 20 2860 0 0 {name=l_MBN1_B lab=VSS}
T {QB = NOR2(S, Q): S sets Q (QB falls)} 90 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2860 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2830 0 0 {name=l_MBN2_D lab=QB}
C {lab_pin.sym} 680 2860 2 0 {name=l_MBN2_G lab=Q}
C {lab_pin.sym} 720 2890 0 0 {name=l_MBN2_S lab=VSS}
C {lab_pin.sym} 720 2860 0 0 {name=l_MBN2_B lab=VSS}
T {latch feedback from Q} 790 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2860 0 0 {name=MBP1 W=1.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2890 0 0 {name=l_MBP1_D lab=b1}
C {lab_pin.sym} 1380 2860 2 0 {name=l_MBP1_G lab=Q}
C {lab_pin.sym} 1420 2830 0 0 {name=l_MBP1_S lab=VDD}
C {lab_pin.sym} 1420 2860 0 0 {name=l_MBP1_B lab=VDD}
T {NOR2 pull-up stack, Q} 1490 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=MBP2 W=1.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3150 0 0 {name=l_MBP2_D lab=QB}
C {lab_pin.sym} -20 3120 2 0 {name=l_MBP2_G lab=sset}
C {lab_pin.sym} 20 3090 0 0 {name=l_MBP2_S lab=b1}
C {lab_pin.sym} 20 3120 0 0 {name=l_MBP2_B lab=VDD}
T {NOR2 pull-up stack, S: QB rises into 15 fF in ~0.3 ns} 90 3160 0 0 0.18 0.18 {}
