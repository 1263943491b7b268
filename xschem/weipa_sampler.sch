v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_sampler: bootstrapped NMOS input sampler, one side. One boost circuit drives the gates G of three switches
from VIN to stage 1's Cf, Cs_a and Cs_b plates. CK=0: G held at 0, CB charged to VDD. CK=VDD: CB sits between
VIN and G, so Vgs ~0.92 VDD whatever VIN. Between clock edges no pair of terminals sees more than VDD; no static current.
CB's bottom plate reaches VIN through a transmission gate that opens before M1 grounds BOT (OFF = CK low and
CKB high), so the turn-off draws no charge from VIN while G is still high.} -40 -640 0 0 0.35 0.35 {}
C {iopin.sym} -280 -460 0 0 {name=p1 lab=VDD}
C {iopin.sym} -280 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -340 0 0 {name=p3 lab=VIN}
C {ipin.sym} -240 -300 0 0 {name=p4 lab=CK}
C {ipin.sym} -240 -260 0 0 {name=p5 lab=CKB}
C {opin.sym} 2080 -60 0 0 {name=p6 lab=OCF}
C {opin.sym} 2080 -20 0 0 {name=p7 lab=OCA}
C {opin.sym} 2080 20 0 0 {name=p8 lab=OCB}
N -40 -300 2000 -300 {lab=VDD}
C {lab_pin.sym} -40 -300 0 0 {name=l1 lab=VDD}
N -40 300 2000 300 {lab=VSS}
C {lab_pin.sym} -40 300 0 0 {name=l2 lab=VSS}

T {switches} 1480 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSF W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MSA W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MSB W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1440 -100 1920 -100 {lab=VIN}
C {lab_pin.sym} 1440 -100 0 0 {name=l3 lab=VIN}
N 1520 -100 1520 -30 {lab=VIN}
N 1720 -100 1720 -30 {lab=VIN}
N 1920 -100 1920 -30 {lab=VIN}
C {lab_pin.sym} 1480 0 0 0 {name=l4 lab=G}
C {lab_pin.sym} 1680 0 0 0 {name=l5 lab=G}
C {lab_pin.sym} 1880 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 1520 0 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 1720 0 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1920 0 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1520 30 2 0 {name=l10 lab=OCF}
C {lab_pin.sym} 1720 30 2 0 {name=l11 lab=OCA}
C {lab_pin.sym} 1920 30 2 0 {name=l12 lab=OCB}
T {Cf (250 fF): ~50 ohm at ss} 1430 60 0 0 0.2 0.2 {}
T {Cs_a (125 fF): <= 150 ohm} 1630 90 0 0 0.2 0.2 {}
T {Cs_b, as MSA} 1830 60 0 0 0.2 0.2 {}

T {boost capacitor} -20 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -60 0 0 {name=CB W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 -300 120 -230 {lab=VDD}
N 120 -170 120 -90 {lab=TOP}
C {lab_pin.sym} 120 -90 2 0 {name=l13 lab=TOP}
C {lab_pin.sym} 80 -200 0 0 {name=l14 lab=G}
C {lab_pin.sym} 120 -200 2 0 {name=l15 lab=TOP}
N 120 -30 120 70 {lab=BOT}
C {lab_pin.sym} 120 -30 2 0 {name=l16 lab=BOT}
N 120 130 120 300 {lab=VSS}
C {lab_pin.sym} 80 100 0 0 {name=l17 lab=OFF}
C {lab_pin.sym} 120 100 2 0 {name=l18 lab=VSS}
N 320 -30 320 20 {lab=BOT}
N 120 20 320 20 {lab=BOT}
C {lab_pin.sym} 320 -90 2 0 {name=l19 lab=VX}
C {lab_pin.sym} 280 -60 0 0 {name=l20 lab=G}
C {lab_pin.sym} 320 -60 2 0 {name=l21 lab=VSS}
T {~1.2 pF: ~12x the G node} 150 -20 0 0 0.2 0.2 {}
T {BOT to 0 when off; wide, so G falls with BOT} 150 140 0 0 0.2 0.2 {}
T {TOP to VDD when off; well on TOP} 150 -160 0 0 0.2 0.2 {}
T {BOT to VIN when on, through MTN/MTP} 350 -20 0 0 0.2 0.2 {}

T {gate drive} 580 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=M6G W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 -300 620 -230 {lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 620 -200 2 0 {name=l23 lab=VDD}
N 620 -170 620 -100 {lab=NX}
N 820 -170 820 -100 {lab=NX}
N 620 -100 960 -100 {lab=NX}
N 960 -200 960 -100 {lab=NX}
N 960 -200 980 -200 {lab=NX}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=NX}
N 720 -100 720 10 {lab=NX}
N 920 -100 920 10 {lab=NX}
C {lab_pin.sym} 820 -230 2 0 {name=l25 lab=TOP}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=G}
C {lab_pin.sym} 820 -200 2 0 {name=l27 lab=TOP}
C {lab_pin.sym} 1020 -230 2 0 {name=l28 lab=TOP}
C {lab_pin.sym} 1020 -200 2 0 {name=l29 lab=TOP}
C {lab_pin.sym} 1020 -170 2 0 {name=l30 lab=G}
C {lab_pin.sym} 680 40 0 0 {name=l31 lab=CK}
C {lab_pin.sym} 720 40 2 0 {name=l32 lab=VSS}
C {lab_pin.sym} 720 70 2 0 {name=l33 lab=BOT}
C {lab_pin.sym} 880 40 0 0 {name=l34 lab=G}
C {lab_pin.sym} 920 40 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 920 70 2 0 {name=l36 lab=BOT}
T {TOP to G when on: Vsg = VDD} 1050 -140 0 0 0.2 0.2 {}
T {start: NX to BOT, beats M7} 630 110 0 0 0.2 0.2 {}
T {holds NX = BOT once G is boosted} 830 140 0 0 0.2 0.2 {}
T {NX follows TOP once G is low; small} 850 -290 0 0 0.2 0.2 {}
T {holds NX at VDD when off} 560 -150 0 0 0.2 0.2 {}

