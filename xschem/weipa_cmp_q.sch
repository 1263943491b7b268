v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_cmp_q: StrongARM latch comparator with a quarter-width reference pair. The pull is W (INP-INN) + W/4 (RP-RN),
so Q trips at INP-INN = -(RP-RN)/4 (+125 mV with RP/RN on VREFN/VREFP). CLK high evaluates, low precharges.
Two identical NOR2 buffers feed a NOR SR latch that holds Q/QB through precharge; PD=1 clears it (Q=0, QB=VDD).
No static current in precharge, after the decision or in PD.} -40 -740 0 0 0.35 0.35 {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -520 0 0 {name=p2 lab=VSS}
C {ipin.sym} -260 -440 0 0 {name=p3 lab=INP}
C {ipin.sym} -260 -400 0 0 {name=p4 lab=INN}
C {ipin.sym} -260 -360 0 0 {name=p5 lab=RP}
C {ipin.sym} -260 -320 0 0 {name=p6 lab=RN}
C {ipin.sym} -260 -280 0 0 {name=p7 lab=CLK}
C {ipin.sym} -260 -240 0 0 {name=p8 lab=PD}
C {opin.sym} 2960 -80 0 0 {name=p9 lab=Q}
C {opin.sym} 2960 -40 0 0 {name=p10 lab=QB}
N -40 -400 2800 -400 {lab=VDD}
C {lab_pin.sym} -40 -400 0 0 {name=l1 lab=VDD}
N -40 400 2800 400 {lab=VSS}
C {lab_pin.sym} -40 400 0 0 {name=l2 lab=VSS}

T {input pair, reference pair and clocked tail} -20 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MT W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MIP[1:4] W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MIN[1:4] W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MRP1 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MRN1 W=1.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 280 100 0 0 {name=l4 lab=RP}
C {lab_pin.sym} 480 100 0 0 {name=l5 lab=RN}
C {lab_pin.sym} 680 100 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 120 100 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 520 100 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 720 100 2 0 {name=l10 lab=VSS}
N 120 70 120 20 {lab=xp}
N 320 70 320 20 {lab=xp}
N 120 20 320 20 {lab=xp}
C {lab_pin.sym} 120 20 0 0 {name=l11 lab=xp}
N 520 70 520 20 {lab=xn}
N 720 70 720 20 {lab=xn}
N 520 20 720 20 {lab=xn}
C {lab_pin.sym} 720 20 2 0 {name=l12 lab=xn}
N 120 130 120 180 {lab=tail}
N 320 130 320 180 {lab=tail}
N 520 130 520 180 {lab=tail}
N 720 130 720 180 {lab=tail}
N 120 180 720 180 {lab=tail}
N 420 180 420 230 {lab=tail}
C {lab_pin.sym} 120 180 0 0 {name=l13 lab=tail}
N 420 290 420 400 {lab=VSS}
C {lab_pin.sym} 380 260 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 420 260 2 0 {name=l15 lab=VSS}
T {4 units: ~12 fF at INP; L=0.5 keeps
the pull square-law} 140 140 0 0 0.2 0.2 {}
T {reference unit, the same unit:
the 1:4 weight tracks} 340 200 0 0 0.2 0.2 {}
T {mirror of MRP1} 540 140 0 0 0.2 0.2 {}
T {mirror of MIP} 740 140 0 0 0.2 0.2 {}
T {clocked tail, Ron ~50 ohm} 450 300 0 0 0.2 0.2 {}

T {latch and precharge} -20 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=MLP W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -120 0 0 {name=MLN W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -280 0 0 {name=MPP W=2 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 0 {name=MPN W=2 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=MRO1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 0 {name=MRO2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -120 0 0 {name=MRX1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -120 0 0 {name=MRX2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 -90 320 20 {lab=xp}
N 520 -90 520 20 {lab=xn}
N 320 -250 320 -150 {lab=on}
N 520 -250 520 -150 {lab=op}
C {lab_pin.sym} 320 -150 2 0 {name=l16 lab=on}
C {lab_pin.sym} 520 -150 2 0 {name=l17 lab=op}
C {lab_pin.sym} 280 -120 0 0 {name=l18 lab=op}
C {lab_pin.sym} 480 -120 0 0 {name=l19 lab=on}
C {lab_pin.sym} 320 -120 2 0 {name=l20 lab=VSS}
C {lab_pin.sym} 520 -120 2 0 {name=l21 lab=VSS}
N 320 -400 320 -310 {lab=VDD}
N 520 -400 520 -310 {lab=VDD}
C {lab_pin.sym} 280 -280 0 0 {name=l22 lab=op}
C {lab_pin.sym} 480 -280 0 0 {name=l23 lab=on}
C {lab_pin.sym} 320 -280 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 520 -280 2 0 {name=l25 lab=VDD}
N 120 -400 120 -310 {lab=VDD}
N 720 -400 720 -310 {lab=VDD}
C {lab_pin.sym} 120 -250 2 0 {name=l26 lab=on}
C {lab_pin.sym} 720 -250 2 0 {name=l27 lab=op}
C {lab_pin.sym} 80 -280 0 0 {name=l28 lab=CLK}
C {lab_pin.sym} 680 -280 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} 120 -280 2 0 {name=l30 lab=VDD}
C {lab_pin.sym} 720 -280 2 0 {name=l31 lab=VDD}
C {lab_pin.sym} 120 -150 2 0 {name=l32 lab=VDD}
C {lab_pin.sym} 720 -150 2 0 {name=l33 lab=VDD}
N 120 -90 120 20 {lab=xp}
N 720 -90 720 20 {lab=xn}
C {lab_pin.sym} 80 -120 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 680 -120 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} 120 -120 2 0 {name=l36 lab=VDD}
C {lab_pin.sym} 720 -120 2 0 {name=l37 lab=VDD}
T {2/0.3 um for offset} 340 -80 0 0 0.2 0.2 {}
T {mirror of MLP} 540 -80 0 0 0.2 0.2 {}
T {restores the loser to VDD;
area of MLP} 340 -240 0 0 0.2 0.2 {}
T {mirror of MPP} 540 -230 0 0 0.2 0.2 {}
T {precharge of on} 140 -220 0 0 0.2 0.2 {}
T {precharge of op} 740 -220 0 0 0.2 0.2 {}
T {precharge of xp:
no hysteresis} 140 -60 0 0 0.2 0.2 {}
T {precharge of xn} 740 -80 0 0 0.2 0.2 {}

T {set buffer S = NOR(on, PD)} 1060 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MSN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MSN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -160 0 0 {name=MSP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -280 0 0 {name=MSP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}

T {reset buffer R = NOR(op, PD)} 1460 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MTN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MTN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -160 0 0 {name=MTP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -280 0 0 {name=MTP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}

T {SR latch, PD clears Q} 1880 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MQN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MQN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MQN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -330 0 0 {name=MQP1 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -240 0 0 {name=MQP2 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -150 0 0 {name=MQP3 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MBN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -280 0 0 {name=MBP1 W=1.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -160 0 0 {name=MBP2 W=1.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}

N 1120 -400 1120 -310 {lab=VDD}
N 1120 -250 1120 -190 {lab=sb1}
C {lab_wire.sym} 1120 -220 0 0 {name=l78 lab=sb1}
N 1120 -130 1120 -30 {lab=sset}
N 1120 -80 1320 -80 {lab=sset}
N 1320 -80 1320 -30 {lab=sset}
C {lab_pin.sym} 1320 -80 2 0 {name=l38 lab=sset}
N 1120 30 1120 400 {lab=VSS}
N 1320 30 1320 400 {lab=VSS}
C {lab_pin.sym} 1080 -280 0 0 {name=l39 lab=PD}
C {lab_pin.sym} 1080 -160 0 0 {name=l40 lab=on}
C {lab_pin.sym} 1080 0 0 0 {name=l41 lab=on}
C {lab_pin.sym} 1280 0 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 1120 -280 2 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1120 -160 2 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1120 0 2 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1320 0 2 0 {name=l46 lab=VSS}
T {on's only load, equal to MTN1} 1150 40 0 0 0.2 0.2 {}
T {PD holds S low} 1350 40 0 0 0.2 0.2 {}
T {S rises in ~0.1 ns} 1150 -120 0 0 0.2 0.2 {}

N 1520 -400 1520 -310 {lab=VDD}
N 1520 -250 1520 -190 {lab=rb1}
C {lab_wire.sym} 1520 -220 0 0 {name=l79 lab=rb1}
N 1520 -130 1520 -30 {lab=srst}
N 1520 -80 1720 -80 {lab=srst}
N 1720 -80 1720 -30 {lab=srst}
C {lab_pin.sym} 1720 -80 2 0 {name=l47 lab=srst}
N 1520 30 1520 400 {lab=VSS}
N 1720 30 1720 400 {lab=VSS}
C {lab_pin.sym} 1480 -280 0 0 {name=l48 lab=PD}
C {lab_pin.sym} 1480 -160 0 0 {name=l49 lab=op}
C {lab_pin.sym} 1480 0 0 0 {name=l50 lab=op}
C {lab_pin.sym} 1680 0 0 0 {name=l51 lab=PD}
C {lab_pin.sym} 1520 -280 2 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1520 -160 2 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1520 0 2 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1720 0 2 0 {name=l55 lab=VSS}
T {mirror of the set buffer} 1550 40 0 0 0.2 0.2 {}

N 1920 -400 1920 -360 {lab=VDD}
N 1920 -300 1920 -270 {lab=q1}
C {lab_wire.sym} 1920 -285 0 0 {name=l80 lab=q1}
N 1920 -210 1920 -180 {lab=q2}
C {lab_wire.sym} 1920 -195 0 0 {name=l81 lab=q2}
N 1920 -120 1920 -30 {lab=Q}
N 1920 -80 2320 -80 {lab=Q}
N 2120 -80 2120 -30 {lab=Q}
N 2320 -80 2320 -30 {lab=Q}
C {lab_pin.sym} 2320 -80 2 0 {name=l56 lab=Q}
N 1920 30 1920 400 {lab=VSS}
N 2120 30 2120 400 {lab=VSS}
N 2320 30 2320 400 {lab=VSS}
C {lab_pin.sym} 1880 -330 0 0 {name=l57 lab=PD}
C {lab_pin.sym} 1880 -240 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 1880 -150 0 0 {name=l59 lab=srst}
C {lab_pin.sym} 1920 -330 2 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1920 -240 2 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1920 -150 2 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1880 0 0 0 {name=l63 lab=srst}
C {lab_pin.sym} 2080 0 0 0 {name=l64 lab=QB}
C {lab_pin.sym} 2280 0 0 0 {name=l65 lab=PD}
C {lab_pin.sym} 1920 0 2 0 {name=l66 lab=VSS}
C {lab_pin.sym} 2120 0 2 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2320 0 2 0 {name=l68 lab=VSS}
T {Q = NOR3(R, QB, PD): 3-PMOS stack,
2.5 um each, Q rises in ~0.3 ns} 2040 -280 0 0 0.2 0.2 {}
T {pulls 15 fF in ~0.1 ns} 1950 40 0 0 0.2 0.2 {}
T {feedback} 2150 40 0 0 0.2 0.2 {}
T {PD clears Q} 2350 40 0 0 0.2 0.2 {}

N 2520 -400 2520 -310 {lab=VDD}
N 2520 -250 2520 -190 {lab=b1}
C {lab_wire.sym} 2520 -220 0 0 {name=l82 lab=b1}
N 2520 -130 2520 -30 {lab=QB}
N 2520 -80 2720 -80 {lab=QB}
N 2720 -80 2720 -30 {lab=QB}
C {lab_pin.sym} 2720 -80 2 0 {name=l69 lab=QB}
N 2520 30 2520 400 {lab=VSS}
N 2720 30 2720 400 {lab=VSS}
C {lab_pin.sym} 2480 -280 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 2480 -160 0 0 {name=l71 lab=sset}
C {lab_pin.sym} 2480 0 0 0 {name=l72 lab=sset}
C {lab_pin.sym} 2680 0 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 2520 -280 2 0 {name=l74 lab=VDD}
C {lab_pin.sym} 2520 -160 2 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2520 0 2 0 {name=l76 lab=VSS}
C {lab_pin.sym} 2720 0 2 0 {name=l77 lab=VSS}
T {QB = NOR2(S, Q): 1.7 um stack,
QB rises in ~0.3 ns} 2560 -240 0 0 0.2 0.2 {}
T {S sets Q} 2550 40 0 0 0.2 0.2 {}
T {feedback} 2750 40 0 0 0.2 0.2 {}
