v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_bias: bias tree from IBIAS (20 uA into the pin). IBIAS flows through R1 into a wide-swing cascoded NMOS diode of
two 10 uA units: the pin is the cascode gate line, ng the mirror gate line. Each VBP line is a cascoded 10 uA unit into a
diode pfet W=2 L=0.5, decoupled to VDD. VBN is a nfet diode fed from the internal PMOS line pg. VCMI = 10 uA x R3, buffered
by a replica NMOS follower pair. PD=1 opens every source switch, pulls VBP1-6 and pg to VDD and VBN, VCMI to 0.} -40 -940 0 0 0.35 0.35 {}
C {iopin.sym} -340 -720 0 0 {name=p1 lab=VDD}
C {iopin.sym} -340 -680 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -620 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -300 -580 0 0 {name=p4 lab=PD}
C {opin.sym} 4000 -640 0 0 {name=p5 lab=VBP1}
C {opin.sym} 4000 -600 0 0 {name=p6 lab=VBP2}
C {opin.sym} 4000 -560 0 0 {name=p7 lab=VBP3}
C {opin.sym} 4000 -520 0 0 {name=p8 lab=VBP4}
C {opin.sym} 4000 -480 0 0 {name=p9 lab=VBP5}
C {opin.sym} 4000 -440 0 0 {name=p10 lab=VBP6}
C {opin.sym} 4000 -400 0 0 {name=p11 lab=VBN}
C {opin.sym} 4000 -360 0 0 {name=p12 lab=VCMI}
N 0 -500 3900 -500 {lab=VDD}
C {lab_pin.sym} 0 -500 0 0 {name=l1 lab=VDD}
N 0 500 3900 500 {lab=VSS}
C {lab_pin.sym} 0 500 0 0 {name=l2 lab=VSS}

T {PD inverter} 40 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 -500 120 -330 {lab=VDD}
N 120 -270 120 -150 {lab=PDB}
C {lab_wire.sym} 120 -210 0 0 {name=l3 lab=PDB}
N 120 -90 120 500 {lab=VSS}
C {lab_pin.sym} 80 -300 0 0 {name=l4 lab=PD}
C {lab_pin.sym} 80 -120 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 120 -300 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 120 -120 2 0 {name=l7 lab=VSS}
T {PDB drives 13 source
switches, ~1 ns edge} 150 -250 0 0 0.2 0.2 {}