T {gate pull-down} 1080 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M3C W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 2 0 {name=l37 lab=G}
C {lab_pin.sym} 1080 0 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1120 0 2 0 {name=l39 lab=VSS}
N 1120 30 1120 130 {lab=gm}
N 1120 80 1320 80 {lab=gm}
N 1320 -170 1320 80 {lab=gm}
C {lab_pin.sym} 1320 80 2 0 {name=l40 lab=gm}
N 1120 190 1120 300 {lab=VSS}
C {lab_pin.sym} 1080 160 0 0 {name=l41 lab=CKB}
C {lab_pin.sym} 1120 160 2 0 {name=l42 lab=VSS}
N 1320 -300 1320 -230 {lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l43 lab=CKB}
C {lab_pin.sym} 1320 -200 2 0 {name=l44 lab=VDD}
T {cascode: its drain-gate sees only VIN} 1150 30 0 0 0.2 0.2 {}
T {G to 0 in ~1 ns; half of M1} 1150 200 0 0 0.2 0.2 {}
T {holds the cascode source at VDD when on} 1350 -140 0 0 0.2 0.2 {}

T {break before make} -20 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 520 0 0 {name=MTN W=16 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 490 2 0 {name=l45 lab=VIN}
C {lab_pin.sym} 80 520 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 120 520 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 120 550 2 0 {name=l48 lab=VX}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MTP W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 2 0 {name=l49 lab=VIN}
C {lab_pin.sym} 280 520 0 0 {name=l50 lab=CKB}
C {lab_pin.sym} 320 520 2 0 {name=l51 lab=VDD}
C {lab_pin.sym} 320 550 2 0 {name=l52 lab=VX}
T {VIN to M4 while CK is high; lvt and wide: standard-Vt left BOT 9-23 mV short} 20 580 0 0 0.2 0.2 {}
T {of VIN at mid-rail, ss, 1.62 V, -20 C; no path between supplies} 20 600 0 0 0.2 0.2 {}
T {wide: passes VIN up to 1.15 V at ss, 1.62 V} 220 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 2 0 {name=l53 lab=VDD}
C {lab_pin.sym} 620 480 2 0 {name=l54 lab=VDD}
C {lab_pin.sym} 580 480 0 0 {name=l55 lab=CKB}
C {lab_pin.sym} 580 600 0 0 {name=l56 lab=CKB}
C {lab_pin.sym} 620 600 2 0 {name=l57 lab=VSS}
C {lab_pin.sym} 620 630 2 0 {name=l58 lab=VSS}
N 620 510 620 570 {lab=CKBN}
C {lab_pin.sym} 620 540 2 0 {name=l59 lab=CKBN}
T {CKB inverted} 640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=MOP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 540 0 0 {name=MOP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=MON1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 660 0 0 {name=MON2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 410 2 0 {name=l60 lab=VDD}
C {lab_pin.sym} 920 440 2 0 {name=l61 lab=VDD}
C {lab_pin.sym} 880 440 0 0 {name=l62 lab=CK}
N 920 470 920 510 {lab=OFFM}
C {lab_pin.sym} 920 490 2 0 {name=l72 lab=OFFM}
C {lab_pin.sym} 920 540 2 0 {name=l63 lab=VDD}
C {lab_pin.sym} 880 540 0 0 {name=l64 lab=CKBN}
N 920 570 920 630 {lab=OFF}
N 920 600 1120 600 {lab=OFF}
N 1120 600 1120 630 {lab=OFF}
C {lab_pin.sym} 1120 600 2 0 {name=l65 lab=OFF}
C {lab_pin.sym} 880 660 0 0 {name=l66 lab=CK}
C {lab_pin.sym} 1080 660 0 0 {name=l67 lab=CKBN}
C {lab_pin.sym} 920 660 2 0 {name=l68 lab=VSS}
C {lab_pin.sym} 920 690 2 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1120 660 2 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1120 690 2 0 {name=l71 lab=VSS}
T {OFF = NOR(CK, CKBN): M1 on only once CK is low, off before CK rises} 760 720 0 0 0.2 0.2 {}
T {NMOS hold OFF against M1's gate-drain kick} 760 750 0 0 0.2 0.2 {}
