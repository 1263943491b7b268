v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weipa_ota_a: switching opamp for stages 1-2. Folded-cascode PMOS-lvt first stage; NMOS common-source output stage whose
PMOS and NMOS each reach one output node OUT a side through a drain power switch; Miller Cc with nulling resistor from G1
to OUT; outputs split after OUT by identical lvt transmission-gate units (FB 4, CF 4, CA 2, CB 2, CM 1 a side) that carry
only their plates' charge; switched-capacitor CMFB. ON=VDD/ONB=0 amplifies; ON=0 draws no current.} -40 -1040 0 0 0.35 0.35 {}
C {iopin.sym} -340 -820 0 0 {name=p1 lab=VDD}
C {iopin.sym} -340 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -720 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -680 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -640 0 0 {name=p5 lab=ON}
C {ipin.sym} -300 -600 0 0 {name=p6 lab=ONB}
C {ipin.sym} -300 -560 0 0 {name=p7 lab=VBP}
C {ipin.sym} -300 -520 0 0 {name=p8 lab=VBN}
C {ipin.sym} -300 -480 0 0 {name=p9 lab=VREFP}
C {ipin.sym} -300 -440 0 0 {name=p10 lab=VREFN}
C {opin.sym} 5400 -520 0 0 {name=p11 lab=OFBP}
C {opin.sym} 5400 -480 0 0 {name=p12 lab=OFBN}
C {opin.sym} 5400 -440 0 0 {name=p13 lab=OCFP}
C {opin.sym} 5400 -400 0 0 {name=p14 lab=OCFN}
C {opin.sym} 5400 -360 0 0 {name=p15 lab=OCAP}
C {opin.sym} 5400 -320 0 0 {name=p16 lab=OCAN}
C {opin.sym} 5400 -280 0 0 {name=p17 lab=OCBP}
C {opin.sym} 5400 -240 0 0 {name=p18 lab=OCBN}
N 0 -600 5300 -600 {lab=VDD}
C {lab_pin.sym} 0 -600 0 0 {name=l1 lab=VDD}
N 0 600 5300 600 {lab=VSS}
C {lab_pin.sym} 0 600 0 0 {name=l2 lab=VSS}

