v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_clkgen: non-overlapping two-phase clock generator. The requests g1 = NAND(CLK, run) and g2 = NOR(CLK, !run) feed the
NOR3 gates a1/a2, each of which waits until the other phase's loaded P and PB have turned off. P1E/P2E follow a1/a2; P1/P2
and P1B/P2B come from NOR(a, a delayed), so they fall later. L1 = NOR(P1E, !run) rises only after P1E has fallen, L2 likewise; LCLK = CLK AND run. run is set
at the first CLK rise after a CLK-low half seen with PD=0; PD=1 clears both latches and holds every clock low (PB high).
The phase-1 and phase-2 chains are drawn once: each instance and net name lists phase 1, then phase 2.} -40 -940 0 0 0.35 0.35 {}
C {iopin.sym} -340 -720 0 0 {name=p1 lab=VDD}
C {iopin.sym} -340 -680 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -620 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 -580 0 0 {name=p4 lab=PD}
C {opin.sym} 9100 -700 0 0 {name=p5 lab=P1}
C {opin.sym} 9100 -660 0 0 {name=p6 lab=P1B}
C {opin.sym} 9100 -620 0 0 {name=p7 lab=P2}
C {opin.sym} 9100 -580 0 0 {name=p8 lab=P2B}
C {opin.sym} 9100 -540 0 0 {name=p9 lab=P1E}
C {opin.sym} 9100 -500 0 0 {name=p10 lab=P2E}
C {opin.sym} 9100 -460 0 0 {name=p11 lab=L1}
C {opin.sym} 9100 -420 0 0 {name=p12 lab=L2}
C {opin.sym} 9100 -380 0 0 {name=p13 lab=LCLK}
N -60 -400 9000 -400 {lab=VDD}
C {lab_pin.sym} -60 -400 0 0 {name=l1 lab=VDD}
N -60 400 9000 400 {lab=VSS}
C {lab_pin.sym} -60 400 0 0 {name=l2 lab=VSS}

T {PD inverter} -40 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MIPDP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MIPDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 -400 20 -180 {lab=VDD}
N 20 -120 20 120 {lab=pdb}
N 20 180 20 400 {lab=VSS}
N -20 -150 -20 150 {lab=PD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PD}
N 20 0 80 0 {lab=pdb}
C {lab_pin.sym} 80 0 2 0 {name=l4 lab=pdb}
C {lab_pin.sym} 20 -150 2 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 150 2 0 {name=l6 lab=VSS}
T {static in use,
minimum size} -40 430 0 0 0.2 0.2 {}

