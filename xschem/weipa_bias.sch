v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_bias: written by tools/mksch.py from xschem/src/weipa_bias.cell; edit that table, not this sheet.
Bias tree from the bench current IBIAS (20 uA into the pin). IBIAS flows through R1 into a wide-swing cascoded
NMOS diode (two 10 uA units): the pin node is the cascode gate line, ng the mirror gate line. Each branch is a
cascoded NMOS unit (10 uA) with a source switch; each VBPj is a diode pfet_01v8 W=2 L=0.5 carrying one unit,
decoupled to VDD. VBN: nfet_01v8 W=1 L=0.5 diode fed 10 uA from an internal PMOS line (pg). VCMI = 10 uA x R3
(~0.42 V at tt) buffered by a replica NMOS follower pair (the replica's Vgs cancels), decoupled with 4 MIM units (~7 pF).
PD=1: every source switch opens (no current into the pin, no static current), VBP1..6 and pg go to VDD,
VBN, VCMI and the follower gate go to 0.} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PD}
C {opin.sym} -400 160 0 0 {name=p5 lab=VBP1}
C {opin.sym} -400 200 0 0 {name=p6 lab=VBP2}
C {opin.sym} -400 240 0 0 {name=p7 lab=VBP3}
C {opin.sym} -400 280 0 0 {name=p8 lab=VBP4}
C {opin.sym} -400 320 0 0 {name=p9 lab=VBP5}
C {opin.sym} -400 360 0 0 {name=p10 lab=VBP6}
C {opin.sym} -400 400 0 0 {name=p11 lab=VBN}
C {opin.sym} -400 440 0 0 {name=p12 lab=VCMI}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MIP_D lab=PDB}
C {lab_pin.sym} -20 0 2 0 {name=l_MIP_G lab=PD}
C {lab_pin.sym} 20 -30 0 0 {name=l_MIP_S lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MIP_B lab=VDD}
T {PD inverter: PDB drives 13 source switches (~40 fF), ~1 ns edge} 90 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l_MIN_D lab=PDB}
C {lab_pin.sym} 680 0 2 0 {name=l_MIN_G lab=PD}
C {lab_pin.sym} 720 30 0 0 {name=l_MIN_S lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l_MIN_B lab=VSS}
T {PD inverter pull-down} 790 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 0 0 {name=R1 L=16 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1400 -30 2 0 {name=l_R1_P lab=IBIAS}
C {lab_pin.sym} 1400 30 0 0 {name=l_R1_M lab=ng}
C {lab_pin.sym} 1380 0 2 0 {name=l_R1_B lab=VSS}
T {15 kohm: IBIAS*R1 = 0.3 V puts the cascode gate (pin) 0.3 V above ng, so the unit's Vds ~0.25 V > Vdsat 0.12 V} 1490 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MC0A W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_MC0A_D lab=ng}
C {lab_pin.sym} -20 260 2 0 {name=l_MC0A_G lab=IBIAS}
C {lab_pin.sym} 20 290 0 0 {name=l_MC0A_S lab=c0}
C {lab_pin.sym} 20 260 0 0 {name=l_MC0A_B lab=VSS}
T {input cascode unit 1/2, same unit as every branch cascode} 90 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MC0B W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l_MC0B_D lab=ng}
C {lab_pin.sym} 680 260 2 0 {name=l_MC0B_G lab=IBIAS}
C {lab_pin.sym} 720 290 0 0 {name=l_MC0B_S lab=c0}
C {lab_pin.sym} 720 260 0 0 {name=l_MC0B_B lab=VSS}
T {input cascode unit 2/2} 790 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=M0A W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l_M0A_D lab=c0}
C {lab_pin.sym} 1380 260 2 0 {name=l_M0A_G lab=ng}
C {lab_pin.sym} 1420 290 0 0 {name=l_M0A_S lab=s0}
C {lab_pin.sym} 1420 260 0 0 {name=l_M0A_B lab=VSS}
T {input mirror unit 1/2 (10 uA): W=1 L=0.5, the same device that defines VBN; L=0.5 for matching and ro} 1490 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M0B W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_M0B_D lab=c0}
C {lab_pin.sym} -20 520 2 0 {name=l_M0B_G lab=ng}
C {lab_pin.sym} 20 550 0 0 {name=l_M0B_S lab=s0}
C {lab_pin.sym} 20 520 0 0 {name=l_M0B_B lab=VSS}
T {input mirror unit 2/2 (10 uA)} 90 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=MS0A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l_MS0A_D lab=s0}
C {lab_pin.sym} 680 520 2 0 {name=l_MS0A_G lab=PDB}
C {lab_pin.sym} 720 550 0 0 {name=l_MS0A_S lab=VSS}
C {lab_pin.sym} 720 520 0 0 {name=l_MS0A_B lab=VSS}
T {source switch unit 1/2: ~3 mV at 10 uA, same in every branch so the drops cancel; opens the pin path in PD} 790 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=MS0B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l_MS0B_D lab=s0}
C {lab_pin.sym} 1380 520 2 0 {name=l_MS0B_G lab=PDB}
C {lab_pin.sym} 1420 550 0 0 {name=l_MS0B_S lab=VSS}
C {lab_pin.sym} 1420 520 0 0 {name=l_MS0B_B lab=VSS}
T {source switch unit 2/2} 1490 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MC1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l_MC1_D lab=VBP1}
C {lab_pin.sym} -20 780 2 0 {name=l_MC1_G lab=IBIAS}
C {lab_pin.sym} 20 810 0 0 {name=l_MC1_S lab=c1}
C {lab_pin.sym} 20 780 0 0 {name=l_MC1_B lab=VSS}
T {branch 1 cascode: keeps the unit's Vds equal to the input's (Vdd and VBP independent)} 90 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 780 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 750 0 0 {name=l_M1_D lab=c1}
C {lab_pin.sym} 680 780 2 0 {name=l_M1_G lab=ng}
C {lab_pin.sym} 720 810 0 0 {name=l_M1_S lab=s1}
C {lab_pin.sym} 720 780 0 0 {name=l_M1_B lab=VSS}
T {branch 1 mirror unit, 10 uA} 790 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=MS1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l_MS1_D lab=s1}
C {lab_pin.sym} 1380 780 2 0 {name=l_MS1_G lab=PDB}
C {lab_pin.sym} 1420 810 0 0 {name=l_MS1_S lab=VSS}
C {lab_pin.sym} 1420 780 0 0 {name=l_MS1_B lab=VSS}
T {branch 1 source switch (PD opens it)} 1490 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MP1 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l_MP1_D lab=VBP1}
C {lab_pin.sym} -20 1040 2 0 {name=l_MP1_G lab=VBP1}
C {lab_pin.sym} 20 1010 0 0 {name=l_MP1_S lab=VDD}
C {lab_pin.sym} 20 1040 0 0 {name=l_MP1_B lab=VDD}
T {VBP1 reference diode: pfet W=2 L=0.5 at 10 uA, gm ~65 uS} 90 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1040 0 0 {name=MU1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l_MU1_D lab=VBP1}
C {lab_pin.sym} 680 1040 2 0 {name=l_MU1_G lab=PDB}
C {lab_pin.sym} 720 1010 0 0 {name=l_MU1_S lab=VDD}
C {lab_pin.sym} 720 1040 0 0 {name=l_MU1_B lab=VDD}
T {PD: VBP1 to VDD (opamp 1 sources off)} 790 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1040 0 0 {name=CV1 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 1010 2 0 {name=l_CV1_c0 lab=VBP1}
C {lab_pin.sym} 1400 1070 0 0 {name=l_CV1_c1 lab=VDD}
T {VBP1 decoupling ~0.6 pF to VDD: a 10 fC tail/refresh kick stays < 12 mV and recovers with tau = C/gm ~14 ns; the wake-up slew (10 uA into ~0.9 pF) stays < 120 ns} 1490 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MC2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l_MC2_D lab=VBP2}
C {lab_pin.sym} -20 1300 2 0 {name=l_MC2_G lab=IBIAS}
C {lab_pin.sym} 20 1330 0 0 {name=l_MC2_S lab=c2}
C {lab_pin.sym} 20 1300 0 0 {name=l_MC2_B lab=VSS}
T {branch 2 cascode} 90 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l_M2_D lab=c2}
C {lab_pin.sym} 680 1300 2 0 {name=l_M2_G lab=ng}
C {lab_pin.sym} 720 1330 0 0 {name=l_M2_S lab=s2}
C {lab_pin.sym} 720 1300 0 0 {name=l_M2_B lab=VSS}
T {branch 2 mirror unit, 10 uA} 790 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MS2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l_MS2_D lab=s2}
C {lab_pin.sym} 1380 1300 2 0 {name=l_MS2_G lab=PDB}
C {lab_pin.sym} 1420 1330 0 0 {name=l_MS2_S lab=VSS}
C {lab_pin.sym} 1420 1300 0 0 {name=l_MS2_B lab=VSS}
T {branch 2 source switch} 1490 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MP2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l_MP2_D lab=VBP2}
C {lab_pin.sym} -20 1560 2 0 {name=l_MP2_G lab=VBP2}
C {lab_pin.sym} 20 1530 0 0 {name=l_MP2_S lab=VDD}
C {lab_pin.sym} 20 1560 0 0 {name=l_MP2_B lab=VDD}
T {VBP2 reference diode} 90 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1560 0 0 {name=MU2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1590 0 0 {name=l_MU2_D lab=VBP2}
C {lab_pin.sym} 680 1560 2 0 {name=l_MU2_G lab=PDB}
C {lab_pin.sym} 720 1530 0 0 {name=l_MU2_S lab=VDD}
C {lab_pin.sym} 720 1560 0 0 {name=l_MU2_B lab=VDD}
T {PD: VBP2 to VDD} 790 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1560 0 0 {name=CV2 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 1530 2 0 {name=l_CV2_c0 lab=VBP2}
C {lab_pin.sym} 1400 1590 0 0 {name=l_CV2_c1 lab=VDD}
T {VBP2 decoupling, as CV1} 1490 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MC3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l_MC3_D lab=VBP3}
C {lab_pin.sym} -20 1820 2 0 {name=l_MC3_G lab=IBIAS}
C {lab_pin.sym} 20 1850 0 0 {name=l_MC3_S lab=c3}
C {lab_pin.sym} 20 1820 0 0 {name=l_MC3_B lab=VSS}
T {branch 3 cascode} 90 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1820 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1790 0 0 {name=l_M3_D lab=c3}
C {lab_pin.sym} 680 1820 2 0 {name=l_M3_G lab=ng}
C {lab_pin.sym} 720 1850 0 0 {name=l_M3_S lab=s3}
C {lab_pin.sym} 720 1820 0 0 {name=l_M3_B lab=VSS}
T {branch 3 mirror unit, 10 uA} 790 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1820 0 0 {name=MS3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 0 {name=l_MS3_D lab=s3}
C {lab_pin.sym} 1380 1820 2 0 {name=l_MS3_G lab=PDB}
C {lab_pin.sym} 1420 1850 0 0 {name=l_MS3_S lab=VSS}
C {lab_pin.sym} 1420 1820 0 0 {name=l_MS3_B lab=VSS}
T {branch 3 source switch} 1490 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MP3 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l_MP3_D lab=VBP3}
C {lab_pin.sym} -20 2080 2 0 {name=l_MP3_G lab=VBP3}
C {lab_pin.sym} 20 2050 0 0 {name=l_MP3_S lab=VDD}
C {lab_pin.sym} 20 2080 0 0 {name=l_MP3_B lab=VDD}
T {VBP3 reference diode} 90 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2080 0 0 {name=MU3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2110 0 0 {name=l_MU3_D lab=VBP3}
C {lab_pin.sym} 680 2080 2 0 {name=l_MU3_G lab=PDB}
C {lab_pin.sym} 720 2050 0 0 {name=l_MU3_S lab=VDD}
C {lab_pin.sym} 720 2080 0 0 {name=l_MU3_B lab=VDD}
T {PD: VBP3 to VDD} 790 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2080 0 0 {name=CV3 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 2050 2 0 {name=l_CV3_c0 lab=VBP3}
C {lab_pin.sym} 1400 2110 0 0 {name=l_CV3_c1 lab=VDD}
T {VBP3 decoupling, as CV1} 1490 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MC4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l_MC4_D lab=VBP4}
C {lab_pin.sym} -20 2340 2 0 {name=l_MC4_G lab=IBIAS}
C {lab_pin.sym} 20 2370 0 0 {name=l_MC4_S lab=c4}
C {lab_pin.sym} 20 2340 0 0 {name=l_MC4_B lab=VSS}
T {branch 4 cascode} 90 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2340 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2310 0 0 {name=l_M4_D lab=c4}
C {lab_pin.sym} 680 2340 2 0 {name=l_M4_G lab=ng}
C {lab_pin.sym} 720 2370 0 0 {name=l_M4_S lab=s4}
C {lab_pin.sym} 720 2340 0 0 {name=l_M4_B lab=VSS}
T {branch 4 mirror unit, 10 uA} 790 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2340 0 0 {name=MS4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2310 0 0 {name=l_MS4_D lab=s4}
C {lab_pin.sym} 1380 2340 2 0 {name=l_MS4_G lab=PDB}
C {lab_pin.sym} 1420 2370 0 0 {name=l_MS4_S lab=VSS}
C {lab_pin.sym} 1420 2340 0 0 {name=l_MS4_B lab=VSS}
T {branch 4 source switch} 1490 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MP4 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l_MP4_D lab=VBP4}
C {lab_pin.sym} -20 2600 2 0 {name=l_MP4_G lab=VBP4}
C {lab_pin.sym} 20 2570 0 0 {name=l_MP4_S lab=VDD}
C {lab_pin.sym} 20 2600 0 0 {name=l_MP4_B lab=VDD}
T {VBP4 reference diode} 90 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2600 0 0 {name=MU4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2630 0 0 {name=l_MU4_D lab=VBP4}
C {lab_pin.sym} 680 2600 2 0 {name=l_MU4_G lab=PDB}
C {lab_pin.sym} 720 2570 0 0 {name=l_MU4_S lab=VDD}
C {lab_pin.sym} 720 2600 0 0 {name=l_MU4_B lab=VDD}
T {PD: VBP4 to VDD} 790 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2600 0 0 {name=CV4 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 2570 2 0 {name=l_CV4_c0 lab=VBP4}
C {lab_pin.sym} 1400 2630 0 0 {name=l_CV4_c1 lab=VDD}
T {VBP4 decoupling, as CV1} 1490 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MC5 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l_MC5_D lab=VBP5}
C {lab_pin.sym} -20 2860 2 0 {name=l_MC5_G lab=IBIAS}
C {lab_pin.sym} 20 2890 0 0 {name=l_MC5_S lab=c5}
C {lab_pin.sym} 20 2860 0 0 {name=l_MC5_B lab=VSS}
T {branch 5 cascode} 90 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2860 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2830 0 0 {name=l_M5_D lab=c5}
C {lab_pin.sym} 680 2860 2 0 {name=l_M5_G lab=ng}
C {lab_pin.sym} 720 2890 0 0 {name=l_M5_S lab=s5}
C {lab_pin.sym} 720 2860 0 0 {name=l_M5_B lab=VSS}
T {branch 5 mirror unit, 10 uA} 790 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2860 0 0 {name=MS5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2830 0 0 {name=l_MS5_D lab=s5}
C {lab_pin.sym} 1380 2860 2 0 {name=l_MS5_G lab=PDB}
C {lab_pin.sym} 1420 2890 0 0 {name=l_MS5_S lab=VSS}
C {lab_pin.sym} 1420 2860 0 0 {name=l_MS5_B lab=VSS}
T {branch 5 source switch} 1490 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=MP5 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3150 0 0 {name=l_MP5_D lab=VBP5}
C {lab_pin.sym} -20 3120 2 0 {name=l_MP5_G lab=VBP5}
C {lab_pin.sym} 20 3090 0 0 {name=l_MP5_S lab=VDD}
C {lab_pin.sym} 20 3120 0 0 {name=l_MP5_B lab=VDD}
T {VBP5 reference diode} 90 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3120 0 0 {name=MU5 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3150 0 0 {name=l_MU5_D lab=VBP5}
C {lab_pin.sym} 680 3120 2 0 {name=l_MU5_G lab=PDB}
C {lab_pin.sym} 720 3090 0 0 {name=l_MU5_S lab=VDD}
C {lab_pin.sym} 720 3120 0 0 {name=l_MU5_B lab=VDD}
T {PD: VBP5 to VDD} 790 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3120 0 0 {name=CV5 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 3090 2 0 {name=l_CV5_c0 lab=VBP5}
C {lab_pin.sym} 1400 3150 0 0 {name=l_CV5_c1 lab=VDD}
T {VBP5 decoupling, as CV1} 1490 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3380 0 0 {name=MC6 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l_MC6_D lab=VBP6}
C {lab_pin.sym} -20 3380 2 0 {name=l_MC6_G lab=IBIAS}
C {lab_pin.sym} 20 3410 0 0 {name=l_MC6_S lab=c6}
C {lab_pin.sym} 20 3380 0 0 {name=l_MC6_B lab=VSS}
T {branch 6 cascode} 90 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3380 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3350 0 0 {name=l_M6_D lab=c6}
C {lab_pin.sym} 680 3380 2 0 {name=l_M6_G lab=ng}
C {lab_pin.sym} 720 3410 0 0 {name=l_M6_S lab=s6}
C {lab_pin.sym} 720 3380 0 0 {name=l_M6_B lab=VSS}
T {branch 6 mirror unit, 10 uA} 790 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3380 0 0 {name=MS6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3350 0 0 {name=l_MS6_D lab=s6}
C {lab_pin.sym} 1380 3380 2 0 {name=l_MS6_G lab=PDB}
C {lab_pin.sym} 1420 3410 0 0 {name=l_MS6_S lab=VSS}
C {lab_pin.sym} 1420 3380 0 0 {name=l_MS6_B lab=VSS}
T {branch 6 source switch} 1490 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3640 0 0 {name=MP6 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3670 0 0 {name=l_MP6_D lab=VBP6}
C {lab_pin.sym} -20 3640 2 0 {name=l_MP6_G lab=VBP6}
C {lab_pin.sym} 20 3610 0 0 {name=l_MP6_S lab=VDD}
C {lab_pin.sym} 20 3640 0 0 {name=l_MP6_B lab=VDD}
T {VBP6 reference diode} 90 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3640 0 0 {name=MU6 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3670 0 0 {name=l_MU6_D lab=VBP6}
C {lab_pin.sym} 680 3640 2 0 {name=l_MU6_G lab=PDB}
C {lab_pin.sym} 720 3610 0 0 {name=l_MU6_S lab=VDD}
C {lab_pin.sym} 720 3640 0 0 {name=l_MU6_B lab=VDD}
T {PD: VBP6 to VDD} 790 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3640 0 0 {name=CV6 W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 3610 2 0 {name=l_CV6_c0 lab=VBP6}
C {lab_pin.sym} 1400 3670 0 0 {name=l_CV6_c1 lab=VDD}
T {VBP6 decoupling, as CV1} 1490 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3900 0 0 {name=MC7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l_MC7_D lab=pg}
C {lab_pin.sym} -20 3900 2 0 {name=l_MC7_G lab=IBIAS}
C {lab_pin.sym} 20 3930 0 0 {name=l_MC7_S lab=c7}
C {lab_pin.sym} 20 3900 0 0 {name=l_MC7_B lab=VSS}
T {pg branch cascode} 90 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3900 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3870 0 0 {name=l_M7_D lab=c7}
C {lab_pin.sym} 680 3900 2 0 {name=l_M7_G lab=ng}
C {lab_pin.sym} 720 3930 0 0 {name=l_M7_S lab=s7}
C {lab_pin.sym} 720 3900 0 0 {name=l_M7_B lab=VSS}
T {pg branch mirror unit, 10 uA} 790 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3900 0 0 {name=MS7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3870 0 0 {name=l_MS7_D lab=s7}
C {lab_pin.sym} 1380 3900 2 0 {name=l_MS7_G lab=PDB}
C {lab_pin.sym} 1420 3930 0 0 {name=l_MS7_S lab=VSS}
C {lab_pin.sym} 1420 3900 0 0 {name=l_MS7_B lab=VSS}
T {pg branch source switch} 1490 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4160 0 0 {name=MPG W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4190 0 0 {name=l_MPG_D lab=pg}
C {lab_pin.sym} -20 4160 2 0 {name=l_MPG_G lab=pg}
C {lab_pin.sym} 20 4130 0 0 {name=l_MPG_S lab=VDD}
C {lab_pin.sym} 20 4160 0 0 {name=l_MPG_B lab=VDD}
T {internal PMOS diode 10 uA: W=8 keeps Vsg ~1.1 V so pg stays above the NMOS cascode's 0.4 V at ss/1.62 V; L=1 for ro (copies only feed a diode and a replica)} 90 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4160 0 0 {name=MUG W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4190 0 0 {name=l_MUG_D lab=pg}
C {lab_pin.sym} 680 4160 2 0 {name=l_MUG_G lab=PDB}
C {lab_pin.sym} 720 4130 0 0 {name=l_MUG_S lab=VDD}
C {lab_pin.sym} 720 4160 0 0 {name=l_MUG_B lab=VDD}
T {PD: pg to VDD, so MPN and MPR are off} 790 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 4160 0 0 {name=MPN W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4190 0 0 {name=l_MPN_D lab=VBN}
C {lab_pin.sym} 1380 4160 2 0 {name=l_MPN_G lab=pg}
C {lab_pin.sym} 1420 4130 0 0 {name=l_MPN_S lab=VDD}
C {lab_pin.sym} 1420 4160 0 0 {name=l_MPN_B lab=VDD}
T {10 uA copy of pg into the VBN diode} 1490 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4420 0 0 {name=MN0 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4390 0 0 {name=l_MN0_D lab=VBN}
C {lab_pin.sym} -20 4420 2 0 {name=l_MN0_G lab=VBN}
C {lab_pin.sym} 20 4450 0 0 {name=l_MN0_S lab=VSS}
C {lab_pin.sym} 20 4420 0 0 {name=l_MN0_B lab=VSS}
T {VBN reference diode: nfet W=1 L=0.5 at 10 uA} 90 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4420 0 0 {name=MDN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4390 0 0 {name=l_MDN_D lab=VBN}
C {lab_pin.sym} 680 4420 2 0 {name=l_MDN_G lab=PD}
C {lab_pin.sym} 720 4450 0 0 {name=l_MDN_S lab=VSS}
C {lab_pin.sym} 720 4420 0 0 {name=l_MDN_B lab=VSS}
T {PD: VBN to 0} 790 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 4420 0 0 {name=CVN W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 4390 2 0 {name=l_CVN_c0 lab=VBN}
C {lab_pin.sym} 1400 4450 0 0 {name=l_CVN_c1 lab=VSS}
T {VBN decoupling ~0.5 pF to VSS (1/gm ~8 kohm: tau ~5 ns)} 1490 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4680 0 0 {name=MPR W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4710 0 0 {name=l_MPR_D lab=gr}
C {lab_pin.sym} -20 4680 2 0 {name=l_MPR_G lab=pg}
C {lab_pin.sym} 20 4650 0 0 {name=l_MPR_S lab=VDD}
C {lab_pin.sym} 20 4680 0 0 {name=l_MPR_B lab=VDD}
T {10 uA copy of pg into the replica} 90 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4680 0 0 {name=MNR W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4650 0 0 {name=l_MNR_D lab=gr}
C {lab_pin.sym} 680 4680 2 0 {name=l_MNR_G lab=gr}
C {lab_pin.sym} 720 4710 0 0 {name=l_MNR_S lab=nr}
C {lab_pin.sym} 720 4680 0 0 {name=l_MNR_B lab=VSS}
T {replica follower unit: same unit, current density and Vsb as MNO1/2, so VCMI = V(nr)} 790 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 4680 0 0 {name=R3 L=43 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1400 4650 2 0 {name=l_R3_P lab=nr}
C {lab_pin.sym} 1400 4710 0 0 {name=l_R3_M lab=VSS}
C {lab_pin.sym} 1380 4680 2 0 {name=l_R3_B lab=VSS}
T {40 kohm: 10 uA x 40 kohm = 0.40 V (VCMI)} 1490 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4940 0 0 {name=MDR W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4910 0 0 {name=l_MDR_D lab=gr}
C {lab_pin.sym} -20 4940 2 0 {name=l_MDR_G lab=PD}
C {lab_pin.sym} 20 4970 0 0 {name=l_MDR_S lab=VSS}
C {lab_pin.sym} 20 4940 0 0 {name=l_MDR_B lab=VSS}
T {PD: follower gate to 0 (MNO1/2 off, no VDD path)} 90 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4940 0 0 {name=MNO1 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4910 0 0 {name=l_MNO1_D lab=VDD}
C {lab_pin.sym} 680 4940 2 0 {name=l_MNO1_G lab=gr}
C {lab_pin.sym} 720 4970 0 0 {name=l_MNO1_S lab=VCMI}
C {lab_pin.sym} 720 4940 0 0 {name=l_MNO1_B lab=VSS}
T {VCMI follower unit 1/2 (10 uA): 1/gm of the pair ~2.5 kohm} 790 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4940 0 0 {name=MNO2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4910 0 0 {name=l_MNO2_D lab=VDD}
C {lab_pin.sym} 1380 4940 2 0 {name=l_MNO2_G lab=gr}
C {lab_pin.sym} 1420 4970 0 0 {name=l_MNO2_S lab=VCMI}
C {lab_pin.sym} 1420 4940 0 0 {name=l_MNO2_B lab=VSS}
T {VCMI follower unit 2/2} 1490 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5200 0 0 {name=M8A W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5170 0 0 {name=l_M8A_D lab=VCMI}
C {lab_pin.sym} -20 5200 2 0 {name=l_M8A_G lab=ng}
C {lab_pin.sym} 20 5230 0 0 {name=l_M8A_S lab=s8}
C {lab_pin.sym} 20 5200 0 0 {name=l_M8A_B lab=VSS}
T {follower sink unit 1/2 (10 uA), no cascode: 0.4 V leaves no room; 10 % error moves VCMI ~2 mV} 90 5240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 5200 0 0 {name=M8B W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5170 0 0 {name=l_M8B_D lab=VCMI}
C {lab_pin.sym} 680 5200 2 0 {name=l_M8B_G lab=ng}
C {lab_pin.sym} 720 5230 0 0 {name=l_M8B_S lab=s8}
C {lab_pin.sym} 720 5200 0 0 {name=l_M8B_B lab=VSS}
T {follower sink unit 2/2} 790 5240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 5200 0 0 {name=MS8A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 5170 0 0 {name=l_MS8A_D lab=s8}
C {lab_pin.sym} 1380 5200 2 0 {name=l_MS8A_G lab=PDB}
C {lab_pin.sym} 1420 5230 0 0 {name=l_MS8A_S lab=VSS}
C {lab_pin.sym} 1420 5200 0 0 {name=l_MS8A_B lab=VSS}
T {sink source switch 1/2} 1490 5240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5460 0 0 {name=MS8B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5430 0 0 {name=l_MS8B_D lab=s8}
C {lab_pin.sym} -20 5460 2 0 {name=l_MS8B_G lab=PDB}
C {lab_pin.sym} 20 5490 0 0 {name=l_MS8B_S lab=VSS}
C {lab_pin.sym} 20 5460 0 0 {name=l_MS8B_B lab=VSS}
T {sink source switch 2/2} 90 5500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 5460 0 0 {name=MDC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5430 0 0 {name=l_MDC_D lab=VCMI}
C {lab_pin.sym} 680 5460 2 0 {name=l_MDC_G lab=PD}
C {lab_pin.sym} 720 5490 0 0 {name=l_MDC_S lab=VSS}
C {lab_pin.sym} 720 5460 0 0 {name=l_MDC_B lab=VSS}
T {PD: VCMI to 0 (discharges the 7 pF in ~100 ns)} 790 5500 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 5460 0 0 {name=CM1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 5430 2 0 {name=l_CM1_c0 lab=VCMI}
C {lab_pin.sym} 1400 5490 0 0 {name=l_CM1_c1 lab=VSS}
T {VCMI decoupling 1/4 (~1.8 pF): 7 pF total takes a 3 pF x 20 mV reset kick as < 10 mV} 1490 5500 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5720 0 0 {name=CM2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 5690 2 0 {name=l_CM2_c0 lab=VCMI}
C {lab_pin.sym} 0 5750 0 0 {name=l_CM2_c1 lab=VSS}
T {VCMI decoupling 2/4} 90 5760 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 5720 0 0 {name=CM3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 5690 2 0 {name=l_CM3_c0 lab=VCMI}
C {lab_pin.sym} 700 5750 0 0 {name=l_CM3_c1 lab=VSS}
T {VCMI decoupling 3/4} 790 5760 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 5720 0 0 {name=CM4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 5690 2 0 {name=l_CM4_c0 lab=VCMI}
C {lab_pin.sym} 1400 5750 0 0 {name=l_CM4_c1 lab=VSS}
T {VCMI decoupling 4/4} 1490 5760 0 0 0.18 0.18 {}
