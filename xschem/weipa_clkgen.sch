v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_clkgen: written by tools/mksch.py from xschem/src/weipa_clkgen.cell; edit that table, not this sheet.
Non-overlapping two-phase clock generator. Phase requests g1 = NAND(CLK, run) and g2 = NOR(CLK, !run) feed two
NOR3 gates a1/a2 that each wait until the other phase's loaded outputs (P and PB) have turned off (non-overlap).
P1E/P2E follow a1/a2 directly; P1/P2 and P1B/P2B come from NOR(a, a delayed), so they fall later (early edge).
L1 = NOR(a1, !run) rises on the fall of a1 just after P1E falls; L2 likewise. LCLK = CLK AND run.
run (R1) is set at the first CLK rise that follows a CLK-low half seen with PD=0, so PD's release never cuts a phase;
PD=1 clears both latches asynchronously: all phases low, PB high, L1=L2=LCLK=0, and every CLK gate's other input
blocks it (the CLK device sits at the rail side of each stack), so no inside node moves while CLK toggles.} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PD}
C {opin.sym} -400 160 0 0 {name=p5 lab=P1}
C {opin.sym} -400 200 0 0 {name=p6 lab=P1B}
C {opin.sym} -400 240 0 0 {name=p7 lab=P2}
C {opin.sym} -400 280 0 0 {name=p8 lab=P2B}
C {opin.sym} -400 320 0 0 {name=p9 lab=P1E}
C {opin.sym} -400 360 0 0 {name=p10 lab=P2E}
C {opin.sym} -400 400 0 0 {name=p11 lab=L1}
C {opin.sym} -400 440 0 0 {name=p12 lab=L2}
C {opin.sym} -400 480 0 0 {name=p13 lab=LCLK}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIPDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MIPDN_D lab=pdb}
C {lab_pin.sym} -20 0 2 0 {name=l_MIPDN_G lab=PD}
C {lab_pin.sym} 20 30 0 0 {name=l_MIPDN_S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_MIPDN_B lab=VSS}
T {PD inverter: static in use, minimum size} 90 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MIPDP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l_MIPDP_D lab=pdb}
C {lab_pin.sym} 680 0 2 0 {name=l_MIPDP_G lab=PD}
C {lab_pin.sym} 720 -30 0 0 {name=l_MIPDP_S lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l_MIPDP_B lab=VDD}
T {pull-up of IPD, 2.4x the NMOS for near-equal edges} 790 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MNXP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l_MNXP1_D lab=NX_m1}
C {lab_pin.sym} 1380 0 2 0 {name=l_MNXP1_G lab=CLK}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MNXP1_S lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l_MNXP1_B lab=VDD}
T {x = NOR(CLK, PD): CLK low while PD=0 arms the release; CLK PMOS at the VDD side, so in PD the stack node stays at VDD while CLK toggles} 1490 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNXN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_MNXN1_D lab=x}
C {lab_pin.sym} -20 260 2 0 {name=l_MNXN1_G lab=CLK}
C {lab_pin.sym} 20 290 0 0 {name=l_MNXN1_S lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l_MNXN1_B lab=VSS}
T {NX pull-down, input CLK} 90 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 260 0 0 {name=MNXP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l_MNXP2_D lab=x}
C {lab_pin.sym} 680 260 2 0 {name=l_MNXP2_G lab=PD}
C {lab_pin.sym} 720 230 0 0 {name=l_MNXP2_S lab=NX_m1}
C {lab_pin.sym} 720 260 0 0 {name=l_MNXP2_B lab=VDD}
T {NX PMOS stack, input PD (next to the output: the last-arriving input)} 790 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MNXN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l_MNXN2_D lab=x}
C {lab_pin.sym} 1380 260 2 0 {name=l_MNXN2_G lab=PD}
C {lab_pin.sym} 1420 290 0 0 {name=l_MNXN2_S lab=VSS}
C {lab_pin.sym} 1420 260 0 0 {name=l_MNXN2_B lab=VSS}
T {NX pull-down, input PD} 1490 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MNRBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l_MNRBP1_D lab=NRB_m1}
C {lab_pin.sym} -20 520 2 0 {name=l_MNRBP1_G lab=rr}
C {lab_pin.sym} 20 490 0 0 {name=l_MNRBP1_S lab=VDD}
C {lab_pin.sym} 20 520 0 0 {name=l_MNRBP1_B lab=VDD}
T {arm latch: rb = NOR(rr, x), minimum size (no timing role)} 90 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=MNRBN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l_MNRBN1_D lab=rb}
C {lab_pin.sym} 680 520 2 0 {name=l_MNRBN1_G lab=rr}
C {lab_pin.sym} 720 550 0 0 {name=l_MNRBN1_S lab=VSS}
C {lab_pin.sym} 720 520 0 0 {name=l_MNRBN1_B lab=VSS}
T {NRB pull-down, input rr} 790 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 520 0 0 {name=MNRBP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 550 0 0 {name=l_MNRBP2_D lab=rb}
C {lab_pin.sym} 1380 520 2 0 {name=l_MNRBP2_G lab=x}
C {lab_pin.sym} 1420 490 0 0 {name=l_MNRBP2_S lab=NRB_m1}
C {lab_pin.sym} 1420 520 0 0 {name=l_MNRBP2_B lab=VDD}
T {NRB PMOS stack, input x (next to the output: the last-arriving input)} 1490 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNRBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l_MNRBN2_D lab=rb}
C {lab_pin.sym} -20 780 2 0 {name=l_MNRBN2_G lab=x}
C {lab_pin.sym} 20 810 0 0 {name=l_MNRBN2_S lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l_MNRBN2_B lab=VSS}
T {NRB pull-down, input x} 90 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 780 0 0 {name=MNRRP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 810 0 0 {name=l_MNRRP1_D lab=NRR_m1}
C {lab_pin.sym} 680 780 2 0 {name=l_MNRRP1_G lab=rb}
C {lab_pin.sym} 720 750 0 0 {name=l_MNRRP1_S lab=VDD}
C {lab_pin.sym} 720 780 0 0 {name=l_MNRRP1_B lab=VDD}
T {arm latch: rr = NOR(rb, PD), PD clears it} 790 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=MNRRN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l_MNRRN1_D lab=rr}
C {lab_pin.sym} 1380 780 2 0 {name=l_MNRRN1_G lab=rb}
C {lab_pin.sym} 1420 810 0 0 {name=l_MNRRN1_S lab=VSS}
C {lab_pin.sym} 1420 780 0 0 {name=l_MNRRN1_B lab=VSS}
T {NRR pull-down, input rb} 1490 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MNRRP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l_MNRRP2_D lab=rr}
C {lab_pin.sym} -20 1040 2 0 {name=l_MNRRP2_G lab=PD}
C {lab_pin.sym} 20 1010 0 0 {name=l_MNRRP2_S lab=NRR_m1}
C {lab_pin.sym} 20 1040 0 0 {name=l_MNRRP2_B lab=VDD}
T {NRR PMOS stack, input PD (next to the output: the last-arriving input)} 90 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1040 0 0 {name=MNRRN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 0 {name=l_MNRRN2_D lab=rr}
C {lab_pin.sym} 680 1040 2 0 {name=l_MNRRN2_G lab=PD}
C {lab_pin.sym} 720 1070 0 0 {name=l_MNRRN2_S lab=VSS}
C {lab_pin.sym} 720 1040 0 0 {name=l_MNRRN2_B lab=VSS}
T {NRR pull-down, input PD} 790 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=MNDN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 0 {name=l_MNDN1_D lab=y}
C {lab_pin.sym} 1380 1040 2 0 {name=l_MNDN1_G lab=rr}
C {lab_pin.sym} 1420 1070 0 0 {name=l_MNDN1_S lab=ND_m}
C {lab_pin.sym} 1420 1040 0 0 {name=l_MNDN1_B lab=VSS}
T {y = NAND(rr, CLK): first CLK high after arming; rr NMOS next to the output so the CLK device only moves a grounded node in PD} 1490 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNDN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l_MNDN2_D lab=ND_m}
C {lab_pin.sym} -20 1300 2 0 {name=l_MNDN2_G lab=CLK}
C {lab_pin.sym} 20 1330 0 0 {name=l_MNDN2_S lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l_MNDN2_B lab=VSS}
T {ND stack, input CLK at the rail side} 90 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1300 0 0 {name=MNDP1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1330 0 0 {name=l_MNDP1_D lab=y}
C {lab_pin.sym} 680 1300 2 0 {name=l_MNDP1_G lab=rr}
C {lab_pin.sym} 720 1270 0 0 {name=l_MNDP1_S lab=VDD}
C {lab_pin.sym} 720 1300 0 0 {name=l_MNDP1_B lab=VDD}
T {ND pull-up, input rr} 790 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MNDP2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 0 {name=l_MNDP2_D lab=y}
C {lab_pin.sym} 1380 1300 2 0 {name=l_MNDP2_G lab=CLK}
C {lab_pin.sym} 1420 1270 0 0 {name=l_MNDP2_S lab=VDD}
C {lab_pin.sym} 1420 1300 0 0 {name=l_MNDP2_B lab=VDD}
T {ND pull-up, input CLK} 1490 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNR1N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l_MNR1N1_D lab=r1}
C {lab_pin.sym} -20 1560 2 0 {name=l_MNR1N1_G lab=y}
C {lab_pin.sym} 20 1590 0 0 {name=l_MNR1N1_S lab=NR1_m}
C {lab_pin.sym} 20 1560 0 0 {name=l_MNR1N1_B lab=VSS}
T {run latch: r1 = NAND(y, r1b)} 90 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1560 0 0 {name=MNR1N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1530 0 0 {name=l_MNR1N2_D lab=NR1_m}
C {lab_pin.sym} 680 1560 2 0 {name=l_MNR1N2_G lab=r1b}
C {lab_pin.sym} 720 1590 0 0 {name=l_MNR1N2_S lab=VSS}
C {lab_pin.sym} 720 1560 0 0 {name=l_MNR1N2_B lab=VSS}
T {NR1 stack, input r1b at the rail side} 790 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1560 0 0 {name=MNR1P1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1590 0 0 {name=l_MNR1P1_D lab=r1}
C {lab_pin.sym} 1380 1560 2 0 {name=l_MNR1P1_G lab=y}
C {lab_pin.sym} 1420 1530 0 0 {name=l_MNR1P1_S lab=VDD}
C {lab_pin.sym} 1420 1560 0 0 {name=l_MNR1P1_B lab=VDD}
T {NR1 pull-up, input y} 1490 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MNR1P2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l_MNR1P2_D lab=r1}
C {lab_pin.sym} -20 1820 2 0 {name=l_MNR1P2_G lab=r1b}
C {lab_pin.sym} 20 1790 0 0 {name=l_MNR1P2_S lab=VDD}
C {lab_pin.sym} 20 1820 0 0 {name=l_MNR1P2_B lab=VDD}
T {NR1 pull-up, input r1b} 90 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1820 0 0 {name=MNR1BN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1790 0 0 {name=l_MNR1BN1_D lab=r1b}
C {lab_pin.sym} 680 1820 2 0 {name=l_MNR1BN1_G lab=r1}
C {lab_pin.sym} 720 1850 0 0 {name=l_MNR1BN1_S lab=NR1B_m}
C {lab_pin.sym} 720 1820 0 0 {name=l_MNR1BN1_B lab=VSS}
T {run latch: r1b = NAND(r1, pdb), PD clears run} 790 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1820 0 0 {name=MNR1BN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 0 {name=l_MNR1BN2_D lab=NR1B_m}
C {lab_pin.sym} 1380 1820 2 0 {name=l_MNR1BN2_G lab=pdb}
C {lab_pin.sym} 1420 1850 0 0 {name=l_MNR1BN2_S lab=VSS}
C {lab_pin.sym} 1420 1820 0 0 {name=l_MNR1BN2_B lab=VSS}
T {NR1B stack, input pdb at the rail side} 1490 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MNR1BP1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l_MNR1BP1_D lab=r1b}
C {lab_pin.sym} -20 2080 2 0 {name=l_MNR1BP1_G lab=r1}
C {lab_pin.sym} 20 2050 0 0 {name=l_MNR1BP1_S lab=VDD}
C {lab_pin.sym} 20 2080 0 0 {name=l_MNR1BP1_B lab=VDD}
T {NR1B pull-up, input r1} 90 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2080 0 0 {name=MNR1BP2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2110 0 0 {name=l_MNR1BP2_D lab=r1b}
C {lab_pin.sym} 680 2080 2 0 {name=l_MNR1BP2_G lab=pdb}
C {lab_pin.sym} 720 2050 0 0 {name=l_MNR1BP2_S lab=VDD}
C {lab_pin.sym} 720 2080 0 0 {name=l_MNR1BP2_B lab=VDD}
T {NR1B pull-up, input pdb} 790 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2080 0 0 {name=MNG1N1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2050 0 0 {name=l_MNG1N1_D lab=g1}
C {lab_pin.sym} 1380 2080 2 0 {name=l_MNG1N1_G lab=r1}
C {lab_pin.sym} 1420 2110 0 0 {name=l_MNG1N1_S lab=NG1_m}
C {lab_pin.sym} 1420 2080 0 0 {name=l_MNG1N1_B lab=VSS}
T {g1 = NAND(r1, CLK): phase-1 request (low), sized for ~60 ps into NOR3 and LCLK} 1490 2120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MNG1N2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l_MNG1N2_D lab=NG1_m}
C {lab_pin.sym} -20 2340 2 0 {name=l_MNG1N2_G lab=CLK}
C {lab_pin.sym} 20 2370 0 0 {name=l_MNG1N2_S lab=VSS}
C {lab_pin.sym} 20 2340 0 0 {name=l_MNG1N2_B lab=VSS}
T {NG1 stack, input CLK at the rail side} 90 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2340 0 0 {name=MNG1P1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l_MNG1P1_D lab=g1}
C {lab_pin.sym} 680 2340 2 0 {name=l_MNG1P1_G lab=r1}
C {lab_pin.sym} 720 2310 0 0 {name=l_MNG1P1_S lab=VDD}
C {lab_pin.sym} 720 2340 0 0 {name=l_MNG1P1_B lab=VDD}
T {NG1 pull-up, input r1} 790 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2340 0 0 {name=MNG1P2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l_MNG1P2_D lab=g1}
C {lab_pin.sym} 1380 2340 2 0 {name=l_MNG1P2_G lab=CLK}
C {lab_pin.sym} 1420 2310 0 0 {name=l_MNG1P2_S lab=VDD}
C {lab_pin.sym} 1420 2340 0 0 {name=l_MNG1P2_B lab=VDD}
T {NG1 pull-up, input CLK} 1490 2380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MNG2P1 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l_MNG2P1_D lab=NG2_m1}
C {lab_pin.sym} -20 2600 2 0 {name=l_MNG2P1_G lab=CLK}
C {lab_pin.sym} 20 2570 0 0 {name=l_MNG2P1_S lab=VDD}
C {lab_pin.sym} 20 2600 0 0 {name=l_MNG2P1_B lab=VDD}
T {g2 = NOR(CLK, r1b): phase-2 request; CLK PMOS at the VDD side, so in PD the stack node stays at VDD while CLK toggles} 90 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2600 0 0 {name=MNG2N1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2570 0 0 {name=l_MNG2N1_D lab=g2}
C {lab_pin.sym} 680 2600 2 0 {name=l_MNG2N1_G lab=CLK}
C {lab_pin.sym} 720 2630 0 0 {name=l_MNG2N1_S lab=VSS}
C {lab_pin.sym} 720 2600 0 0 {name=l_MNG2N1_B lab=VSS}
T {NG2 pull-down, input CLK} 790 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2600 0 0 {name=MNG2P2 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2630 0 0 {name=l_MNG2P2_D lab=g2}
C {lab_pin.sym} 1380 2600 2 0 {name=l_MNG2P2_G lab=r1b}
C {lab_pin.sym} 1420 2570 0 0 {name=l_MNG2P2_S lab=NG2_m1}
C {lab_pin.sym} 1420 2600 0 0 {name=l_MNG2P2_B lab=VDD}
T {NG2 PMOS stack, input r1b (next to the output: the last-arriving input)} 1490 2640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MNG2N2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l_MNG2N2_D lab=g2}
C {lab_pin.sym} -20 2860 2 0 {name=l_MNG2N2_G lab=r1b}
C {lab_pin.sym} 20 2890 0 0 {name=l_MNG2N2_S lab=VSS}
C {lab_pin.sym} 20 2860 0 0 {name=l_MNG2N2_B lab=VSS}
T {NG2 pull-down, input r1b} 90 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2860 0 0 {name=MIG2N W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2830 0 0 {name=l_MIG2N_D lab=g2b}
C {lab_pin.sym} 680 2860 2 0 {name=l_MIG2N_G lab=g2}
C {lab_pin.sym} 720 2890 0 0 {name=l_MIG2N_S lab=VSS}
C {lab_pin.sym} 720 2860 0 0 {name=l_MIG2N_B lab=VSS}
T {g2b = !g2, so both NOR3 gates see an active-low request} 790 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2860 0 0 {name=MIG2P W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2890 0 0 {name=l_MIG2P_D lab=g2b}
C {lab_pin.sym} 1380 2860 2 0 {name=l_MIG2P_G lab=g2}
C {lab_pin.sym} 1420 2830 0 0 {name=l_MIG2P_S lab=VDD}
C {lab_pin.sym} 1420 2860 0 0 {name=l_MIG2P_B lab=VDD}
T {pull-up of IG2, 2.3x the NMOS for near-equal edges} 1490 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3120 0 0 {name=MILCN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l_MILCN_D lab=LCLK}
C {lab_pin.sym} -20 3120 2 0 {name=l_MILCN_G lab=g1}
C {lab_pin.sym} 20 3150 0 0 {name=l_MILCN_S lab=VSS}
C {lab_pin.sym} 20 3120 0 0 {name=l_MILCN_B lab=VSS}
T {LCLK = CLK AND run: drives 20 fF with ~50 ps edges} 90 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3120 0 0 {name=MILCP W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3150 0 0 {name=l_MILCP_D lab=LCLK}
C {lab_pin.sym} 680 3120 2 0 {name=l_MILCP_G lab=g1}
C {lab_pin.sym} 720 3090 0 0 {name=l_MILCP_S lab=VDD}
C {lab_pin.sym} 720 3120 0 0 {name=l_MILCP_B lab=VDD}
T {pull-up of ILC, 2.5x the NMOS for near-equal edges} 790 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3120 0 0 {name=MIF1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3090 0 0 {name=l_MIF1N_D lab=p1bn}
C {lab_pin.sym} 1380 3120 2 0 {name=l_MIF1N_G lab=P1B}
C {lab_pin.sym} 1420 3150 0 0 {name=l_MIF1N_S lab=VSS}
C {lab_pin.sym} 1420 3120 0 0 {name=l_MIF1N_B lab=VSS}
T {p1bn = !P1B: a2 waits for P1B to be back high (PMOS switches off)} 1490 3160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3380 0 0 {name=MIF1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3410 0 0 {name=l_MIF1P_D lab=p1bn}
C {lab_pin.sym} -20 3380 2 0 {name=l_MIF1P_G lab=P1B}
C {lab_pin.sym} 20 3350 0 0 {name=l_MIF1P_S lab=VDD}
C {lab_pin.sym} 20 3380 0 0 {name=l_MIF1P_B lab=VDD}
T {pull-up of IF1, 2.4x the NMOS for near-equal edges} 90 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3380 0 0 {name=MIF2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3350 0 0 {name=l_MIF2N_D lab=p2bn}
C {lab_pin.sym} 680 3380 2 0 {name=l_MIF2N_G lab=P2B}
C {lab_pin.sym} 720 3410 0 0 {name=l_MIF2N_S lab=VSS}
C {lab_pin.sym} 720 3380 0 0 {name=l_MIF2N_B lab=VSS}
T {p2bn = !P2B: a1 waits for P2B to be back high} 790 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3380 0 0 {name=MIF2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3410 0 0 {name=l_MIF2P_D lab=p2bn}
C {lab_pin.sym} 1380 3380 2 0 {name=l_MIF2P_G lab=P2B}
C {lab_pin.sym} 1420 3350 0 0 {name=l_MIF2P_S lab=VDD}
C {lab_pin.sym} 1420 3380 0 0 {name=l_MIF2P_B lab=VDD}
T {pull-up of IF2, 2.4x the NMOS for near-equal edges} 1490 3420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3640 0 0 {name=MNA1P1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3670 0 0 {name=l_MNA1P1_D lab=NA1_m1}
C {lab_pin.sym} -20 3640 2 0 {name=l_MNA1P1_G lab=g1}
C {lab_pin.sym} 20 3610 0 0 {name=l_MNA1P1_S lab=VDD}
C {lab_pin.sym} 20 3640 0 0 {name=l_MNA1P1_B lab=VDD}
T {a1 = NOR3(g1, p2bn, P2): phase 1 may start only after P2 is low and P2B high at their loads; 3 um PMOS stack for ~0.15 ns} 90 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3640 0 0 {name=MNA1N1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3610 0 0 {name=l_MNA1N1_D lab=a1}
C {lab_pin.sym} 680 3640 2 0 {name=l_MNA1N1_G lab=g1}
C {lab_pin.sym} 720 3670 0 0 {name=l_MNA1N1_S lab=VSS}
C {lab_pin.sym} 720 3640 0 0 {name=l_MNA1N1_B lab=VSS}
T {NA1 pull-down, input g1} 790 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3640 0 0 {name=MNA1P2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3670 0 0 {name=l_MNA1P2_D lab=NA1_m2}
C {lab_pin.sym} 1380 3640 2 0 {name=l_MNA1P2_G lab=p2bn}
C {lab_pin.sym} 1420 3610 0 0 {name=l_MNA1P2_S lab=NA1_m1}
C {lab_pin.sym} 1420 3640 0 0 {name=l_MNA1P2_B lab=VDD}
T {NA1 PMOS stack, input p2bn} 1490 3680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3900 0 0 {name=MNA1N2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l_MNA1N2_D lab=a1}
C {lab_pin.sym} -20 3900 2 0 {name=l_MNA1N2_G lab=p2bn}
C {lab_pin.sym} 20 3930 0 0 {name=l_MNA1N2_S lab=VSS}
C {lab_pin.sym} 20 3900 0 0 {name=l_MNA1N2_B lab=VSS}
T {NA1 pull-down, input p2bn} 90 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3900 0 0 {name=MNA1P3 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3930 0 0 {name=l_MNA1P3_D lab=a1}
C {lab_pin.sym} 680 3900 2 0 {name=l_MNA1P3_G lab=P2}
C {lab_pin.sym} 720 3870 0 0 {name=l_MNA1P3_S lab=NA1_m2}
C {lab_pin.sym} 720 3900 0 0 {name=l_MNA1P3_B lab=VDD}
T {NA1 PMOS stack, input P2 (next to the output: the last-arriving input)} 790 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3900 0 0 {name=MNA1N3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3870 0 0 {name=l_MNA1N3_D lab=a1}
C {lab_pin.sym} 1380 3900 2 0 {name=l_MNA1N3_G lab=P2}
C {lab_pin.sym} 1420 3930 0 0 {name=l_MNA1N3_S lab=VSS}
C {lab_pin.sym} 1420 3900 0 0 {name=l_MNA1N3_B lab=VSS}
T {NA1 pull-down, input P2} 1490 3940 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4160 0 0 {name=MNA2P1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4190 0 0 {name=l_MNA2P1_D lab=NA2_m1}
C {lab_pin.sym} -20 4160 2 0 {name=l_MNA2P1_G lab=g2b}
C {lab_pin.sym} 20 4130 0 0 {name=l_MNA2P1_S lab=VDD}
C {lab_pin.sym} 20 4160 0 0 {name=l_MNA2P1_B lab=VDD}
T {a2 = NOR3(g2b, p1bn, P1): mirror of NA1} 90 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4160 0 0 {name=MNA2N1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4130 0 0 {name=l_MNA2N1_D lab=a2}
C {lab_pin.sym} 680 4160 2 0 {name=l_MNA2N1_G lab=g2b}
C {lab_pin.sym} 720 4190 0 0 {name=l_MNA2N1_S lab=VSS}
C {lab_pin.sym} 720 4160 0 0 {name=l_MNA2N1_B lab=VSS}
T {NA2 pull-down, input g2b} 790 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 4160 0 0 {name=MNA2P2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4190 0 0 {name=l_MNA2P2_D lab=NA2_m2}
C {lab_pin.sym} 1380 4160 2 0 {name=l_MNA2P2_G lab=p1bn}
C {lab_pin.sym} 1420 4130 0 0 {name=l_MNA2P2_S lab=NA2_m1}
C {lab_pin.sym} 1420 4160 0 0 {name=l_MNA2P2_B lab=VDD}
T {NA2 PMOS stack, input p1bn} 1490 4200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4420 0 0 {name=MNA2N2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4390 0 0 {name=l_MNA2N2_D lab=a2}
C {lab_pin.sym} -20 4420 2 0 {name=l_MNA2N2_G lab=p1bn}
C {lab_pin.sym} 20 4450 0 0 {name=l_MNA2N2_S lab=VSS}
C {lab_pin.sym} 20 4420 0 0 {name=l_MNA2N2_B lab=VSS}
T {NA2 pull-down, input p1bn} 90 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4420 0 0 {name=MNA2P3 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4450 0 0 {name=l_MNA2P3_D lab=a2}
C {lab_pin.sym} 680 4420 2 0 {name=l_MNA2P3_G lab=P1}
C {lab_pin.sym} 720 4390 0 0 {name=l_MNA2P3_S lab=NA2_m2}
C {lab_pin.sym} 720 4420 0 0 {name=l_MNA2P3_B lab=VDD}
T {NA2 PMOS stack, input P1 (next to the output: the last-arriving input)} 790 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4420 0 0 {name=MNA2N3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4390 0 0 {name=l_MNA2N3_D lab=a2}
C {lab_pin.sym} 1380 4420 2 0 {name=l_MNA2N3_G lab=P1}
C {lab_pin.sym} 1420 4450 0 0 {name=l_MNA2N3_S lab=VSS}
C {lab_pin.sym} 1420 4420 0 0 {name=l_MNA2N3_B lab=VSS}
T {NA2 pull-down, input P1} 1490 4460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4680 0 0 {name=MIDA1N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4650 0 0 {name=l_MIDA1N_D lab=d1a}
C {lab_pin.sym} -20 4680 2 0 {name=l_MIDA1N_G lab=a1}
C {lab_pin.sym} 20 4710 0 0 {name=l_MIDA1N_S lab=VSS}
C {lab_pin.sym} 20 4680 0 0 {name=l_MIDA1N_B lab=VSS}
T {delay chain of a1 (1/2): long L sets the early-edge lead of P1E over P1} 90 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 4680 0 0 {name=MIDA1P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 4710 0 0 {name=l_MIDA1P_D lab=d1a}
C {lab_pin.sym} 680 4680 2 0 {name=l_MIDA1P_G lab=a1}
C {lab_pin.sym} 720 4650 0 0 {name=l_MIDA1P_S lab=VDD}
C {lab_pin.sym} 720 4680 0 0 {name=l_MIDA1P_B lab=VDD}
T {pull-up of IDA1, 2.4x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 790 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4680 0 0 {name=MIDB1N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4650 0 0 {name=l_MIDB1N_D lab=a1d}
C {lab_pin.sym} 1380 4680 2 0 {name=l_MIDB1N_G lab=d1a}
C {lab_pin.sym} 1420 4710 0 0 {name=l_MIDB1N_S lab=VSS}
C {lab_pin.sym} 1420 4680 0 0 {name=l_MIDB1N_B lab=VSS}
T {delay chain of a1 (2/2)} 1490 4720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 4940 0 0 {name=MIDB1P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 4970 0 0 {name=l_MIDB1P_D lab=a1d}
C {lab_pin.sym} -20 4940 2 0 {name=l_MIDB1P_G lab=d1a}
C {lab_pin.sym} 20 4910 0 0 {name=l_MIDB1P_S lab=VDD}
C {lab_pin.sym} 20 4940 0 0 {name=l_MIDB1P_B lab=VDD}
T {pull-up of IDB1, 2.4x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 90 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4940 0 0 {name=MNY1P1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4970 0 0 {name=l_MNY1P1_D lab=NY1_m1}
C {lab_pin.sym} 680 4940 2 0 {name=l_MNY1P1_G lab=a1d}
C {lab_pin.sym} 720 4910 0 0 {name=l_MNY1P1_S lab=VDD}
C {lab_pin.sym} 720 4940 0 0 {name=l_MNY1P1_B lab=VDD}
T {y1 = NOR(a1, a1d): low while phase 1 is on; falls with a1 but rises only after the delayed copy falls} 790 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4940 0 0 {name=MNY1N1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 4910 0 0 {name=l_MNY1N1_D lab=y1}
C {lab_pin.sym} 1380 4940 2 0 {name=l_MNY1N1_G lab=a1d}
C {lab_pin.sym} 1420 4970 0 0 {name=l_MNY1N1_S lab=VSS}
C {lab_pin.sym} 1420 4940 0 0 {name=l_MNY1N1_B lab=VSS}
T {NY1 pull-down, input a1d} 1490 4980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5200 0 0 {name=MNY1P2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5230 0 0 {name=l_MNY1P2_D lab=y1}
C {lab_pin.sym} -20 5200 2 0 {name=l_MNY1P2_G lab=a1}
C {lab_pin.sym} 20 5170 0 0 {name=l_MNY1P2_S lab=NY1_m1}
C {lab_pin.sym} 20 5200 0 0 {name=l_MNY1P2_B lab=VDD}
T {NY1 PMOS stack, input a1 (next to the output: the last-arriving input)} 90 5240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 5200 0 0 {name=MNY1N2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5170 0 0 {name=l_MNY1N2_D lab=y1}
C {lab_pin.sym} 680 5200 2 0 {name=l_MNY1N2_G lab=a1}
C {lab_pin.sym} 720 5230 0 0 {name=l_MNY1N2_S lab=VSS}
C {lab_pin.sym} 720 5200 0 0 {name=l_MNY1N2_B lab=VSS}
T {NY1 pull-down, input a1} 790 5240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 5200 0 0 {name=MIP1AN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 5170 0 0 {name=l_MIP1AN_D lab=p1a}
C {lab_pin.sym} 1380 5200 2 0 {name=l_MIP1AN_G lab=y1}
C {lab_pin.sym} 1420 5230 0 0 {name=l_MIP1AN_S lab=VSS}
C {lab_pin.sym} 1420 5200 0 0 {name=l_MIP1AN_B lab=VSS}
T {P1 chain 1/3: fan-out ~4 from y1} 1490 5240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 5460 0 0 {name=MIP1AP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 5490 0 0 {name=l_MIP1AP_D lab=p1a}
C {lab_pin.sym} -20 5460 2 0 {name=l_MIP1AP_G lab=y1}
C {lab_pin.sym} 20 5430 0 0 {name=l_MIP1AP_S lab=VDD}
C {lab_pin.sym} 20 5460 0 0 {name=l_MIP1AP_B lab=VDD}
T {pull-up of IP1A, 2.7x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 90 5500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 5460 0 0 {name=MIP1BN W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5430 0 0 {name=l_MIP1BN_D lab=p1b}
C {lab_pin.sym} 680 5460 2 0 {name=l_MIP1BN_G lab=p1a}
C {lab_pin.sym} 720 5490 0 0 {name=l_MIP1BN_S lab=VSS}
C {lab_pin.sym} 720 5460 0 0 {name=l_MIP1BN_B lab=VSS}
T {P1 chain 2/3: fan-out ~4} 790 5500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 5460 0 0 {name=MIP1BP W=19 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 5490 0 0 {name=l_MIP1BP_D lab=p1b}
C {lab_pin.sym} 1380 5460 2 0 {name=l_MIP1BP_G lab=p1a}
C {lab_pin.sym} 1420 5430 0 0 {name=l_MIP1BP_S lab=VDD}
C {lab_pin.sym} 1420 5460 0 0 {name=l_MIP1BP_B lab=VDD}
T {pull-up of IP1B, 3.2x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 1490 5500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5720 0 0 {name=MIP1CN W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5690 0 0 {name=l_MIP1CN_D lab=P1}
C {lab_pin.sym} -20 5720 2 0 {name=l_MIP1CN_G lab=p1b}
C {lab_pin.sym} 20 5750 0 0 {name=l_MIP1CN_S lab=VSS}
C {lab_pin.sym} 20 5720 0 0 {name=l_MIP1CN_B lab=VSS}
T {P1 driver: 1.5 pF load; 24/80 um for <= 0.5 ns edges at the load} 90 5760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 5720 0 0 {name=MIP1CP W=80 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 5750 0 0 {name=l_MIP1CP_D lab=P1}
C {lab_pin.sym} 680 5720 2 0 {name=l_MIP1CP_G lab=p1b}
C {lab_pin.sym} 720 5690 0 0 {name=l_MIP1CP_S lab=VDD}
C {lab_pin.sym} 720 5720 0 0 {name=l_MIP1CP_B lab=VDD}
T {pull-up of IP1C, 3.3x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 790 5760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 5720 0 0 {name=MIQ1AN W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 5690 0 0 {name=l_MIQ1AN_D lab=q1a}
C {lab_pin.sym} 1380 5720 2 0 {name=l_MIQ1AN_G lab=y1}
C {lab_pin.sym} 1420 5750 0 0 {name=l_MIQ1AN_S lab=VSS}
C {lab_pin.sym} 1420 5720 0 0 {name=l_MIQ1AN_B lab=VSS}
T {P1B chain 1/2: one stage fewer than P1, larger so P1B tracks P1} 1490 5760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 5980 0 0 {name=MIQ1AP W=16 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 6010 0 0 {name=l_MIQ1AP_D lab=q1a}
C {lab_pin.sym} -20 5980 2 0 {name=l_MIQ1AP_G lab=y1}
C {lab_pin.sym} 20 5950 0 0 {name=l_MIQ1AP_S lab=VDD}
C {lab_pin.sym} 20 5980 0 0 {name=l_MIQ1AP_B lab=VDD}
T {pull-up of IQ1A, 3.2x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 90 6020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 5980 0 0 {name=MIQ1BN W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 5950 0 0 {name=l_MIQ1BN_D lab=P1B}
C {lab_pin.sym} 680 5980 2 0 {name=l_MIQ1BN_G lab=q1a}
C {lab_pin.sym} 720 6010 0 0 {name=l_MIQ1BN_S lab=VSS}
C {lab_pin.sym} 720 5980 0 0 {name=l_MIQ1BN_B lab=VSS}
T {P1B driver: 1.5 pF load, same as P1} 790 6020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 5980 0 0 {name=MIQ1BP W=80 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 6010 0 0 {name=l_MIQ1BP_D lab=P1B}
C {lab_pin.sym} 1380 5980 2 0 {name=l_MIQ1BP_G lab=q1a}
C {lab_pin.sym} 1420 5950 0 0 {name=l_MIQ1BP_S lab=VDD}
C {lab_pin.sym} 1420 5980 0 0 {name=l_MIQ1BP_B lab=VDD}
T {pull-up of IQ1B, 3.3x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 1490 6020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6240 0 0 {name=MIE1AN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6210 0 0 {name=l_MIE1AN_D lab=e1a}
C {lab_pin.sym} -20 6240 2 0 {name=l_MIE1AN_G lab=a1}
C {lab_pin.sym} 20 6270 0 0 {name=l_MIE1AN_S lab=VSS}
C {lab_pin.sym} 20 6240 0 0 {name=l_MIE1AN_B lab=VSS}
T {P1E chain 1/2 from a1} 90 6280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 6240 0 0 {name=MIE1AP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 6270 0 0 {name=l_MIE1AP_D lab=e1a}
C {lab_pin.sym} 680 6240 2 0 {name=l_MIE1AP_G lab=a1}
C {lab_pin.sym} 720 6210 0 0 {name=l_MIE1AP_S lab=VDD}
C {lab_pin.sym} 720 6240 0 0 {name=l_MIE1AP_B lab=VDD}
T {pull-up of IE1A, 2.7x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 790 6280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 6240 0 0 {name=MIE1BN W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 6210 0 0 {name=l_MIE1BN_D lab=P1E}
C {lab_pin.sym} 1380 6240 2 0 {name=l_MIE1BN_G lab=e1a}
C {lab_pin.sym} 1420 6270 0 0 {name=l_MIE1BN_S lab=VSS}
C {lab_pin.sym} 1420 6240 0 0 {name=l_MIE1BN_B lab=VSS}
T {P1E driver: 0.4 pF load, ~0.3 ns edges} 1490 6280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 6500 0 0 {name=MIE1BP W=22 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 6530 0 0 {name=l_MIE1BP_D lab=P1E}
C {lab_pin.sym} -20 6500 2 0 {name=l_MIE1BP_G lab=e1a}
C {lab_pin.sym} 20 6470 0 0 {name=l_MIE1BP_S lab=VDD}
C {lab_pin.sym} 20 6500 0 0 {name=l_MIE1BP_B lab=VDD}
T {pull-up of IE1B, 3.1x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 90 6540 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 6500 0 0 {name=MNL1P1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 6530 0 0 {name=l_MNL1P1_D lab=NL1_m1}
C {lab_pin.sym} 680 6500 2 0 {name=l_MNL1P1_G lab=r1b}
C {lab_pin.sym} 720 6470 0 0 {name=l_MNL1P1_S lab=VDD}
C {lab_pin.sym} 720 6500 0 0 {name=l_MNL1P1_B lab=VDD}
T {L1 = NOR(r1b, a1): high in the other half, held low until run} 790 6540 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 6500 0 0 {name=MNL1N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 6470 0 0 {name=l_MNL1N1_D lab=l1a}
C {lab_pin.sym} 1380 6500 2 0 {name=l_MNL1N1_G lab=r1b}
C {lab_pin.sym} 1420 6530 0 0 {name=l_MNL1N1_S lab=VSS}
C {lab_pin.sym} 1420 6500 0 0 {name=l_MNL1N1_B lab=VSS}
T {NL1 pull-down, input r1b} 1490 6540 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6760 0 0 {name=MNL1P2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6790 0 0 {name=l_MNL1P2_D lab=l1a}
C {lab_pin.sym} -20 6760 2 0 {name=l_MNL1P2_G lab=a1}
C {lab_pin.sym} 20 6730 0 0 {name=l_MNL1P2_S lab=NL1_m1}
C {lab_pin.sym} 20 6760 0 0 {name=l_MNL1P2_B lab=VDD}
T {NL1 PMOS stack, input a1 (next to the output: the last-arriving input)} 90 6800 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 6760 0 0 {name=MNL1N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 6730 0 0 {name=l_MNL1N2_D lab=l1a}
C {lab_pin.sym} 680 6760 2 0 {name=l_MNL1N2_G lab=a1}
C {lab_pin.sym} 720 6790 0 0 {name=l_MNL1N2_S lab=VSS}
C {lab_pin.sym} 720 6760 0 0 {name=l_MNL1N2_B lab=VSS}
T {NL1 pull-down, input a1} 790 6800 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 6760 0 0 {name=MIL1AN W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 6730 0 0 {name=l_MIL1AN_D lab=l1b}
C {lab_pin.sym} 1380 6760 2 0 {name=l_MIL1AN_G lab=l1a}
C {lab_pin.sym} 1420 6790 0 0 {name=l_MIL1AN_S lab=VSS}
C {lab_pin.sym} 1420 6760 0 0 {name=l_MIL1AN_B lab=VSS}
T {L1 buffer 1/2} 1490 6800 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 7020 0 0 {name=MIL1AP W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 7050 0 0 {name=l_MIL1AP_D lab=l1b}
C {lab_pin.sym} -20 7020 2 0 {name=l_MIL1AP_G lab=l1a}
C {lab_pin.sym} 20 6990 0 0 {name=l_MIL1AP_S lab=VDD}
C {lab_pin.sym} 20 7020 0 0 {name=l_MIL1AP_B lab=VDD}
T {pull-up of IL1A, 2.3x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 90 7060 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 7020 0 0 {name=MIL1BN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 6990 0 0 {name=l_MIL1BN_D lab=L1}
C {lab_pin.sym} 680 7020 2 0 {name=l_MIL1BN_G lab=l1b}
C {lab_pin.sym} 720 7050 0 0 {name=l_MIL1BN_S lab=VSS}
C {lab_pin.sym} 720 7020 0 0 {name=l_MIL1BN_B lab=VSS}
T {L1 driver: 0.15 pF (nine comparator clocks), ~0.3 ns edges} 790 7060 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 7020 0 0 {name=MIL1BP W=5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 7050 0 0 {name=l_MIL1BP_D lab=L1}
C {lab_pin.sym} 1380 7020 2 0 {name=l_MIL1BP_G lab=l1b}
C {lab_pin.sym} 1420 6990 0 0 {name=l_MIL1BP_S lab=VDD}
C {lab_pin.sym} 1420 7020 0 0 {name=l_MIL1BP_B lab=VDD}
T {pull-up of IL1B, 2.5x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 1490 7060 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 7280 0 0 {name=MIDA2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 7250 0 0 {name=l_MIDA2N_D lab=d2a}
C {lab_pin.sym} -20 7280 2 0 {name=l_MIDA2N_G lab=a2}
C {lab_pin.sym} 20 7310 0 0 {name=l_MIDA2N_S lab=VSS}
C {lab_pin.sym} 20 7280 0 0 {name=l_MIDA2N_B lab=VSS}
T {delay chain of a2 (1/2): long L sets the early-edge lead of P2E over P2} 90 7320 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 7280 0 0 {name=MIDA2P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 7310 0 0 {name=l_MIDA2P_D lab=d2a}
C {lab_pin.sym} 680 7280 2 0 {name=l_MIDA2P_G lab=a2}
C {lab_pin.sym} 720 7250 0 0 {name=l_MIDA2P_S lab=VDD}
C {lab_pin.sym} 720 7280 0 0 {name=l_MIDA2P_B lab=VDD}
T {pull-up of IDA2, 2.4x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 790 7320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 7280 0 0 {name=MIDB2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 7250 0 0 {name=l_MIDB2N_D lab=a2d}
C {lab_pin.sym} 1380 7280 2 0 {name=l_MIDB2N_G lab=d2a}
C {lab_pin.sym} 1420 7310 0 0 {name=l_MIDB2N_S lab=VSS}
C {lab_pin.sym} 1420 7280 0 0 {name=l_MIDB2N_B lab=VSS}
T {delay chain of a2 (2/2)} 1490 7320 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 7540 0 0 {name=MIDB2P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 7570 0 0 {name=l_MIDB2P_D lab=a2d}
C {lab_pin.sym} -20 7540 2 0 {name=l_MIDB2P_G lab=d2a}
C {lab_pin.sym} 20 7510 0 0 {name=l_MIDB2P_S lab=VDD}
C {lab_pin.sym} 20 7540 0 0 {name=l_MIDB2P_B lab=VDD}
T {pull-up of IDB2, 2.4x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 90 7580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 7540 0 0 {name=MNY2P1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 7570 0 0 {name=l_MNY2P1_D lab=NY2_m1}
C {lab_pin.sym} 680 7540 2 0 {name=l_MNY2P1_G lab=a2d}
C {lab_pin.sym} 720 7510 0 0 {name=l_MNY2P1_S lab=VDD}
C {lab_pin.sym} 720 7540 0 0 {name=l_MNY2P1_B lab=VDD}
T {y2 = NOR(a2, a2d): low while phase 2 is on; falls with a2 but rises only after the delayed copy falls} 790 7580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 7540 0 0 {name=MNY2N1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 7510 0 0 {name=l_MNY2N1_D lab=y2}
C {lab_pin.sym} 1380 7540 2 0 {name=l_MNY2N1_G lab=a2d}
C {lab_pin.sym} 1420 7570 0 0 {name=l_MNY2N1_S lab=VSS}
C {lab_pin.sym} 1420 7540 0 0 {name=l_MNY2N1_B lab=VSS}
T {NY2 pull-down, input a2d} 1490 7580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7800 0 0 {name=MNY2P2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 7830 0 0 {name=l_MNY2P2_D lab=y2}
C {lab_pin.sym} -20 7800 2 0 {name=l_MNY2P2_G lab=a2}
C {lab_pin.sym} 20 7770 0 0 {name=l_MNY2P2_S lab=NY2_m1}
C {lab_pin.sym} 20 7800 0 0 {name=l_MNY2P2_B lab=VDD}
T {NY2 PMOS stack, input a2 (next to the output: the last-arriving input)} 90 7840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 7800 0 0 {name=MNY2N2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 7770 0 0 {name=l_MNY2N2_D lab=y2}
C {lab_pin.sym} 680 7800 2 0 {name=l_MNY2N2_G lab=a2}
C {lab_pin.sym} 720 7830 0 0 {name=l_MNY2N2_S lab=VSS}
C {lab_pin.sym} 720 7800 0 0 {name=l_MNY2N2_B lab=VSS}
T {NY2 pull-down, input a2} 790 7840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 7800 0 0 {name=MIP2AN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 7770 0 0 {name=l_MIP2AN_D lab=p2a}
C {lab_pin.sym} 1380 7800 2 0 {name=l_MIP2AN_G lab=y2}
C {lab_pin.sym} 1420 7830 0 0 {name=l_MIP2AN_S lab=VSS}
C {lab_pin.sym} 1420 7800 0 0 {name=l_MIP2AN_B lab=VSS}
T {P2 chain 1/3: fan-out ~4 from y2} 1490 7840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 8060 0 0 {name=MIP2AP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 8090 0 0 {name=l_MIP2AP_D lab=p2a}
C {lab_pin.sym} -20 8060 2 0 {name=l_MIP2AP_G lab=y2}
C {lab_pin.sym} 20 8030 0 0 {name=l_MIP2AP_S lab=VDD}
C {lab_pin.sym} 20 8060 0 0 {name=l_MIP2AP_B lab=VDD}
T {pull-up of IP2A, 2.7x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 90 8100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 8060 0 0 {name=MIP2BN W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 8030 0 0 {name=l_MIP2BN_D lab=p2b}
C {lab_pin.sym} 680 8060 2 0 {name=l_MIP2BN_G lab=p2a}
C {lab_pin.sym} 720 8090 0 0 {name=l_MIP2BN_S lab=VSS}
C {lab_pin.sym} 720 8060 0 0 {name=l_MIP2BN_B lab=VSS}
T {P2 chain 2/3: fan-out ~4} 790 8100 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 8060 0 0 {name=MIP2BP W=19 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 8090 0 0 {name=l_MIP2BP_D lab=p2b}
C {lab_pin.sym} 1380 8060 2 0 {name=l_MIP2BP_G lab=p2a}
C {lab_pin.sym} 1420 8030 0 0 {name=l_MIP2BP_S lab=VDD}
C {lab_pin.sym} 1420 8060 0 0 {name=l_MIP2BP_B lab=VDD}
T {pull-up of IP2B, 3.2x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 1490 8100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 8320 0 0 {name=MIP2CN W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 8290 0 0 {name=l_MIP2CN_D lab=P2}
C {lab_pin.sym} -20 8320 2 0 {name=l_MIP2CN_G lab=p2b}
C {lab_pin.sym} 20 8350 0 0 {name=l_MIP2CN_S lab=VSS}
C {lab_pin.sym} 20 8320 0 0 {name=l_MIP2CN_B lab=VSS}
T {P2 driver: 1.5 pF load; 24/80 um for <= 0.5 ns edges at the load} 90 8360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 8320 0 0 {name=MIP2CP W=80 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 8350 0 0 {name=l_MIP2CP_D lab=P2}
C {lab_pin.sym} 680 8320 2 0 {name=l_MIP2CP_G lab=p2b}
C {lab_pin.sym} 720 8290 0 0 {name=l_MIP2CP_S lab=VDD}
C {lab_pin.sym} 720 8320 0 0 {name=l_MIP2CP_B lab=VDD}
T {pull-up of IP2C, 3.3x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 790 8360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 8320 0 0 {name=MIQ2AN W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 8290 0 0 {name=l_MIQ2AN_D lab=q2a}
C {lab_pin.sym} 1380 8320 2 0 {name=l_MIQ2AN_G lab=y2}
C {lab_pin.sym} 1420 8350 0 0 {name=l_MIQ2AN_S lab=VSS}
C {lab_pin.sym} 1420 8320 0 0 {name=l_MIQ2AN_B lab=VSS}
T {P2B chain 1/2: one stage fewer than P2, larger so P2B tracks P2} 1490 8360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 8580 0 0 {name=MIQ2AP W=16 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 8610 0 0 {name=l_MIQ2AP_D lab=q2a}
C {lab_pin.sym} -20 8580 2 0 {name=l_MIQ2AP_G lab=y2}
C {lab_pin.sym} 20 8550 0 0 {name=l_MIQ2AP_S lab=VDD}
C {lab_pin.sym} 20 8580 0 0 {name=l_MIQ2AP_B lab=VDD}
T {pull-up of IQ2A, 3.2x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 90 8620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 8580 0 0 {name=MIQ2BN W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 8550 0 0 {name=l_MIQ2BN_D lab=P2B}
C {lab_pin.sym} 680 8580 2 0 {name=l_MIQ2BN_G lab=q2a}
C {lab_pin.sym} 720 8610 0 0 {name=l_MIQ2BN_S lab=VSS}
C {lab_pin.sym} 720 8580 0 0 {name=l_MIQ2BN_B lab=VSS}
T {P2B driver: 1.5 pF load, same as P2} 790 8620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 8580 0 0 {name=MIQ2BP W=80 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 8610 0 0 {name=l_MIQ2BP_D lab=P2B}
C {lab_pin.sym} 1380 8580 2 0 {name=l_MIQ2BP_G lab=q2a}
C {lab_pin.sym} 1420 8550 0 0 {name=l_MIQ2BP_S lab=VDD}
C {lab_pin.sym} 1420 8580 0 0 {name=l_MIQ2BP_B lab=VDD}
T {pull-up of IQ2B, 3.3x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 1490 8620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 8840 0 0 {name=MIE2AN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 8810 0 0 {name=l_MIE2AN_D lab=e2a}
C {lab_pin.sym} -20 8840 2 0 {name=l_MIE2AN_G lab=a2}
C {lab_pin.sym} 20 8870 0 0 {name=l_MIE2AN_S lab=VSS}
C {lab_pin.sym} 20 8840 0 0 {name=l_MIE2AN_B lab=VSS}
T {P2E chain 1/2 from a2} 90 8880 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 8840 0 0 {name=MIE2AP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 8870 0 0 {name=l_MIE2AP_D lab=e2a}
C {lab_pin.sym} 680 8840 2 0 {name=l_MIE2AP_G lab=a2}
C {lab_pin.sym} 720 8810 0 0 {name=l_MIE2AP_S lab=VDD}
C {lab_pin.sym} 720 8840 0 0 {name=l_MIE2AP_B lab=VDD}
T {pull-up of IE2A, 2.7x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 790 8880 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 8840 0 0 {name=MIE2BN W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 8810 0 0 {name=l_MIE2BN_D lab=P2E}
C {lab_pin.sym} 1380 8840 2 0 {name=l_MIE2BN_G lab=e2a}
C {lab_pin.sym} 1420 8870 0 0 {name=l_MIE2BN_S lab=VSS}
C {lab_pin.sym} 1420 8840 0 0 {name=l_MIE2BN_B lab=VSS}
T {P2E driver: 0.4 pF load, ~0.3 ns edges} 1490 8880 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 9100 0 0 {name=MIE2BP W=22 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 9130 0 0 {name=l_MIE2BP_D lab=P2E}
C {lab_pin.sym} -20 9100 2 0 {name=l_MIE2BP_G lab=e2a}
C {lab_pin.sym} 20 9070 0 0 {name=l_MIE2BP_S lab=VDD}
C {lab_pin.sym} 20 9100 0 0 {name=l_MIE2BP_B lab=VDD}
T {pull-up of IE2B, 3.1x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 90 9140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 9100 0 0 {name=MNL2P1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 9130 0 0 {name=l_MNL2P1_D lab=NL2_m1}
C {lab_pin.sym} 680 9100 2 0 {name=l_MNL2P1_G lab=r1b}
C {lab_pin.sym} 720 9070 0 0 {name=l_MNL2P1_S lab=VDD}
C {lab_pin.sym} 720 9100 0 0 {name=l_MNL2P1_B lab=VDD}
T {L2 = NOR(r1b, a2): high in the other half, held low until run} 790 9140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 9100 0 0 {name=MNL2N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 9070 0 0 {name=l_MNL2N1_D lab=l2a}
C {lab_pin.sym} 1380 9100 2 0 {name=l_MNL2N1_G lab=r1b}
C {lab_pin.sym} 1420 9130 0 0 {name=l_MNL2N1_S lab=VSS}
C {lab_pin.sym} 1420 9100 0 0 {name=l_MNL2N1_B lab=VSS}
T {NL2 pull-down, input r1b} 1490 9140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 9360 0 0 {name=MNL2P2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 9390 0 0 {name=l_MNL2P2_D lab=l2a}
C {lab_pin.sym} -20 9360 2 0 {name=l_MNL2P2_G lab=a2}
C {lab_pin.sym} 20 9330 0 0 {name=l_MNL2P2_S lab=NL2_m1}
C {lab_pin.sym} 20 9360 0 0 {name=l_MNL2P2_B lab=VDD}
T {NL2 PMOS stack, input a2 (next to the output: the last-arriving input)} 90 9400 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 9360 0 0 {name=MNL2N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 9330 0 0 {name=l_MNL2N2_D lab=l2a}
C {lab_pin.sym} 680 9360 2 0 {name=l_MNL2N2_G lab=a2}
C {lab_pin.sym} 720 9390 0 0 {name=l_MNL2N2_S lab=VSS}
C {lab_pin.sym} 720 9360 0 0 {name=l_MNL2N2_B lab=VSS}
T {NL2 pull-down, input a2} 790 9400 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 9360 0 0 {name=MIL2AN W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 9330 0 0 {name=l_MIL2AN_D lab=l2b}
C {lab_pin.sym} 1380 9360 2 0 {name=l_MIL2AN_G lab=l2a}
C {lab_pin.sym} 1420 9390 0 0 {name=l_MIL2AN_S lab=VSS}
C {lab_pin.sym} 1420 9360 0 0 {name=l_MIL2AN_B lab=VSS}
T {L2 buffer 1/2} 1490 9400 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 9620 0 0 {name=MIL2AP W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 9650 0 0 {name=l_MIL2AP_D lab=l2b}
C {lab_pin.sym} -20 9620 2 0 {name=l_MIL2AP_G lab=l2a}
C {lab_pin.sym} 20 9590 0 0 {name=l_MIL2AP_S lab=VDD}
C {lab_pin.sym} 20 9620 0 0 {name=l_MIL2AP_B lab=VDD}
T {pull-up of IL2A, 2.3x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 90 9660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 9620 0 0 {name=MIL2BN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 9590 0 0 {name=l_MIL2BN_D lab=L2}
C {lab_pin.sym} 680 9620 2 0 {name=l_MIL2BN_G lab=l2b}
C {lab_pin.sym} 720 9650 0 0 {name=l_MIL2BN_S lab=VSS}
C {lab_pin.sym} 720 9620 0 0 {name=l_MIL2BN_B lab=VSS}
T {L2 driver: 0.15 pF (nine comparator clocks), ~0.3 ns edges} 790 9660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 9620 0 0 {name=MIL2BP W=5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 9650 0 0 {name=l_MIL2BP_D lab=L2}
C {lab_pin.sym} 1380 9620 2 0 {name=l_MIL2BP_G lab=l2b}
C {lab_pin.sym} 1420 9590 0 0 {name=l_MIL2BP_S lab=VDD}
C {lab_pin.sym} 1420 9620 0 0 {name=l_MIL2BP_B lab=VDD}
T {pull-up of IL2B, 2.5x the NMOS; hvt: the standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell)} 1490 9660 0 0 0.18 0.18 {}