T {release arming: x = NOR(CLK, PD), latch rb = NOR(rr, x), rr = NOR(rb, PD)} 200 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -270 0 0 {name=MNXP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 250 -150 0 0 {name=MNXP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 150 0 0 {name=MNXN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 150 0 0 {name=MNXN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 270 -400 270 -300 {lab=VDD}
N 270 -240 270 -180 {lab=NX_m1}
C {lab_wire.sym} 270 -210 0 0 {name=l7 lab=NX_m1}
N 270 -120 270 120 {lab=x}
N 270 60 470 60 {lab=x}
N 470 60 470 120 {lab=x}
N 270 0 350 0 {lab=x}
C {lab_pin.sym} 350 0 2 0 {name=l8 lab=x}
N 270 180 270 400 {lab=VSS}
N 470 180 470 400 {lab=VSS}
C {lab_pin.sym} 230 -270 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 230 -150 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 230 150 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} 430 150 0 0 {name=l12 lab=PD}
C {lab_pin.sym} 270 -270 2 0 {name=l13 lab=VDD}
C {lab_pin.sym} 270 -150 2 0 {name=l14 lab=VDD}
C {lab_pin.sym} 270 150 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 470 150 2 0 {name=l16 lab=VSS}
T {CLK low with PD=0 arms the release;
CLK PMOS at VDD, so in PD the stack
node stays at VDD while CLK toggles} 210 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 -270 0 0 {name=MNRBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MNRBP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MNRBN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MNRBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 -400 720 -300 {lab=VDD}
N 720 -240 720 -180 {lab=NRB_m1}
C {lab_wire.sym} 720 -210 0 0 {name=l17 lab=NRB_m1}
N 720 -120 720 120 {lab=rb}
N 720 60 920 60 {lab=rb}
N 920 60 920 120 {lab=rb}
N 720 0 800 0 {lab=rb}
C {lab_pin.sym} 800 0 2 0 {name=l18 lab=rb}
N 720 180 720 400 {lab=VSS}
N 920 180 920 400 {lab=VSS}
C {lab_pin.sym} 680 -270 0 0 {name=l19 lab=rr}
C {lab_pin.sym} 680 -150 0 0 {name=l20 lab=x}
C {lab_pin.sym} 680 150 0 0 {name=l21 lab=rr}
C {lab_pin.sym} 880 150 0 0 {name=l22 lab=x}
C {lab_pin.sym} 720 -270 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 720 -150 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 720 150 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} 920 150 2 0 {name=l26 lab=VSS}
T {arm latch, minimum size
(no timing role)} 660 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1150 -270 0 0 {name=MNRRP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -150 0 0 {name=MNRRP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1150 150 0 0 {name=MNRRN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1350 150 0 0 {name=MNRRN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1170 -400 1170 -300 {lab=VDD}
N 1170 -240 1170 -180 {lab=NRR_m1}
C {lab_wire.sym} 1170 -210 0 0 {name=l27 lab=NRR_m1}
N 1170 -120 1170 120 {lab=rr}
N 1170 60 1370 60 {lab=rr}
N 1370 60 1370 120 {lab=rr}
N 1170 0 1250 0 {lab=rr}
C {lab_pin.sym} 1250 0 2 0 {name=l28 lab=rr}
N 1170 180 1170 400 {lab=VSS}
N 1370 180 1370 400 {lab=VSS}
C {lab_pin.sym} 1130 -270 0 0 {name=l29 lab=rb}
C {lab_pin.sym} 1130 -150 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 1130 150 0 0 {name=l31 lab=rb}
C {lab_pin.sym} 1330 150 0 0 {name=l32 lab=PD}
C {lab_pin.sym} 1170 -270 2 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1170 -150 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1170 150 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1370 150 2 0 {name=l36 lab=VSS}
T {PD clears the latch} 1110 430 0 0 0.2 0.2 {}

T {run latch: y = NAND(rr, CLK), r1 = NAND(y, r1b), r1b = NAND(r1, pdb)} 1560 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MNDN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MNDN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=MNDP1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=MNDP2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1620 -400 1620 -180 {lab=VDD}
N 1820 -400 1820 -180 {lab=VDD}
N 1620 -120 1620 70 {lab=y}
N 1820 -120 1820 -60 {lab=y}
N 1620 -60 1820 -60 {lab=y}
N 1820 -60 1900 -60 {lab=y}
C {lab_pin.sym} 1900 -60 2 0 {name=l37 lab=y}
N 1620 130 1620 190 {lab=ND_m}
C {lab_wire.sym} 1620 160 0 0 {name=l38 lab=ND_m}
N 1620 250 1620 400 {lab=VSS}
C {lab_pin.sym} 1580 -150 0 0 {name=l39 lab=rr}
C {lab_pin.sym} 1780 -150 0 0 {name=l40 lab=CLK}
C {lab_pin.sym} 1580 100 0 0 {name=l41 lab=rr}
C {lab_pin.sym} 1580 220 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 1620 -150 2 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1820 -150 2 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1620 100 2 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1620 220 2 0 {name=l46 lab=VSS}
T {first CLK high after arming;
CLK NMOS at the rail side} 1560 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2050 100 0 0 {name=MNR1N1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2050 220 0 0 {name=MNR1N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -150 0 0 {name=MNR1P1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -150 0 0 {name=MNR1P2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2070 -400 2070 -180 {lab=VDD}
N 2270 -400 2270 -180 {lab=VDD}
N 2070 -120 2070 70 {lab=r1}
N 2270 -120 2270 -60 {lab=r1}
N 2070 -60 2270 -60 {lab=r1}
N 2270 -60 2350 -60 {lab=r1}
C {lab_pin.sym} 2350 -60 2 0 {name=l47 lab=r1}
N 2070 130 2070 190 {lab=NR1_m}
C {lab_wire.sym} 2070 160 0 0 {name=l48 lab=NR1_m}
N 2070 250 2070 400 {lab=VSS}
C {lab_pin.sym} 2030 -150 0 0 {name=l49 lab=y}
C {lab_pin.sym} 2230 -150 0 0 {name=l50 lab=r1b}
C {lab_pin.sym} 2030 100 0 0 {name=l51 lab=y}
C {lab_pin.sym} 2030 220 0 0 {name=l52 lab=r1b}
C {lab_pin.sym} 2070 -150 2 0 {name=l53 lab=VDD}
C {lab_pin.sym} 2270 -150 2 0 {name=l54 lab=VDD}
C {lab_pin.sym} 2070 100 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2070 220 2 0 {name=l56 lab=VSS}
T {run latch} 2010 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MNR1BN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 220 0 0 {name=MNR1BN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -150 0 0 {name=MNR1BP1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -150 0 0 {name=MNR1BP2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2520 -400 2520 -180 {lab=VDD}
N 2720 -400 2720 -180 {lab=VDD}
N 2520 -120 2520 70 {lab=r1b}
N 2720 -120 2720 -60 {lab=r1b}
N 2520 -60 2720 -60 {lab=r1b}
N 2720 -60 2800 -60 {lab=r1b}
C {lab_pin.sym} 2800 -60 2 0 {name=l57 lab=r1b}
N 2520 130 2520 190 {lab=NR1B_m}
C {lab_wire.sym} 2520 160 0 0 {name=l58 lab=NR1B_m}
N 2520 250 2520 400 {lab=VSS}
C {lab_pin.sym} 2480 -150 0 0 {name=l59 lab=r1}
C {lab_pin.sym} 2680 -150 0 0 {name=l60 lab=pdb}
C {lab_pin.sym} 2480 100 0 0 {name=l61 lab=r1}
C {lab_pin.sym} 2480 220 0 0 {name=l62 lab=pdb}
C {lab_pin.sym} 2520 -150 2 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2720 -150 2 0 {name=l64 lab=VDD}
C {lab_pin.sym} 2520 100 2 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2520 220 2 0 {name=l66 lab=VSS}
T {PD clears run} 2460 430 0 0 0.2 0.2 {}

T {phase requests g1 = NAND(r1, CLK), g2 = NOR(CLK, r1b), g2b, LCLK} 2910 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 100 0 0 {name=MNG1N1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2950 220 0 0 {name=MNG1N2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -150 0 0 {name=MNG1P1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3150 -150 0 0 {name=MNG1P2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2970 -400 2970 -180 {lab=VDD}
N 3170 -400 3170 -180 {lab=VDD}
N 2970 -120 2970 70 {lab=g1}
N 3170 -120 3170 -60 {lab=g1}
N 2970 -60 3170 -60 {lab=g1}
N 3170 -60 3250 -60 {lab=g1}
C {lab_pin.sym} 3250 -60 2 0 {name=lg8a lab=g1}
N 2970 130 2970 190 {lab=NG1_m}
C {lab_wire.sym} 2970 160 0 0 {name=lg8b lab=NG1_m}
N 2970 250 2970 400 {lab=VSS}
C {lab_pin.sym} 2930 -150 0 0 {name=lg8c lab=r1}
C {lab_pin.sym} 3130 -150 0 0 {name=lg8d lab=CLK}
C {lab_pin.sym} 2930 100 0 0 {name=lg8e lab=r1}
C {lab_pin.sym} 2930 220 0 0 {name=lg8f lab=CLK}
C {lab_pin.sym} 2970 -150 2 0 {name=lg8g lab=VDD}
C {lab_pin.sym} 3170 -150 2 0 {name=lg8h lab=VDD}
C {lab_pin.sym} 2970 100 2 0 {name=lg8i lab=VSS}
C {lab_pin.sym} 2970 220 2 0 {name=lg8j lab=VSS}
T {phase-1 request (low):
~60 ps into NOR3 and LCLK} 2910 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3400 -270 0 0 {name=MNG2P1 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -150 0 0 {name=MNG2P2 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 150 0 0 {name=MNG2N1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 150 0 0 {name=MNG2N2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3420 -400 3420 -300 {lab=VDD}
N 3420 -240 3420 -180 {lab=NG2_m1}
C {lab_wire.sym} 3420 -210 0 0 {name=lg9a lab=NG2_m1}
N 3420 -120 3420 120 {lab=g2}
N 3420 60 3620 60 {lab=g2}
N 3620 60 3620 120 {lab=g2}
N 3420 0 3500 0 {lab=g2}
C {lab_pin.sym} 3500 0 2 0 {name=lg9b lab=g2}
N 3420 180 3420 400 {lab=VSS}
N 3620 180 3620 400 {lab=VSS}
C {lab_pin.sym} 3380 -270 0 0 {name=lg9c lab=CLK}
C {lab_pin.sym} 3380 -150 0 0 {name=lg9d lab=r1b}
C {lab_pin.sym} 3380 150 0 0 {name=lg9e lab=CLK}
C {lab_pin.sym} 3580 150 0 0 {name=lg9f lab=r1b}
C {lab_pin.sym} 3420 -270 2 0 {name=lg9g lab=VDD}
C {lab_pin.sym} 3420 -150 2 0 {name=lg9h lab=VDD}
C {lab_pin.sym} 3420 150 2 0 {name=lg9i lab=VSS}
C {lab_pin.sym} 3620 150 2 0 {name=lg9j lab=VSS}
T {phase-2 request; CLK PMOS
at the VDD side} 3360 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3850 -150 0 0 {name=MIG2P W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3850 150 0 0 {name=MIG2N W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3870 -400 3870 -180 {lab=VDD}
N 3870 -120 3870 120 {lab=g2b}
N 3870 180 3870 400 {lab=VSS}
N 3830 -150 3830 150 {lab=g2}
C {lab_pin.sym} 3830 0 0 0 {name=lg10a lab=g2}
N 3870 0 3930 0 {lab=g2b}
C {lab_pin.sym} 3930 0 2 0 {name=lg10b lab=g2b}
C {lab_pin.sym} 3870 -150 2 0 {name=lg10c lab=VDD}
C {lab_pin.sym} 3870 150 2 0 {name=lg10d lab=VSS}
T {active-low request
for the NOR3} 3810 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4100 -150 0 0 {name=MILCP W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 150 0 0 {name=MILCN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4120 -400 4120 -180 {lab=VDD}
N 4120 -120 4120 120 {lab=LCLK}
N 4120 180 4120 400 {lab=VSS}
N 4080 -150 4080 150 {lab=g1}
C {lab_pin.sym} 4080 0 0 0 {name=lg11a lab=g1}
N 4120 0 4180 0 {lab=LCLK}
C {lab_pin.sym} 4180 0 2 0 {name=lg11b lab=LCLK}
C {lab_pin.sym} 4120 -150 2 0 {name=lg11c lab=VDD}
C {lab_pin.sym} 4120 150 2 0 {name=lg11d lab=VSS}
T {LCLK = CLK AND run:
20 fF, ~50 ps edges} 4060 430 0 0 0.2 0.2 {}

T {non-overlap: a = NOR3(g, other PB inverted, other P)} 4460 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -300 0 0 {name=MNA1P1,MNA2P1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -210 0 0 {name=MNA1P2,MNA2P2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -120 0 0 {name=MNA1P3,MNA2P3 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 150 0 0 {name=MNA1N1,MNA2N1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 150 0 0 {name=MNA1N2,MNA2N2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4900 150 0 0 {name=MNA1N3,MNA2N3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4520 -400 4520 -330 {lab=VDD}
N 4520 -270 4520 -240 {lab=NA1_m1,NA2_m1}
C {lab_wire.sym} 4520 -255 0 0 {name=lg12a lab=NA1_m1,NA2_m1}
N 4520 -180 4520 -150 {lab=NA1_m2,NA2_m2}
C {lab_wire.sym} 4520 -165 0 0 {name=lg12b lab=NA1_m2,NA2_m2}
N 4520 -90 4520 120 {lab=a1,a2}
N 4520 60 4920 60 {lab=a1,a2}
N 4720 60 4720 120 {lab=a1,a2}
N 4920 60 4920 120 {lab=a1,a2}
N 4520 0 4600 0 {lab=a1,a2}
C {lab_pin.sym} 4600 0 2 0 {name=lg12c lab=a1,a2}
N 4520 180 4520 400 {lab=VSS}
N 4720 180 4720 400 {lab=VSS}
N 4920 180 4920 400 {lab=VSS}
C {lab_pin.sym} 4480 -300 0 0 {name=lg12d lab=g1,g2b}
C {lab_pin.sym} 4480 -210 0 0 {name=lg12e lab=p2bn,p1bn}
C {lab_pin.sym} 4480 -120 0 0 {name=lg12f lab=P2,P1}
C {lab_pin.sym} 4480 150 0 0 {name=lg12g lab=g1,g2b}
C {lab_pin.sym} 4680 150 0 0 {name=lg12h lab=p2bn,p1bn}
C {lab_pin.sym} 4880 150 0 0 {name=lg12i lab=P2,P1}
C {lab_pin.sym} 4520 -300 2 0 {name=lg12j lab=VDD}
C {lab_pin.sym} 4520 -210 2 0 {name=lg12k lab=VDD}
C {lab_pin.sym} 4520 -120 2 0 {name=lg12l lab=VDD}
C {lab_pin.sym} 4520 150 2 0 {name=lg12m lab=VSS}
C {lab_pin.sym} 4720 150 2 0 {name=lg12n lab=VSS}
C {lab_pin.sym} 4920 150 2 0 {name=lg12o lab=VSS}
T {a phase starts only after the other P is low and PB high at
their loads; 3 um PMOS stack for ~0.15 ns; P input next to the
output (the last to arrive)} 4460 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 5150 -150 0 0 {name=MIF1P,MIF2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5150 150 0 0 {name=MIF1N,MIF2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5170 -400 5170 -180 {lab=VDD}
N 5170 -120 5170 120 {lab=p1bn,p2bn}
N 5170 180 5170 400 {lab=VSS}
N 5130 -150 5130 150 {lab=P1B,P2B}
C {lab_pin.sym} 5130 0 0 0 {name=lg13a lab=P1B,P2B}
N 5170 0 5230 0 {lab=p1bn,p2bn}
C {lab_pin.sym} 5230 0 2 0 {name=lg13b lab=p1bn,p2bn}
C {lab_pin.sym} 5170 -150 2 0 {name=lg13c lab=VDD}
C {lab_pin.sym} 5170 150 2 0 {name=lg13d lab=VSS}
T {other phase's PB
back high} 5110 430 0 0 0.2 0.2 {}

T {phase drivers, early phases and latch clocks} 5360 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5400 -150 0 0 {name=MIDA1P,MIDA2P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5400 150 0 0 {name=MIDA1N,MIDA2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5420 -400 5420 -180 {lab=VDD}
N 5420 -120 5420 120 {lab=d1a,d2a}
N 5420 180 5420 400 {lab=VSS}
N 5380 -150 5380 150 {lab=a1,a2}
C {lab_pin.sym} 5380 0 0 0 {name=lg14a lab=a1,a2}
N 5420 0 5480 0 {lab=d1a,d2a}
C {lab_pin.sym} 5480 0 2 0 {name=lg14b lab=d1a,d2a}
C {lab_pin.sym} 5420 -150 2 0 {name=lg14c lab=VDD}
C {lab_pin.sym} 5420 150 2 0 {name=lg14d lab=VSS}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 5650 -150 0 0 {name=MIDB1P,MIDB2P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5650 150 0 0 {name=MIDB1N,MIDB2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5670 -400 5670 -180 {lab=VDD}
N 5670 -120 5670 120 {lab=a1d,a2d}
N 5670 180 5670 400 {lab=VSS}
N 5630 -150 5630 150 {lab=d1a,d2a}
C {lab_pin.sym} 5630 0 0 0 {name=lg15a lab=d1a,d2a}
N 5670 0 5730 0 {lab=a1d,a2d}
C {lab_pin.sym} 5730 0 2 0 {name=lg15b lab=a1d,a2d}
C {lab_pin.sym} 5670 -150 2 0 {name=lg15c lab=VDD}
C {lab_pin.sym} 5670 150 2 0 {name=lg15d lab=VSS}
T {delay of a: long L sets the
lead of PE over P} 5360 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 5900 -270 0 0 {name=MNY1P1,MNY2P1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5900 -150 0 0 {name=MNY1P2,MNY2P2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5900 150 0 0 {name=MNY1N1,MNY2N1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6100 150 0 0 {name=MNY1N2,MNY2N2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5920 -400 5920 -300 {lab=VDD}
N 5920 -240 5920 -180 {lab=NY1_m1,NY2_m1}
C {lab_wire.sym} 5920 -210 0 0 {name=lg16a lab=NY1_m1,NY2_m1}
N 5920 -120 5920 120 {lab=y1,y2}
N 5920 60 6120 60 {lab=y1,y2}
N 6120 60 6120 120 {lab=y1,y2}
N 5920 0 6000 0 {lab=y1,y2}
C {lab_pin.sym} 6000 0 2 0 {name=lg16b lab=y1,y2}
N 5920 180 5920 400 {lab=VSS}
N 6120 180 6120 400 {lab=VSS}
C {lab_pin.sym} 5880 -270 0 0 {name=lg16c lab=a1d,a2d}
C {lab_pin.sym} 5880 -150 0 0 {name=lg16d lab=a1,a2}
C {lab_pin.sym} 5880 150 0 0 {name=lg16e lab=a1d,a2d}
C {lab_pin.sym} 6080 150 0 0 {name=lg16f lab=a1,a2}
C {lab_pin.sym} 5920 -270 2 0 {name=lg16g lab=VDD}
C {lab_pin.sym} 5920 -150 2 0 {name=lg16h lab=VDD}
C {lab_pin.sym} 5920 150 2 0 {name=lg16i lab=VSS}
C {lab_pin.sym} 6120 150 2 0 {name=lg16j lab=VSS}
T {y = NOR(a, a delayed): low while the
phase is on, rises only after the
delayed copy falls} 5860 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 6350 -150 0 0 {name=MIP1AP,MIP2AP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6350 150 0 0 {name=MIP1AN,MIP2AN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 6370 -400 6370 -180 {lab=VDD}
N 6370 -120 6370 120 {lab=p1a,p2a}
N 6370 180 6370 400 {lab=VSS}
N 6330 -150 6330 150 {lab=y1,y2}
C {lab_pin.sym} 6330 0 0 0 {name=lg17a lab=y1,y2}
N 6370 0 6430 0 {lab=p1a,p2a}
C {lab_pin.sym} 6430 0 2 0 {name=lg17b lab=p1a,p2a}
C {lab_pin.sym} 6370 -150 2 0 {name=lg17c lab=VDD}
C {lab_pin.sym} 6370 150 2 0 {name=lg17d lab=VSS}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 6600 -150 0 0 {name=MIP1BP,MIP2BP W=19 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6600 150 0 0 {name=MIP1BN,MIP2BN W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 6620 -400 6620 -180 {lab=VDD}
N 6620 -120 6620 120 {lab=p1b,p2b}
N 6620 180 6620 400 {lab=VSS}
N 6580 -150 6580 150 {lab=p1a,p2a}
C {lab_pin.sym} 6580 0 0 0 {name=lg18a lab=p1a,p2a}
N 6620 0 6680 0 {lab=p1b,p2b}
C {lab_pin.sym} 6680 0 2 0 {name=lg18b lab=p1b,p2b}
C {lab_pin.sym} 6620 -150 2 0 {name=lg18c lab=VDD}
C {lab_pin.sym} 6620 150 2 0 {name=lg18d lab=VSS}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 6850 -150 0 0 {name=MIP1CP,MIP2CP W=80 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6850 150 0 0 {name=MIP1CN,MIP2CN W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 6870 -400 6870 -180 {lab=VDD}
N 6870 -120 6870 120 {lab=P1,P2}
N 6870 180 6870 400 {lab=VSS}
N 6830 -150 6830 150 {lab=p1b,p2b}
C {lab_pin.sym} 6830 0 0 0 {name=lg19a lab=p1b,p2b}
N 6870 0 6930 0 {lab=P1,P2}
C {lab_pin.sym} 6930 0 2 0 {name=lg19b lab=P1,P2}
C {lab_pin.sym} 6870 -150 2 0 {name=lg19c lab=VDD}
C {lab_pin.sym} 6870 150 2 0 {name=lg19d lab=VSS}
T {P chain, fan-out ~4: 1.5 pF load,
24/80 um for <= 0.5 ns edges} 6310 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 7100 -150 0 0 {name=MIQ1AP,MIQ2AP W=16 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7100 150 0 0 {name=MIQ1AN,MIQ2AN W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 7120 -400 7120 -180 {lab=VDD}
N 7120 -120 7120 120 {lab=q1a,q2a}
N 7120 180 7120 400 {lab=VSS}
N 7080 -150 7080 150 {lab=y1,y2}
C {lab_pin.sym} 7080 0 0 0 {name=lg20a lab=y1,y2}
N 7120 0 7180 0 {lab=q1a,q2a}
C {lab_pin.sym} 7180 0 2 0 {name=lg20b lab=q1a,q2a}
C {lab_pin.sym} 7120 -150 2 0 {name=lg20c lab=VDD}
C {lab_pin.sym} 7120 150 2 0 {name=lg20d lab=VSS}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 7350 -150 0 0 {name=MIQ1BP,MIQ2BP W=80 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7350 150 0 0 {name=MIQ1BN,MIQ2BN W=24 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 7370 -400 7370 -180 {lab=VDD}
N 7370 -120 7370 120 {lab=P1B,P2B}
N 7370 180 7370 400 {lab=VSS}
N 7330 -150 7330 150 {lab=q1a,q2a}
C {lab_pin.sym} 7330 0 0 0 {name=lg21a lab=q1a,q2a}
N 7370 0 7430 0 {lab=P1B,P2B}
C {lab_pin.sym} 7430 0 2 0 {name=lg21b lab=P1B,P2B}
C {lab_pin.sym} 7370 -150 2 0 {name=lg21c lab=VDD}
C {lab_pin.sym} 7370 150 2 0 {name=lg21d lab=VSS}
T {PB chain: one stage fewer,
larger, so PB tracks P} 7060 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 7600 -150 0 0 {name=MIE1AP,MIE2AP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7600 150 0 0 {name=MIE1AN,MIE2AN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 7620 -400 7620 -180 {lab=VDD}
N 7620 -120 7620 120 {lab=e1a,e2a}
N 7620 180 7620 400 {lab=VSS}
N 7580 -150 7580 150 {lab=a1,a2}
C {lab_pin.sym} 7580 0 0 0 {name=lg22a lab=a1,a2}
N 7620 0 7680 0 {lab=e1a,e2a}
C {lab_pin.sym} 7680 0 2 0 {name=lg22b lab=e1a,e2a}
C {lab_pin.sym} 7620 -150 2 0 {name=lg22c lab=VDD}
C {lab_pin.sym} 7620 150 2 0 {name=lg22d lab=VSS}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 7850 -150 0 0 {name=MIE1BP,MIE2BP W=22 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7850 150 0 0 {name=MIE1BN,MIE2BN W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 7870 -400 7870 -180 {lab=VDD}
N 7870 -120 7870 120 {lab=P1E,P2E}
N 7870 180 7870 400 {lab=VSS}
N 7830 -150 7830 150 {lab=e1a,e2a}
C {lab_pin.sym} 7830 0 0 0 {name=lg23a lab=e1a,e2a}
N 7870 0 7930 0 {lab=P1E,P2E}
C {lab_pin.sym} 7930 0 2 0 {name=lg23b lab=P1E,P2E}
C {lab_pin.sym} 7870 -150 2 0 {name=lg23c lab=VDD}
C {lab_pin.sym} 7870 150 2 0 {name=lg23d lab=VSS}
T {early phase from a:
0.4 pF, ~0.3 ns edges} 7560 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 8100 -270 0 0 {name=MNL1P1,MNL2P1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 8100 -150 0 0 {name=MNL1P2,MNL2P2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8100 150 0 0 {name=MNL1N1,MNL2N1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8300 150 0 0 {name=MNL1N2,MNL2N2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 8120 -400 8120 -300 {lab=VDD}
N 8120 -240 8120 -180 {lab=NL1_m1,NL2_m1}
C {lab_wire.sym} 8120 -210 0 0 {name=lg24a lab=NL1_m1,NL2_m1}
N 8120 -120 8120 120 {lab=l1a,l2a}
N 8120 60 8320 60 {lab=l1a,l2a}
N 8320 60 8320 120 {lab=l1a,l2a}
N 8120 0 8200 0 {lab=l1a,l2a}
C {lab_pin.sym} 8200 0 2 0 {name=lg24b lab=l1a,l2a}
N 8120 180 8120 400 {lab=VSS}
N 8320 180 8320 400 {lab=VSS}
C {lab_pin.sym} 8080 -270 0 0 {name=lg24c lab=r1b}
C {lab_pin.sym} 8080 -150 0 0 {name=lg24d lab=P1E,P2E}
C {lab_pin.sym} 8080 150 0 0 {name=lg24e lab=r1b}
C {lab_pin.sym} 8280 150 0 0 {name=lg24f lab=P1E,P2E}
C {lab_pin.sym} 8120 -270 2 0 {name=lg24g lab=VDD}
C {lab_pin.sym} 8120 -150 2 0 {name=lg24h lab=VDD}
C {lab_pin.sym} 8120 150 2 0 {name=lg24i lab=VSS}
C {lab_pin.sym} 8320 150 2 0 {name=lg24j lab=VSS}
T {L = NOR(r1b, PE): rises only once the
early phase has fallen, held low until run} 8060 430 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 8550 -150 0 0 {name=MIL1AP,MIL2AP W=5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8550 150 0 0 {name=MIL1AN,MIL2AN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 8570 -400 8570 -180 {lab=VDD}
N 8570 -120 8570 120 {lab=l1b,l2b}
N 8570 180 8570 400 {lab=VSS}
N 8530 -150 8530 150 {lab=l1a,l2a}
C {lab_pin.sym} 8530 0 0 0 {name=lg25a lab=l1a,l2a}
N 8570 0 8630 0 {lab=l1b,l2b}
C {lab_pin.sym} 8630 0 2 0 {name=lg25b lab=l1b,l2b}
C {lab_pin.sym} 8570 -150 2 0 {name=lg25c lab=VDD}
C {lab_pin.sym} 8570 150 2 0 {name=lg25d lab=VSS}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 8800 -150 0 0 {name=MIL1BP,MIL2BP W=16 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8800 150 0 0 {name=MIL1BN,MIL2BN W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 8820 -400 8820 -180 {lab=VDD}
N 8820 -120 8820 120 {lab=L1,L2}
N 8820 180 8820 400 {lab=VSS}
N 8780 -150 8780 150 {lab=l1b,l2b}
C {lab_pin.sym} 8780 0 0 0 {name=lg26a lab=l1b,l2b}
N 8820 0 8880 0 {lab=L1,L2}
C {lab_pin.sym} 8880 0 2 0 {name=lg26b lab=L1,L2}
C {lab_pin.sym} 8820 -150 2 0 {name=lg26c lab=VDD}
C {lab_pin.sym} 8820 150 2 0 {name=lg26d lab=VSS}
T {L buffer 16/6: nine comparator clocks on L1, six on L2;
5/2 let L1 rise 0.4 ns after P1E at ff, -20 C} 8510 430 0 0 0.2 0.2 {}

T {The PMOS of the delay, P, PB, PE and L inverters are hvt: standard PMOS leaked ~9 uA in PD at ff/85 C (whole cell).
Inverter PMOS are 2.3-3.3x their NMOS for near-equal edges.} 5360 560 0 0 0.25 0.25 {}
