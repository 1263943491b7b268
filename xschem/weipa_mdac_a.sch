v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_mdac_a: one stage's capacitors and switches, both sides (stages 1-2: Cf 250 fF, Cs_a = Cs_b = 125 fF). Per side
Cf = 4, Cs_a = Cs_b = 2 units of 62.5 fF, top plates (c0) on the summing nodes. RST=VDD resets XP/XN to VCMI. AMP=VDD
sends each Cs half to VREFP or VREFN by its digit (CAP/CBP to VREFP if DLO/DHI, CAN/CBN mirrored); AMP=0 opens every
reference switch. Each decoder breaks before it makes, so VREFP and VREFN are never shorted.} -40 -840 0 0 0.35 0.35 {}
C {iopin.sym} -340 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -340 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -300 -440 0 0 {name=p5 lab=VCMI}
C {iopin.sym} -340 -380 0 0 {name=p6 lab=XP}
C {iopin.sym} -340 -340 0 0 {name=p7 lab=XN}
C {iopin.sym} -340 -280 0 0 {name=p8 lab=CFP}
C {iopin.sym} -340 -240 0 0 {name=p9 lab=CFN}
C {iopin.sym} -340 -200 0 0 {name=p10 lab=CAP}
C {iopin.sym} -340 -160 0 0 {name=p11 lab=CAN}
C {iopin.sym} -340 -120 0 0 {name=p12 lab=CBP}
C {iopin.sym} -340 -80 0 0 {name=p13 lab=CBN}
C {ipin.sym} -300 -20 0 0 {name=p14 lab=RST}
C {ipin.sym} -300 20 0 0 {name=p15 lab=AMP}
C {ipin.sym} -300 60 0 0 {name=p16 lab=AMPB}
C {ipin.sym} -300 100 0 0 {name=p17 lab=DHI}
C {ipin.sym} -300 140 0 0 {name=p18 lab=DHIB}
C {ipin.sym} -300 180 0 0 {name=p19 lab=DLO}
C {ipin.sym} -300 220 0 0 {name=p20 lab=DLOB}
N 0 -400 6500 -400 {lab=VDD}
C {lab_pin.sym} 0 -400 0 0 {name=l1 lab=VDD}
N 0 400 6500 400 {lab=VSS}
C {lab_pin.sym} 0 400 0 0 {name=l2 lab=VSS}

T {capacitor units, side P} 40 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=CFP[1:4] W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=CAP[1:2] W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=CBP[1:2] W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 40 -180 720 -180 {lab=XP}
C {lab_pin.sym} 40 -180 0 0 {name=l3 lab=XP}
N 100 -180 100 -130 {lab=XP}
N 300 -180 300 -130 {lab=XP}
N 500 -180 500 -130 {lab=XP}
N 100 -70 100 -30 {lab=CFP}
N 300 -70 300 -30 {lab=CAP}
N 500 -70 500 -30 {lab=CBP}
C {lab_pin.sym} 100 -30 2 0 {name=l4 lab=CFP}
C {lab_pin.sym} 300 -30 2 0 {name=l5 lab=CAP}
C {lab_pin.sym} 500 -30 2 0 {name=l6 lab=CBP}
T {Cf: 4 units, each its own mismatch draw} 40 -240 0 0 0.2 0.2 {}
T {Cs_a: 2 units} 260 -10 0 0 0.2 0.2 {}
T {Cs_b: 2 units} 460 -10 0 0 0.2 0.2 {}

T {capacitor units, side N} 40 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CFN[1:4] W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CAN[1:2] W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=CBN[1:2] W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 40 120 720 120 {lab=XN}
C {lab_pin.sym} 40 120 0 0 {name=l7 lab=XN}
N 100 120 100 170 {lab=XN}
N 300 120 300 170 {lab=XN}
N 500 120 500 170 {lab=XN}
N 100 230 100 270 {lab=CFN}
N 300 230 300 270 {lab=CAN}
N 500 230 500 270 {lab=CBN}
C {lab_pin.sym} 100 270 2 0 {name=l8 lab=CFN}
C {lab_pin.sym} 300 270 2 0 {name=l9 lab=CAN}
C {lab_pin.sym} 500 270 2 0 {name=l10 lab=CBN}
T {as side P} 260 290 0 0 0.2 0.2 {}