T {input: IBIAS into R1 and the cascoded diode} 400 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -300 0 0 {name=R1 L=16 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -150 0 0 {name=MC0A,MC0B W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M0A,M0B W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 150 0 0 {name=MS0A,MS0B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -330 2 0 {name=l8 lab=IBIAS}
C {lab_pin.sym} 480 -300 0 0 {name=l9 lab=VSS}
N 500 -270 500 -180 {lab=ng}
C {lab_wire.sym} 500 -225 0 0 {name=l10 lab=ng}
N 500 -120 500 -30 {lab=c0}
C {lab_wire.sym} 500 -75 0 0 {name=l11 lab=c0}
N 500 30 500 120 {lab=s0}
C {lab_wire.sym} 500 75 0 0 {name=l12 lab=s0}
N 500 180 500 500 {lab=VSS}
C {lab_pin.sym} 460 -150 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 460 150 0 0 {name=l15 lab=PDB}
C {lab_pin.sym} 500 -150 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} 500 0 2 0 {name=l17 lab=VSS}
C {lab_pin.sym} 500 150 2 0 {name=l18 lab=VSS}
T {15 kohm: the cascode gate sits 0.3 V above ng} 530 -280 0 0 0.2 0.2 {}
T {cascode, 2 units} 530 -110 0 0 0.2 0.2 {}
T {mirror, 2 x 10 uA: the W=1 L=0.5
unit of every branch} 530 40 0 0 0.2 0.2 {}
T {source switches: ~3 mV, equal
in every branch; open the pin in PD} 530 190 0 0 0.2 0.2 {}

T {VBP1-6: one branch a line} 900 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MC[1:6] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M[1:6] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MS[1:6] W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -380 0 0 {name=MP[1:6] W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=MU[1:6] W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -230 0 0 {name=CV[1:6] W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1020 -500 1020 -410 {lab=VDD}
N 1220 -500 1220 -410 {lab=VDD}
N 1020 -350 1020 -180 {lab=VBP1,VBP2,VBP3,VBP4,VBP5,VBP6}
C {lab_wire.sym} 1020 -250 0 0 {name=l19 lab=VBP1,VBP2,VBP3,VBP4,VBP5,VBP6}
N 980 -380 960 -380 {lab=VBP1,VBP2,VBP3,VBP4,VBP5,VBP6}
N 960 -380 960 -320 {lab=VBP1,VBP2,VBP3,VBP4,VBP5,VBP6}
N 960 -320 1020 -320 {lab=VBP1,VBP2,VBP3,VBP4,VBP5,VBP6}
N 1220 -350 1220 -300 {lab=VBP1,VBP2,VBP3,VBP4,VBP5,VBP6}
N 1020 -300 1400 -300 {lab=VBP1,VBP2,VBP3,VBP4,VBP5,VBP6}
N 1400 -300 1400 -260 {lab=VBP1,VBP2,VBP3,VBP4,VBP5,VBP6}
C {lab_pin.sym} 1400 -200 2 0 {name=l20 lab=VDD}
N 1020 -120 1020 -30 {lab=c1,c2,c3,c4,c5,c6}
C {lab_wire.sym} 1020 -75 0 0 {name=l21 lab=c1,c2,c3,c4,c5,c6}
N 1020 30 1020 120 {lab=s1,s2,s3,s4,s5,s6}
C {lab_wire.sym} 1020 75 0 0 {name=l22 lab=s1,s2,s3,s4,s5,s6}
N 1020 180 1020 500 {lab=VSS}
C {lab_pin.sym} 1180 -380 0 0 {name=l23 lab=PDB}
C {lab_pin.sym} 980 -150 0 0 {name=l24 lab=IBIAS}
C {lab_pin.sym} 980 0 0 0 {name=l25 lab=ng}
C {lab_pin.sym} 980 150 0 0 {name=l26 lab=PDB}
C {lab_pin.sym} 1020 -380 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 -380 2 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1020 -150 2 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1020 0 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1020 150 2 0 {name=l31 lab=VSS}
T {reference diode at 10 uA,
gm ~65 uS} 860 -470 0 0 0.2 0.2 {}
T {PD: VBP to VDD} 1250 -350 0 0 0.2 0.2 {}
T {~0.6 pF: a 10 fC kick < 12 mV;
wake-up < 120 ns} 1430 -190 0 0 0.2 0.2 {}
T {cascode: Vds as the input's} 1050 -110 0 0 0.2 0.2 {}
T {mirror unit, 10 uA} 1050 40 0 0 0.2 0.2 {}
T {source switch} 1050 190 0 0 0.2 0.2 {}

T {internal PMOS line pg} 1640 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -150 0 0 {name=MC7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MS7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -380 0 0 {name=MPG W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -380 0 0 {name=MUG W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1720 -500 1720 -410 {lab=VDD}
N 1920 -500 1920 -410 {lab=VDD}
N 1720 -350 1720 -180 {lab=pg}
C {lab_wire.sym} 1720 -250 0 0 {name=l32 lab=pg}
N 1680 -380 1660 -380 {lab=pg}
N 1660 -380 1660 -320 {lab=pg}
N 1660 -320 1720 -320 {lab=pg}
N 1920 -350 1920 -300 {lab=pg}
N 1720 -300 1920 -300 {lab=pg}
N 1720 -120 1720 -30 {lab=c7}
C {lab_wire.sym} 1720 -75 0 0 {name=l33 lab=c7}
N 1720 30 1720 120 {lab=s7}
C {lab_wire.sym} 1720 75 0 0 {name=l34 lab=s7}
N 1720 180 1720 500 {lab=VSS}
C {lab_pin.sym} 1880 -380 0 0 {name=l35 lab=PDB}
C {lab_pin.sym} 1680 -150 0 0 {name=l36 lab=IBIAS}
C {lab_pin.sym} 1680 0 0 0 {name=l37 lab=ng}
C {lab_pin.sym} 1680 150 0 0 {name=l38 lab=PDB}
C {lab_pin.sym} 1720 -380 2 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1920 -380 2 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1720 -150 2 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1720 0 2 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1720 150 2 0 {name=l43 lab=VSS}
T {10 uA diode: W=8 keeps pg above
the cascode at ss; L=1 for ro} 1560 -470 0 0 0.2 0.2 {}
T {PD: pg to VDD} 1950 -350 0 0 0.2 0.2 {}
T {as a VBP branch} 1750 40 0 0 0.2 0.2 {}

T {VBN} 2240 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -380 0 0 {name=MPN W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -150 0 0 {name=MN0 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -150 0 0 {name=MDN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 -200 0 0 {name=CVN W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2320 -500 2320 -410 {lab=VDD}
N 2320 -350 2320 -180 {lab=VBN}
N 2280 -150 2260 -150 {lab=VBN}
N 2260 -150 2260 -220 {lab=VBN}
N 2260 -220 2320 -220 {lab=VBN}
N 2320 -260 2520 -260 {lab=VBN}
N 2520 -260 2520 -180 {lab=VBN}
N 2520 -260 2650 -260 {lab=VBN}
N 2650 -260 2650 -230 {lab=VBN}
C {lab_pin.sym} 2650 -260 2 0 {name=l44 lab=VBN}
N 2320 -120 2320 500 {lab=VSS}
N 2520 -120 2520 500 {lab=VSS}
C {lab_pin.sym} 2650 -170 2 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2280 -380 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 2480 -150 0 0 {name=l47 lab=PD}
C {lab_pin.sym} 2320 -380 2 0 {name=l48 lab=VDD}
C {lab_pin.sym} 2320 -150 2 0 {name=l49 lab=VSS}
C {lab_pin.sym} 2520 -150 2 0 {name=l50 lab=VSS}
T {10 uA copy of pg} 2350 -340 0 0 0.2 0.2 {}
T {reference diode
W=1 L=0.5 at 10 uA} 2350 -100 0 0 0.2 0.2 {}
T {PD: VBN to 0} 2550 -100 0 0 0.2 0.2 {}
T {~0.5 pF, tau ~5 ns} 2680 -150 0 0 0.2 0.2 {}

T {VCMI: replica and follower} 2940 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -380 0 0 {name=MPR W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -150 0 0 {name=MNR W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 3020 0 0 0 {name=R3 L=43 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -150 0 0 {name=MDR W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -380 0 0 {name=MNO[1:2] W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=M8A,M8B W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 150 0 0 {name=MS8A,MS8B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=MDC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -100 0 0 {name=CM[1:4] W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3020 -500 3020 -410 {lab=VDD}
N 3020 -350 3020 -180 {lab=gr}
C {lab_wire.sym} 3020 -300 0 0 {name=l51 lab=gr}
N 2980 -150 2960 -150 {lab=gr}
N 2960 -150 2960 -220 {lab=gr}
N 2960 -220 3020 -220 {lab=gr}
N 3020 -260 3220 -260 {lab=gr}
N 3220 -260 3220 -180 {lab=gr}
N 3020 -120 3020 -30 {lab=nr}
C {lab_wire.sym} 3020 -75 0 0 {name=l52 lab=nr}
N 3020 30 3020 500 {lab=VSS}
N 3220 -120 3220 500 {lab=VSS}
C {lab_pin.sym} 2980 -380 0 0 {name=l53 lab=pg}
C {lab_pin.sym} 3180 -150 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 3000 0 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 3020 -380 2 0 {name=l56 lab=VDD}
C {lab_pin.sym} 3020 -150 2 0 {name=l57 lab=VSS}
C {lab_pin.sym} 3220 -150 2 0 {name=l58 lab=VSS}
N 3420 -500 3420 -410 {lab=VDD}
N 3420 -350 3420 -30 {lab=VCMI}
N 3420 -200 3800 -200 {lab=VCMI}
N 3620 -200 3620 -130 {lab=VCMI}
N 3800 -200 3800 -130 {lab=VCMI}
C {lab_pin.sym} 3800 -200 2 0 {name=l59 lab=VCMI}
N 3420 30 3420 120 {lab=s8}
C {lab_wire.sym} 3420 75 0 0 {name=l60 lab=s8}
N 3420 180 3420 500 {lab=VSS}
N 3620 -70 3620 500 {lab=VSS}
C {lab_pin.sym} 3800 -70 2 0 {name=l61 lab=VSS}
C {lab_pin.sym} 3380 -380 0 0 {name=l62 lab=gr}
C {lab_pin.sym} 3380 0 0 0 {name=l63 lab=ng}
C {lab_pin.sym} 3380 150 0 0 {name=l64 lab=PDB}
C {lab_pin.sym} 3580 -100 0 0 {name=l65 lab=PD}
C {lab_pin.sym} 3420 -380 2 0 {name=l66 lab=VSS}
C {lab_pin.sym} 3420 0 2 0 {name=l67 lab=VSS}
C {lab_pin.sym} 3420 150 2 0 {name=l68 lab=VSS}
C {lab_pin.sym} 3620 -100 2 0 {name=l69 lab=VSS}
T {10 uA copy of pg} 3050 -340 0 0 0.2 0.2 {}
T {replica of the follower
unit: VCMI = V(nr)} 3050 -100 0 0 0.2 0.2 {}
T {40 kohm: 0.40 V at 10 uA} 3050 40 0 0 0.2 0.2 {}
T {PD: gate to 0} 3250 -100 0 0 0.2 0.2 {}
T {follower, 2 x 10 uA:
1/gm ~2.5 kohm} 3450 -470 0 0 0.2 0.2 {}
T {sink, 2 units, no cascode} 3450 40 0 0 0.2 0.2 {}
T {sink switches} 3450 190 0 0 0.2 0.2 {}
T {PD: VCMI to 0} 3650 -50 0 0 0.2 0.2 {}
T {4 units, ~7 pF:
reset kick < 10 mV} 3830 -60 0 0 0.2 0.2 {}
