v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_sampler: written by tools/mksch.py from xschem/src/weipa_sampler.cell; edit that table, not this sheet.
Bootstrapped NMOS input sampler, one side: one boost circuit drives the gates G of three switches from VIN to
stage 1's Cf, Cs_a and Cs_b plates (OCF, OCA, OCB). CK=0 (CKB=VDD): G held at 0 through a cascode, the boost
capacitor CB charged to VDD (TOP=VDD, BOT=0). CK=VDD: CB is put between VIN and G (BOT=VIN, G=TOP), so
Vgs ~0.92 VDD whatever VIN. Every gate-source, gate-drain and drain-source pair stays <= VDD; the PMOS wells
ride on TOP. Switch widths follow the plate sizes (equal Ron*C, matched tracking). No static current.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VIN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=CK}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CKB}
C {opin.sym} -400 200 0 0 {name=p6 lab=OCF}
C {opin.sym} -400 240 0 0 {name=p7 lab=OCA}
C {opin.sym} -400 280 0 0 {name=p8 lab=OCB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSF W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MSF_D lab=VIN}
C {lab_pin.sym} -20 0 2 0 {name=l_MSF_G lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l_MSF_S lab=OCF}
C {lab_pin.sym} 20 0 0 0 {name=l_MSF_B lab=VSS}
T {Cf switch (250 fF): ~50 ohm at ss/1.62 V/-20 C, Ron*C matched to MSA/MSB} 90 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MSA W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l_MSA_D lab=VIN}
C {lab_pin.sym} 680 0 2 0 {name=l_MSA_G lab=G}
C {lab_pin.sym} 720 30 0 0 {name=l_MSA_S lab=OCA}
C {lab_pin.sym} 720 0 0 0 {name=l_MSA_B lab=VSS}
T {Cs_a switch (125 fF): <= 150 ohm over 0.6-1.2 V at ss/1.62 V/-20 C} 790 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MSB W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MSB_D lab=VIN}
C {lab_pin.sym} 1380 0 2 0 {name=l_MSB_G lab=G}
C {lab_pin.sym} 1420 30 0 0 {name=l_MSB_S lab=OCB}
C {lab_pin.sym} 1420 0 0 0 {name=l_MSB_B lab=VSS}
T {Cs_b switch (125 fF), as MSA} 1490 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CB W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 230 2 0 {name=l_CB_c0 lab=TOP}
C {lab_pin.sym} 0 290 0 0 {name=l_CB_c1 lab=BOT}
T {boost capacitor ~1.2 pF: ~12x the G node (~100 fF of gates and junctions), boost ~0.92 VDD} 90 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l_M1_D lab=BOT}
C {lab_pin.sym} 680 260 2 0 {name=l_M1_G lab=CKB}
C {lab_pin.sym} 720 290 0 0 {name=l_M1_S lab=VSS}
C {lab_pin.sym} 720 260 0 0 {name=l_M1_B lab=VSS}
T {off phase: BOT to 0; wide so BOT (and TOP) fall with G at the off edge, keeping TOP-G <= VDD} 790 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 260 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l_M2_D lab=TOP}
C {lab_pin.sym} 1380 260 2 0 {name=l_M2_G lab=G}
C {lab_pin.sym} 1420 230 0 0 {name=l_M2_S lab=VDD}
C {lab_pin.sym} 1420 260 0 0 {name=l_M2_B lab=TOP}
T {off phase: TOP to VDD (gate at G=0); on phase gate=G=TOP so it is off; well on TOP} 1490 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_M4_D lab=VIN}
C {lab_pin.sym} -20 520 2 0 {name=l_M4_G lab=G}
C {lab_pin.sym} 20 550 0 0 {name=l_M4_S lab=BOT}
C {lab_pin.sym} 20 520 0 0 {name=l_M4_B lab=VSS}
T {on phase: BOT to VIN (Vgs = boost); carries CB's charge from VIN in ~1 ns} 90 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 520 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 550 0 0 {name=l_M5_D lab=G}
C {lab_pin.sym} 680 520 2 0 {name=l_M5_G lab=NX}
C {lab_pin.sym} 720 490 0 0 {name=l_M5_S lab=TOP}
C {lab_pin.sym} 720 520 0 0 {name=l_M5_B lab=TOP}
T {on phase: TOP to G; its gate NX sits at BOT=VIN so Vsg = VDD exactly} 790 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l_M6_D lab=NX}
C {lab_pin.sym} 1380 520 2 0 {name=l_M6_G lab=CK}
C {lab_pin.sym} 1420 550 0 0 {name=l_M6_S lab=BOT}
C {lab_pin.sym} 1420 520 0 0 {name=l_M6_B lab=VSS}
T {start: CK pulls NX to BOT (still 0) and turns M5 on, overpowering M7} 1490 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M6G W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l_M6G_D lab=NX}
C {lab_pin.sym} -20 780 2 0 {name=l_M6G_G lab=G}
C {lab_pin.sym} 20 810 0 0 {name=l_M6G_S lab=BOT}
C {lab_pin.sym} 20 780 0 0 {name=l_M6G_B lab=VSS}
T {keeps NX = BOT = VIN once G is boosted (M6 alone cuts off above VDD-Vt)} 90 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 780 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 810 0 0 {name=l_M7_D lab=NX}
C {lab_pin.sym} 680 780 2 0 {name=l_M7_G lab=G}
C {lab_pin.sym} 720 750 0 0 {name=l_M7_S lab=TOP}
C {lab_pin.sym} 720 780 0 0 {name=l_M7_B lab=TOP}
T {once G is low: NX follows TOP (M5 off while TOP is still above VDD at the off edge); small, so M6 wins at the on edge} 790 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 780 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 810 0 0 {name=l_M8_D lab=NX}
C {lab_pin.sym} 1380 780 2 0 {name=l_M8_G lab=CK}
C {lab_pin.sym} 1420 750 0 0 {name=l_M8_S lab=VDD}
C {lab_pin.sym} 1420 780 0 0 {name=l_M8_B lab=VDD}
T {off phase: holds NX at VDD against the G fall coupling through M5 (without it NX dips below 0, M5 reopens and TOP never recharges); off at the on edge} 1490 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M3C W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l_M3C_D lab=G}
C {lab_pin.sym} -20 1040 2 0 {name=l_M3C_G lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=l_M3C_S lab=gm}
C {lab_pin.sym} 20 1040 0 0 {name=l_M3C_B lab=VSS}
T {cascode of the G pull-down: its drain-gate sees only VIN while G is boosted} 90 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1040 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 0 {name=l_M3_D lab=gm}
C {lab_pin.sym} 680 1040 2 0 {name=l_M3_G lab=CKB}
C {lab_pin.sym} 720 1070 0 0 {name=l_M3_S lab=VSS}
C {lab_pin.sym} 720 1040 0 0 {name=l_M3_B lab=VSS}
T {off phase: G to 0 in ~1 ns; half the width of M1 so BOT (and G with it) falls first, easing M3C at the off edge} 790 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1040 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l_M9_D lab=gm}
C {lab_pin.sym} 1380 1040 2 0 {name=l_M9_G lab=CKB}
C {lab_pin.sym} 1420 1010 0 0 {name=l_M9_S lab=VDD}
C {lab_pin.sym} 1420 1040 0 0 {name=l_M9_B lab=VDD}
T {on phase: holds the cascode's source at VDD, so M3C's drain-source is G-VDD = VIN (not VIN+Vt > VDD)} 1490 1080 0 0 0.18 0.18 {}