T {dummies} 940 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CD[1:20] W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1000 -70 2 0 {name=l12 lab=VSS}
T {20 units ring the 6 x 6 array,
both plates at VSS} 940 -30 0 0 0.2 0.2 {}

T {summing-node reset} 640 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MRP W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=MRN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 -180 720 -90 {lab=XP}
C {lab_pin.sym} 680 -60 0 0 {name=l13 lab=RST}
C {lab_pin.sym} 720 -60 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 720 -30 2 0 {name=l15 lab=VCMI}
N 720 120 720 210 {lab=XN}
C {lab_pin.sym} 680 240 0 0 {name=l16 lab=RST}
C {lab_pin.sym} 720 240 2 0 {name=l17 lab=VSS}
C {lab_pin.sym} 720 270 2 0 {name=l18 lab=VCMI}
T {standard Vt: X must not leak;
Ron <= 1.7 kohm at ss} 750 -10 0 0 0.2 0.2 {}
T {as MRP} 750 290 0 0 0.2 0.2 {}

T {reference switch of CAP: VREFP if AMP and DLO, else VREFN} 1460 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -280 0 0 {name=MPCAP W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 20 0 0 {name=MNCAP W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -280 0 0 {name=NP1CAP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -280 0 0 {name=NP2CAP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=NN1CAP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 20 0 0 {name=NN2CAP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -280 0 0 {name=OP1CAP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -160 0 0 {name=OP2CAP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 20 0 0 {name=ON1CAP W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 20 0 0 {name=ON2CAP W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 -400 1520 -310 {lab=VDD}
N 1720 -400 1720 -310 {lab=VDD}
N 1520 -250 1520 -130 {lab=pgCAP}
N 1720 -250 1720 -200 {lab=pgCAP}
N 1520 -200 1720 -200 {lab=pgCAP}
C {lab_pin.sym} 1720 -200 2 0 {name=l19 lab=pgCAP}
N 1520 -70 1520 -10 {lab=naCAP}
C {lab_wire.sym} 1520 -40 0 0 {name=l20 lab=naCAP}
N 1520 50 1520 400 {lab=VSS}
C {lab_pin.sym} 1480 -280 0 0 {name=l21 lab=AMP}
C {lab_pin.sym} 1680 -280 0 0 {name=l22 lab=DLO}
C {lab_pin.sym} 1480 -100 0 0 {name=l23 lab=AMP}
C {lab_pin.sym} 1480 20 0 0 {name=l24 lab=DLO}
C {lab_pin.sym} 1520 -280 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1720 -280 2 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1520 -100 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1520 20 2 0 {name=l28 lab=VSS}
N 1920 -400 1920 -310 {lab=VDD}
N 1920 -250 1920 -190 {lab=noCAP}
C {lab_wire.sym} 1920 -220 0 0 {name=l29 lab=noCAP}
N 1920 -130 1920 -10 {lab=ngCAP}
N 1920 -60 2120 -60 {lab=ngCAP}
N 2120 -60 2120 -10 {lab=ngCAP}
C {lab_pin.sym} 2120 -60 2 0 {name=l30 lab=ngCAP}
N 1920 50 1920 400 {lab=VSS}
N 2120 50 2120 400 {lab=VSS}
C {lab_pin.sym} 1880 -280 0 0 {name=l31 lab=AMPB}
C {lab_pin.sym} 1880 -160 0 0 {name=l32 lab=DLO}
C {lab_pin.sym} 1880 20 0 0 {name=l33 lab=AMPB}
C {lab_pin.sym} 2080 20 0 0 {name=l34 lab=DLO}
C {lab_pin.sym} 1920 -280 2 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1920 -160 2 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1920 20 2 0 {name=l37 lab=VSS}
C {lab_pin.sym} 2120 20 2 0 {name=l38 lab=VSS}
C {lab_pin.sym} 2420 -310 2 0 {name=l39 lab=VREFP}
C {lab_pin.sym} 2380 -280 0 0 {name=l40 lab=pgCAP}
C {lab_pin.sym} 2420 -280 2 0 {name=l41 lab=VDD}
N 2420 -250 2420 -10 {lab=CAP}
N 2420 -130 2500 -130 {lab=CAP}
C {lab_pin.sym} 2500 -130 2 0 {name=l42 lab=CAP}
C {lab_pin.sym} 2380 20 0 0 {name=l43 lab=ngCAP}
C {lab_pin.sym} 2420 20 2 0 {name=l44 lab=VSS}
C {lab_pin.sym} 2420 50 2 0 {name=l45 lab=VREFN}
T {lvt: Ron <= 0.9 kohm at ss,
Ron Cs <= 0.11 ns} 2440 -220 0 0 0.2 0.2 {}
T {lvt: Ron <= 1.3 kohm at ss,
Ron Cs <= 0.16 ns} 2440 80 0 0 0.2 0.2 {}
T {NAND2 pgCAP: strong pull-ups,
weak series pull-down, so the
PMOS switch makes only after
the NMOS has broken} 1460 440 0 0 0.2 0.2 {}
T {NOR2 ngCAP: strong pull-downs,
weak series pull-up, so the
NMOS switch makes only after
the PMOS has broken} 1860 440 0 0 0.2 0.2 {}

T {reference switch of CBP: VREFP if AMP and DHI, else VREFN} 2760 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -280 0 0 {name=MPCBP W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 20 0 0 {name=MNCBP W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -280 0 0 {name=NP1CBP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -280 0 0 {name=NP2CBP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=NN1CBP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 20 0 0 {name=NN2CBP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -280 0 0 {name=OP1CBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -160 0 0 {name=OP2CBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 20 0 0 {name=ON1CBP W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 20 0 0 {name=ON2CBP W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2820 -400 2820 -310 {lab=VDD}
N 3020 -400 3020 -310 {lab=VDD}
N 2820 -250 2820 -130 {lab=pgCBP}
N 3020 -250 3020 -200 {lab=pgCBP}
N 2820 -200 3020 -200 {lab=pgCBP}
C {lab_pin.sym} 3020 -200 2 0 {name=l46 lab=pgCBP}
N 2820 -70 2820 -10 {lab=naCBP}
C {lab_wire.sym} 2820 -40 0 0 {name=l47 lab=naCBP}
N 2820 50 2820 400 {lab=VSS}
C {lab_pin.sym} 2780 -280 0 0 {name=l48 lab=AMP}
C {lab_pin.sym} 2980 -280 0 0 {name=l49 lab=DHI}
C {lab_pin.sym} 2780 -100 0 0 {name=l50 lab=AMP}
C {lab_pin.sym} 2780 20 0 0 {name=l51 lab=DHI}
C {lab_pin.sym} 2820 -280 2 0 {name=l52 lab=VDD}
C {lab_pin.sym} 3020 -280 2 0 {name=l53 lab=VDD}
C {lab_pin.sym} 2820 -100 2 0 {name=l54 lab=VSS}
C {lab_pin.sym} 2820 20 2 0 {name=l55 lab=VSS}
N 3220 -400 3220 -310 {lab=VDD}
N 3220 -250 3220 -190 {lab=noCBP}
C {lab_wire.sym} 3220 -220 0 0 {name=l56 lab=noCBP}
N 3220 -130 3220 -10 {lab=ngCBP}
N 3220 -60 3420 -60 {lab=ngCBP}
N 3420 -60 3420 -10 {lab=ngCBP}
C {lab_pin.sym} 3420 -60 2 0 {name=l57 lab=ngCBP}
N 3220 50 3220 400 {lab=VSS}
N 3420 50 3420 400 {lab=VSS}
C {lab_pin.sym} 3180 -280 0 0 {name=l58 lab=AMPB}
C {lab_pin.sym} 3180 -160 0 0 {name=l59 lab=DHI}
C {lab_pin.sym} 3180 20 0 0 {name=l60 lab=AMPB}
C {lab_pin.sym} 3380 20 0 0 {name=l61 lab=DHI}
C {lab_pin.sym} 3220 -280 2 0 {name=l62 lab=VDD}
C {lab_pin.sym} 3220 -160 2 0 {name=l63 lab=VDD}
C {lab_pin.sym} 3220 20 2 0 {name=l64 lab=VSS}
C {lab_pin.sym} 3420 20 2 0 {name=l65 lab=VSS}
C {lab_pin.sym} 3720 -310 2 0 {name=l66 lab=VREFP}
C {lab_pin.sym} 3680 -280 0 0 {name=l67 lab=pgCBP}
C {lab_pin.sym} 3720 -280 2 0 {name=l68 lab=VDD}
N 3720 -250 3720 -10 {lab=CBP}
N 3720 -130 3800 -130 {lab=CBP}
C {lab_pin.sym} 3800 -130 2 0 {name=l69 lab=CBP}
C {lab_pin.sym} 3680 20 0 0 {name=l70 lab=ngCBP}
C {lab_pin.sym} 3720 20 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 3720 50 2 0 {name=l72 lab=VREFN}
T {devices as for CAP} 2760 440 0 0 0.2 0.2 {}

T {reference switch of CAN: VREFP if AMP and DLOB, else VREFN} 4060 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 -280 0 0 {name=MPCAN W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 20 0 0 {name=MNCAN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -280 0 0 {name=NP1CAN W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -280 0 0 {name=NP2CAN W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -100 0 0 {name=NN1CAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 20 0 0 {name=NN2CAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -280 0 0 {name=OP1CAN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -160 0 0 {name=OP2CAN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 20 0 0 {name=ON1CAN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 20 0 0 {name=ON2CAN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4120 -400 4120 -310 {lab=VDD}
N 4320 -400 4320 -310 {lab=VDD}
N 4120 -250 4120 -130 {lab=pgCAN}
N 4320 -250 4320 -200 {lab=pgCAN}
N 4120 -200 4320 -200 {lab=pgCAN}
C {lab_pin.sym} 4320 -200 2 0 {name=l73 lab=pgCAN}
N 4120 -70 4120 -10 {lab=naCAN}
C {lab_wire.sym} 4120 -40 0 0 {name=l74 lab=naCAN}
N 4120 50 4120 400 {lab=VSS}
C {lab_pin.sym} 4080 -280 0 0 {name=l75 lab=AMP}
C {lab_pin.sym} 4280 -280 0 0 {name=l76 lab=DLOB}
C {lab_pin.sym} 4080 -100 0 0 {name=l77 lab=AMP}
C {lab_pin.sym} 4080 20 0 0 {name=l78 lab=DLOB}
C {lab_pin.sym} 4120 -280 2 0 {name=l79 lab=VDD}
C {lab_pin.sym} 4320 -280 2 0 {name=l80 lab=VDD}
C {lab_pin.sym} 4120 -100 2 0 {name=l81 lab=VSS}
C {lab_pin.sym} 4120 20 2 0 {name=l82 lab=VSS}
N 4520 -400 4520 -310 {lab=VDD}
N 4520 -250 4520 -190 {lab=noCAN}
C {lab_wire.sym} 4520 -220 0 0 {name=l83 lab=noCAN}
N 4520 -130 4520 -10 {lab=ngCAN}
N 4520 -60 4720 -60 {lab=ngCAN}
N 4720 -60 4720 -10 {lab=ngCAN}
C {lab_pin.sym} 4720 -60 2 0 {name=l84 lab=ngCAN}
N 4520 50 4520 400 {lab=VSS}
N 4720 50 4720 400 {lab=VSS}
C {lab_pin.sym} 4480 -280 0 0 {name=l85 lab=AMPB}
C {lab_pin.sym} 4480 -160 0 0 {name=l86 lab=DLOB}
C {lab_pin.sym} 4480 20 0 0 {name=l87 lab=AMPB}
C {lab_pin.sym} 4680 20 0 0 {name=l88 lab=DLOB}
C {lab_pin.sym} 4520 -280 2 0 {name=l89 lab=VDD}
C {lab_pin.sym} 4520 -160 2 0 {name=l90 lab=VDD}
C {lab_pin.sym} 4520 20 2 0 {name=l91 lab=VSS}
C {lab_pin.sym} 4720 20 2 0 {name=l92 lab=VSS}
C {lab_pin.sym} 5020 -310 2 0 {name=l93 lab=VREFP}
C {lab_pin.sym} 4980 -280 0 0 {name=l94 lab=pgCAN}
C {lab_pin.sym} 5020 -280 2 0 {name=l95 lab=VDD}
N 5020 -250 5020 -10 {lab=CAN}
N 5020 -130 5100 -130 {lab=CAN}
C {lab_pin.sym} 5100 -130 2 0 {name=l96 lab=CAN}
C {lab_pin.sym} 4980 20 0 0 {name=l97 lab=ngCAN}
C {lab_pin.sym} 5020 20 2 0 {name=l98 lab=VSS}
C {lab_pin.sym} 5020 50 2 0 {name=l99 lab=VREFN}
T {devices as for CAP} 4060 440 0 0 0.2 0.2 {}

T {reference switch of CBN: VREFP if AMP and DHIB, else VREFN} 5360 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 -280 0 0 {name=MPCBN W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 20 0 0 {name=MNCBN W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -280 0 0 {name=NP1CBN W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -280 0 0 {name=NP2CBN W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -100 0 0 {name=NN1CBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5400 20 0 0 {name=NN2CBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -280 0 0 {name=OP1CBN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -160 0 0 {name=OP2CBN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5800 20 0 0 {name=ON1CBN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6000 20 0 0 {name=ON2CBN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5420 -400 5420 -310 {lab=VDD}
N 5620 -400 5620 -310 {lab=VDD}
N 5420 -250 5420 -130 {lab=pgCBN}
N 5620 -250 5620 -200 {lab=pgCBN}
N 5420 -200 5620 -200 {lab=pgCBN}
C {lab_pin.sym} 5620 -200 2 0 {name=l100 lab=pgCBN}
N 5420 -70 5420 -10 {lab=naCBN}
C {lab_wire.sym} 5420 -40 0 0 {name=l101 lab=naCBN}
N 5420 50 5420 400 {lab=VSS}
C {lab_pin.sym} 5380 -280 0 0 {name=l102 lab=AMP}
C {lab_pin.sym} 5580 -280 0 0 {name=l103 lab=DHIB}
C {lab_pin.sym} 5380 -100 0 0 {name=l104 lab=AMP}
C {lab_pin.sym} 5380 20 0 0 {name=l105 lab=DHIB}
C {lab_pin.sym} 5420 -280 2 0 {name=l106 lab=VDD}
C {lab_pin.sym} 5620 -280 2 0 {name=l107 lab=VDD}
C {lab_pin.sym} 5420 -100 2 0 {name=l108 lab=VSS}
C {lab_pin.sym} 5420 20 2 0 {name=l109 lab=VSS}
N 5820 -400 5820 -310 {lab=VDD}
N 5820 -250 5820 -190 {lab=noCBN}
C {lab_wire.sym} 5820 -220 0 0 {name=l110 lab=noCBN}
N 5820 -130 5820 -10 {lab=ngCBN}
N 5820 -60 6020 -60 {lab=ngCBN}
N 6020 -60 6020 -10 {lab=ngCBN}
C {lab_pin.sym} 6020 -60 2 0 {name=l111 lab=ngCBN}
N 5820 50 5820 400 {lab=VSS}
N 6020 50 6020 400 {lab=VSS}
C {lab_pin.sym} 5780 -280 0 0 {name=l112 lab=AMPB}
C {lab_pin.sym} 5780 -160 0 0 {name=l113 lab=DHIB}
C {lab_pin.sym} 5780 20 0 0 {name=l114 lab=AMPB}
C {lab_pin.sym} 5980 20 0 0 {name=l115 lab=DHIB}
C {lab_pin.sym} 5820 -280 2 0 {name=l116 lab=VDD}
C {lab_pin.sym} 5820 -160 2 0 {name=l117 lab=VDD}
C {lab_pin.sym} 5820 20 2 0 {name=l118 lab=VSS}
C {lab_pin.sym} 6020 20 2 0 {name=l119 lab=VSS}
C {lab_pin.sym} 6320 -310 2 0 {name=l120 lab=VREFP}
C {lab_pin.sym} 6280 -280 0 0 {name=l121 lab=pgCBN}
C {lab_pin.sym} 6320 -280 2 0 {name=l122 lab=VDD}
N 6320 -250 6320 -10 {lab=CBN}
N 6320 -130 6400 -130 {lab=CBN}
C {lab_pin.sym} 6400 -130 2 0 {name=l123 lab=CBN}
C {lab_pin.sym} 6280 20 0 0 {name=l124 lab=ngCBN}
C {lab_pin.sym} 6320 20 2 0 {name=l125 lab=VSS}
C {lab_pin.sym} 6320 50 2 0 {name=l126 lab=VREFN}
T {devices as for CAP} 5360 440 0 0 0.2 0.2 {}