T {input pair and tail} 860 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -480 0 0 {name=MT W=10 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -380 0 0 {name=MST W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -220 0 1 {name=M1 W=40 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -220 0 0 {name=M2 W=40 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -600 1020 -510 {lab=VDD}
N 1020 -450 1020 -410 {lab=t1}
C {lab_wire.sym} 1020 -430 0 0 {name=l3 lab=t1}
N 1020 -350 1020 -300 {lab=tail}
N 920 -300 1080 -300 {lab=tail}
C {lab_wire.sym} 960 -300 0 0 {name=l4 lab=tail}
N 920 -300 920 -250 {lab=tail}
N 1080 -300 1080 -250 {lab=tail}
C {lab_pin.sym} 980 -480 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 980 -380 0 0 {name=l6 lab=ONB}
C {lab_pin.sym} 1020 -480 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 1020 -380 2 0 {name=l8 lab=VDD}
C {lab_pin.sym} 880 -220 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 1120 -220 2 0 {name=l10 lab=INP}
C {lab_pin.sym} 920 -220 2 0 {name=l11 lab=tail}
C {lab_pin.sym} 1080 -220 0 0 {name=l12 lab=tail}
N 920 -190 920 -60 {lab=FP}
N 620 -60 920 -60 {lab=FP}
N 1080 -190 1080 -60 {lab=FN}
N 1080 -60 1380 -60 {lab=FN}
T {tail 50 uA: 10/2 of the VBP reference} 1050 -540 0 0 0.2 0.2 {}
T {tail power switch, Vsd < 10 mV} 1050 -345 0 0 0.2 0.2 {}
T {lvt pair, 25 uA a side, gm1 0.33 mS;
own well at the source; INP turns the N-side fold} 860 -150 0 0 0.2 0.2 {}

T {fold, side P} 480 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MKP W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MSKP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MCP W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -480 0 0 {name=MUP W=5 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=MSUP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 -600 620 -510 {lab=VDD}
N 620 -450 620 -410 {lab=uP}
C {lab_wire.sym} 620 -430 0 0 {name=l13 lab=uP}
N 620 -350 620 -230 {lab=G1P}
C {lab_wire.sym} 620 -290 0 0 {name=l14 lab=G1P}
N 620 -170 620 70 {lab=FP}
C {lab_wire.sym} 620 -120 0 0 {name=l15 lab=FP}
N 620 130 620 190 {lab=kP}
C {lab_wire.sym} 620 160 0 0 {name=l16 lab=kP}
N 620 250 620 600 {lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l17 lab=CMS}
C {lab_pin.sym} 580 220 0 0 {name=l18 lab=ON}
C {lab_pin.sym} 580 -200 0 0 {name=l19 lab=VCN}
C {lab_pin.sym} 580 -480 0 0 {name=l20 lab=VBP}
C {lab_pin.sym} 580 -380 0 0 {name=l21 lab=ONB}
C {lab_pin.sym} 620 100 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 620 220 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -200 2 0 {name=l24 lab=VSS}
C {lab_pin.sym} 620 -480 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 620 -380 2 0 {name=l26 lab=VDD}
T {fold sink 50 uA,
density of MNP} 420 30 0 0 0.2 0.2 {}
T {sink switch; off,
FP keeps its level} 420 250 0 0 0.2 0.2 {}
T {cascode 25 uA,
FP at ~0.45 V} 420 -160 0 0 0.2 0.2 {}
T {fold source 25 uA} 420 -540 0 0 0.2 0.2 {}
T {fold-source switch} 420 -340 0 0 0.2 0.2 {}

T {first-stage CM sense} 760 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 150 0 0 {name=CKP W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 150 0 0 {name=RCP L=720 mult=1 model=res_high_po_0p35 spiceprefix=X}

T {fold, side N} 1300 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 1 {name=MKN W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 1 {name=MSKN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 1 {name=MCN W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -480 0 1 {name=MUN W=5 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -380 0 1 {name=MSUN W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 150 0 0 {name=CKN W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 150 0 0 {name=RCN L=720 mult=1 model=res_high_po_0p35 spiceprefix=X}
N 1380 -600 1380 -510 {lab=VDD}
N 1380 -450 1380 -410 {lab=uN}
C {lab_wire.sym} 1380 -430 0 0 {name=l27 lab=uN}
N 1380 -350 1380 -230 {lab=G1N}
C {lab_wire.sym} 1380 -290 0 0 {name=l28 lab=G1N}
N 1380 -170 1380 70 {lab=FN}
C {lab_wire.sym} 1380 -120 0 0 {name=l29 lab=FN}
N 1380 130 1380 190 {lab=kN}
C {lab_wire.sym} 1380 160 0 0 {name=l30 lab=kN}
N 1380 250 1380 600 {lab=VSS}
C {lab_pin.sym} 1420 100 2 0 {name=l31 lab=CMS}
C {lab_pin.sym} 1420 220 2 0 {name=l32 lab=ON}
C {lab_pin.sym} 1420 -200 2 0 {name=l33 lab=VCN}
C {lab_pin.sym} 1420 -480 2 0 {name=l34 lab=VBP}
C {lab_pin.sym} 1420 -380 2 0 {name=l35 lab=ONB}
C {lab_pin.sym} 1380 100 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1380 220 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1380 -200 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1380 -480 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1380 -380 0 0 {name=l40 lab=VDD}
T {as side P} 1450 -160 0 0 0.2 0.2 {}
N 820 120 820 90 {lab=G1P}
N 920 120 920 90 {lab=G1P}
N 820 90 920 90 {lab=G1P}
C {lab_pin.sym} 820 90 0 0 {name=l41 lab=G1P}
N 1080 120 1080 90 {lab=G1N}
N 1180 120 1180 90 {lab=G1N}
N 1080 90 1180 90 {lab=G1N}
C {lab_pin.sym} 1180 90 2 0 {name=l42 lab=G1N}
N 820 180 820 220 {lab=CMS}
N 920 180 920 220 {lab=CMS}
N 1080 180 1080 220 {lab=CMS}
N 1180 180 1180 220 {lab=CMS}
N 820 220 1180 220 {lab=CMS}
C {lab_wire.sym} 1000 220 0 0 {name=l43 lab=CMS}
C {lab_pin.sym} 800 150 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1160 150 0 0 {name=l45 lab=VSS}
T {~800 kohm and ~60 fF a side:
the G1 average drives the sink gates} 800 250 0 0 0.2 0.2 {}

T {cascode bias} 80 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -480 0 0 {name=MPB W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -380 0 0 {name=MSB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MDB W=1.68 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MSBN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -200 0 0 {name=CB W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 220 -600 220 -510 {lab=VDD}
N 220 -450 220 -410 {lab=cb1}
C {lab_wire.sym} 220 -430 0 0 {name=l46 lab=cb1}
N 220 -350 220 -230 {lab=VCN}
N 180 -200 160 -200 {lab=VCN}
N 160 -200 160 -280 {lab=VCN}
N 160 -280 220 -280 {lab=VCN}
N 220 -300 360 -300 {lab=VCN}
N 360 -300 360 -230 {lab=VCN}
C {lab_pin.sym} 360 -300 2 0 {name=l47 lab=VCN}
N 220 -170 220 -110 {lab=cb2}
C {lab_wire.sym} 220 -140 0 0 {name=l48 lab=cb2}
N 220 -50 220 600 {lab=VSS}
C {lab_pin.sym} 180 -480 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 180 -380 0 0 {name=l50 lab=ONB}
C {lab_pin.sym} 180 -80 0 0 {name=l51 lab=ON}
C {lab_pin.sym} 220 -480 2 0 {name=l52 lab=VDD}
C {lab_pin.sym} 220 -380 2 0 {name=l53 lab=VDD}
C {lab_pin.sym} 220 -200 2 0 {name=l54 lab=VSS}
C {lab_pin.sym} 220 -80 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 360 -170 2 0 {name=l56 lab=VSS}
T {20 uA: VCN recovers fast} 40 -540 0 0 0.2 0.2 {}
T {switch (top)} 40 -340 0 0 0.2 0.2 {}
T {long diode: cascode Vgs
+ sink Vds} 40 -150 0 0 0.2 0.2 {}
T {switch (bottom): off,
VCN holds on CB} 40 -30 0 0 0.2 0.2 {}
T {50 fF hold} 380 -160 0 0 0.2 0.2 {}

T {output stage, side P} 1700 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 340 0 0 {name=MNP W=9 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 220 0 0 {name=SNP W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -480 0 0 {name=MPP W=22 L=0.5 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -380 0 0 {name=SPP W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1920 -600 1920 -510 {lab=VDD}
N 1920 -450 1920 -410 {lab=dpP}
C {lab_wire.sym} 1920 -430 0 0 {name=l57 lab=dpP}
N 1920 -350 1920 190 {lab=OUTP}
N 1920 -200 2000 -200 {lab=OUTP}
C {lab_pin.sym} 2000 -200 2 0 {name=l58 lab=OUTP}
N 1920 250 1920 310 {lab=dnP}
C {lab_wire.sym} 1920 280 0 0 {name=l59 lab=dnP}
N 1920 370 1920 600 {lab=VSS}
C {lab_pin.sym} 1880 340 0 0 {name=l60 lab=G1P}
C {lab_pin.sym} 1880 220 0 0 {name=l61 lab=ON}
C {lab_pin.sym} 1880 -480 0 0 {name=l62 lab=VC}
C {lab_pin.sym} 1880 -380 0 0 {name=l63 lab=ONB}
C {lab_pin.sym} 1920 340 2 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1920 220 2 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1920 -480 2 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1920 -380 2 0 {name=l67 lab=VDD}
T {output NMOS ~130 uA,
gm2 ~1.2 mS} 1950 380 0 0 0.2 0.2 {}
T {drain switch: triode
at low outputs} 1950 150 0 0 0.2 0.2 {}
T {source ~140 uA, gate on VC;
stays on VDD while off} 1950 -545 0 0 0.2 0.2 {}
T {drain switch: dp below
VDD-0.4 V at ss} 1950 -340 0 0 0.2 0.2 {}

T {output stage, side N} 2300 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 340 0 0 {name=MNN W=9 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 220 0 0 {name=SNN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -480 0 0 {name=MPN W=22 L=0.5 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -380 0 0 {name=SPN W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2520 -600 2520 -510 {lab=VDD}
N 2520 -450 2520 -410 {lab=dpN}
C {lab_wire.sym} 2520 -430 0 0 {name=l68 lab=dpN}
N 2520 -350 2520 190 {lab=OUTN}
N 2520 -200 2600 -200 {lab=OUTN}
C {lab_pin.sym} 2600 -200 2 0 {name=l69 lab=OUTN}
N 2520 250 2520 310 {lab=dnN}
C {lab_wire.sym} 2520 280 0 0 {name=l70 lab=dnN}
N 2520 370 2520 600 {lab=VSS}
C {lab_pin.sym} 2480 340 0 0 {name=l71 lab=G1N}
C {lab_pin.sym} 2480 220 0 0 {name=l72 lab=ON}
C {lab_pin.sym} 2480 -480 0 0 {name=l73 lab=VC}
C {lab_pin.sym} 2480 -380 0 0 {name=l74 lab=ONB}
C {lab_pin.sym} 2520 340 2 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2520 220 2 0 {name=l76 lab=VSS}
C {lab_pin.sym} 2520 -480 2 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2520 -380 2 0 {name=l78 lab=VDD}
T {as side P} 2550 380 0 0 0.2 0.2 {}

T {split outputs, side P} 3060 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -400 0 0 {name=TFBP[1:4]N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -400 0 0 {name=TFBP[1:4]P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -260 0 0 {name=TCFP[1:4]N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -260 0 0 {name=TCFP[1:4]P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -120 0 0 {name=TCAP[1:2]N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -120 0 0 {name=TCAP[1:2]P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 20 0 0 {name=TCBP[1:2]N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 20 0 0 {name=TCBP[1:2]P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 160 0 0 {name=TCMP1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 160 0 0 {name=TCMP1P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 -430 2 0 {name=l79 lab=OFBP}
C {lab_pin.sym} 3120 -290 2 0 {name=l80 lab=OCFP}
C {lab_pin.sym} 3120 -150 2 0 {name=l81 lab=OCAP}
C {lab_pin.sym} 3120 -10 2 0 {name=l82 lab=OCBP}
C {lab_pin.sym} 3120 130 2 0 {name=l83 lab=OCMP}
C {lab_pin.sym} 3320 -370 2 0 {name=l84 lab=OFBP}
C {lab_pin.sym} 3320 -230 2 0 {name=l85 lab=OCFP}
C {lab_pin.sym} 3320 -90 2 0 {name=l86 lab=OCAP}
C {lab_pin.sym} 3320 50 2 0 {name=l87 lab=OCBP}
C {lab_pin.sym} 3320 190 2 0 {name=l88 lab=OCMP}
C {lab_pin.sym} 3080 -400 0 0 {name=l89 lab=ON}
C {lab_pin.sym} 3080 -260 0 0 {name=l90 lab=ON}
C {lab_pin.sym} 3080 -120 0 0 {name=l91 lab=ON}
C {lab_pin.sym} 3080 20 0 0 {name=l92 lab=ON}
C {lab_pin.sym} 3080 160 0 0 {name=l93 lab=ON}
C {lab_pin.sym} 3280 -400 0 0 {name=l94 lab=ONB}
C {lab_pin.sym} 3280 -260 0 0 {name=l95 lab=ONB}
C {lab_pin.sym} 3280 -120 0 0 {name=l96 lab=ONB}
C {lab_pin.sym} 3280 20 0 0 {name=l97 lab=ONB}
C {lab_pin.sym} 3280 160 0 0 {name=l98 lab=ONB}
C {lab_pin.sym} 3120 -370 2 0 {name=l99 lab=OUTP}
C {lab_pin.sym} 3120 -230 2 0 {name=l100 lab=OUTP}
C {lab_pin.sym} 3120 -90 2 0 {name=l101 lab=OUTP}
C {lab_pin.sym} 3120 50 2 0 {name=l102 lab=OUTP}
C {lab_pin.sym} 3120 190 2 0 {name=l103 lab=OUTP}
C {lab_pin.sym} 3320 -430 2 0 {name=l104 lab=OUTP}
C {lab_pin.sym} 3320 -290 2 0 {name=l105 lab=OUTP}
C {lab_pin.sym} 3320 -150 2 0 {name=l106 lab=OUTP}
C {lab_pin.sym} 3320 -10 2 0 {name=l107 lab=OUTP}
C {lab_pin.sym} 3320 130 2 0 {name=l108 lab=OUTP}
C {lab_pin.sym} 3120 -400 2 0 {name=l109 lab=VSS}
C {lab_pin.sym} 3120 -260 2 0 {name=l110 lab=VSS}
C {lab_pin.sym} 3120 -120 2 0 {name=l111 lab=VSS}
C {lab_pin.sym} 3120 20 2 0 {name=l112 lab=VSS}
C {lab_pin.sym} 3120 160 2 0 {name=l113 lab=VSS}
C {lab_pin.sym} 3320 -400 2 0 {name=l114 lab=OUTP}
C {lab_pin.sym} 3320 -260 2 0 {name=l115 lab=OUTP}
C {lab_pin.sym} 3320 -120 2 0 {name=l116 lab=OUTP}
C {lab_pin.sym} 3320 20 2 0 {name=l117 lab=OUTP}
C {lab_pin.sym} 3320 160 2 0 {name=l118 lab=OUTP}
T {FB: 4 units, own Cf} 3440 -410 0 0 0.2 0.2 {}
T {CF: 4 units, next Cf
and two comparators} 3440 -270 0 0 0.2 0.2 {}
T {CA: 2 units, next Cs_a} 3440 -130 0 0 0.2 0.2 {}
T {CB: 2 units, next Cs_b} 3440 10 0 0 0.2 0.2 {}
T {CM: 1 unit, CMFB capacitor} 3440 150 0 0 0.2 0.2 {}
T {Identical lvt units carry only their plate's charge, so each plate
equals OUT at the end of the phase. 2/6 um unit: Ron <= 2.5 kohm
at ss; the PMOS well sits on OUT (no body effect).} 3060 260 0 0 0.2 0.2 {}

T {split outputs, side N} 3860 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 -400 0 0 {name=TFBN[1:4]N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -400 0 0 {name=TFBN[1:4]P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 -260 0 0 {name=TCFN[1:4]N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -260 0 0 {name=TCFN[1:4]P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 -120 0 0 {name=TCAN[1:2]N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -120 0 0 {name=TCAN[1:2]P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 20 0 0 {name=TCBN[1:2]N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 20 0 0 {name=TCBN[1:2]P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 160 0 0 {name=TCMN1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 160 0 0 {name=TCMN1P W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 -430 2 0 {name=l119 lab=OFBN}
C {lab_pin.sym} 3920 -290 2 0 {name=l120 lab=OCFN}
C {lab_pin.sym} 3920 -150 2 0 {name=l121 lab=OCAN}
C {lab_pin.sym} 3920 -10 2 0 {name=l122 lab=OCBN}
C {lab_pin.sym} 3920 130 2 0 {name=l123 lab=OCMN}
C {lab_pin.sym} 4120 -370 2 0 {name=l124 lab=OFBN}
C {lab_pin.sym} 4120 -230 2 0 {name=l125 lab=OCFN}
C {lab_pin.sym} 4120 -90 2 0 {name=l126 lab=OCAN}
C {lab_pin.sym} 4120 50 2 0 {name=l127 lab=OCBN}
C {lab_pin.sym} 4120 190 2 0 {name=l128 lab=OCMN}
C {lab_pin.sym} 3880 -400 0 0 {name=l129 lab=ON}
C {lab_pin.sym} 3880 -260 0 0 {name=l130 lab=ON}
C {lab_pin.sym} 3880 -120 0 0 {name=l131 lab=ON}
C {lab_pin.sym} 3880 20 0 0 {name=l132 lab=ON}
C {lab_pin.sym} 3880 160 0 0 {name=l133 lab=ON}
C {lab_pin.sym} 4080 -400 0 0 {name=l134 lab=ONB}
C {lab_pin.sym} 4080 -260 0 0 {name=l135 lab=ONB}
C {lab_pin.sym} 4080 -120 0 0 {name=l136 lab=ONB}
C {lab_pin.sym} 4080 20 0 0 {name=l137 lab=ONB}
C {lab_pin.sym} 4080 160 0 0 {name=l138 lab=ONB}
C {lab_pin.sym} 3920 -370 2 0 {name=l139 lab=OUTN}
C {lab_pin.sym} 3920 -230 2 0 {name=l140 lab=OUTN}
C {lab_pin.sym} 3920 -90 2 0 {name=l141 lab=OUTN}
C {lab_pin.sym} 3920 50 2 0 {name=l142 lab=OUTN}
C {lab_pin.sym} 3920 190 2 0 {name=l143 lab=OUTN}
C {lab_pin.sym} 4120 -430 2 0 {name=l144 lab=OUTN}
C {lab_pin.sym} 4120 -290 2 0 {name=l145 lab=OUTN}
C {lab_pin.sym} 4120 -150 2 0 {name=l146 lab=OUTN}
C {lab_pin.sym} 4120 -10 2 0 {name=l147 lab=OUTN}
C {lab_pin.sym} 4120 130 2 0 {name=l148 lab=OUTN}
C {lab_pin.sym} 3920 -400 2 0 {name=l149 lab=VSS}
C {lab_pin.sym} 3920 -260 2 0 {name=l150 lab=VSS}
C {lab_pin.sym} 3920 -120 2 0 {name=l151 lab=VSS}
C {lab_pin.sym} 3920 20 2 0 {name=l152 lab=VSS}
C {lab_pin.sym} 3920 160 2 0 {name=l153 lab=VSS}
C {lab_pin.sym} 4120 -400 2 0 {name=l154 lab=OUTN}
C {lab_pin.sym} 4120 -260 2 0 {name=l155 lab=OUTN}
C {lab_pin.sym} 4120 -120 2 0 {name=l156 lab=OUTN}
C {lab_pin.sym} 4120 20 2 0 {name=l157 lab=OUTN}
C {lab_pin.sym} 4120 160 2 0 {name=l158 lab=OUTN}
T {as side P} 4240 -410 0 0 0.2 0.2 {}

T {Miller compensation} 1640 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 -60 0 0 {name=RZP L=8 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 0 3 0 {name=CCP W=8.9 L=8.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 -60 0 0 {name=RZN L=8 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 0 3 0 {name=CCN W=8.9 L=8.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1740 -90 0 0 {name=l159 lab=G1P}
C {lab_pin.sym} 1720 -60 0 0 {name=l160 lab=VSS}
N 1740 -30 1740 0 {lab=zP}
N 1740 0 1810 0 {lab=zP}
C {lab_wire.sym} 1780 0 0 0 {name=l161 lab=zP}
N 1870 0 1920 0 {lab=OUTP}
C {lab_pin.sym} 2340 -90 0 0 {name=l162 lab=G1N}
C {lab_pin.sym} 2320 -60 0 0 {name=l163 lab=VSS}
N 2340 -30 2340 0 {lab=zN}
N 2340 0 2410 0 {lab=zN}
C {lab_wire.sym} 2380 0 0 0 {name=l164 lab=zN}
N 2470 0 2520 0 {lab=OUTN}
T {Rz ~9 kohm: LHP zero
on the output pole} 1640 40 0 0 0.2 0.2 {}
T {Cc ~160 fF} 1800 -50 0 0 0.2 0.2 {}

T {switched-capacitor CMFB, refreshed while off} 4540 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -300 0 0 {name=CMP W=7.8 L=7.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 -300 0 0 {name=CMN W=7.8 L=7.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4580 -100 0 0 {name=SRP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4780 -100 0 0 {name=SRN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -300 0 0 {name=SRCN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -300 0 0 {name=SRCP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4600 -330 4600 -380 {lab=VC}
N 4800 -330 4800 -380 {lab=VC}
N 4600 -380 5020 -380 {lab=VC}
N 5020 -380 5020 -330 {lab=VC}
C {lab_pin.sym} 4600 -380 0 0 {name=l165 lab=VC}
C {lab_pin.sym} 4600 -270 2 0 {name=l166 lab=OCMP}
N 4800 -270 4800 -130 {lab=OCMN}
C {lab_wire.sym} 4800 -200 0 0 {name=l167 lab=OCMN}
C {lab_pin.sym} 4600 -130 2 0 {name=l168 lab=VREFP}
C {lab_pin.sym} 4600 -70 2 0 {name=l169 lab=OCMP}
C {lab_pin.sym} 4560 -100 0 0 {name=l170 lab=ON}
C {lab_pin.sym} 4600 -100 2 0 {name=l171 lab=VDD}
C {lab_pin.sym} 4800 -70 2 0 {name=l172 lab=VREFN}
C {lab_pin.sym} 4760 -100 0 0 {name=l173 lab=ONB}
C {lab_pin.sym} 4800 -100 2 0 {name=l174 lab=VSS}
C {lab_pin.sym} 4980 -300 0 0 {name=l175 lab=ONB}
C {lab_pin.sym} 5020 -300 2 0 {name=l176 lab=VSS}
C {lab_pin.sym} 5020 -270 2 0 {name=l177 lab=VBP}
C {lab_pin.sym} 5220 -330 2 0 {name=l178 lab=VBP}
C {lab_pin.sym} 5180 -300 0 0 {name=l179 lab=ON}
C {lab_pin.sym} 5220 -300 2 0 {name=l180 lab=VDD}
C {lab_pin.sym} 5220 -270 2 0 {name=l181 lab=VC}
T {CM sense caps ~120 fF against VC's ~250 fF:
CM crossover >= 1/3 of the differential one} 4540 -500 0 0 0.2 0.2 {}
T {OCMP to VREFP
while off} 4540 -30 0 0 0.2 0.2 {}
T {OCMN to VREFN
while off} 4740 -30 0 0 0.2 0.2 {}
T {VC to VBP while off: the caps
store VBP - VREFP/VREFN} 4960 -240 0 0 0.2 0.2 {}
T {in PD, VC follows VBP = VDD} 5160 -350 0 0 0.2 0.2 {}
