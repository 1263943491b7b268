* stb bench (draft)
.include ../spice/weipa_stage_a.spice
.include ../spice/weipa_stage_b.spice
.include ../spice/weipa_flash.spice
vvdd vdd 0 {vdd}
* static control levels through 50 ohm: hi = VDD, lo = 0
vhi hi0 0 {vdd}
rhi hi0 hi 50
rlo lo 0 50
* IBIAS: 20 uA from a bench pfet mirror on its own supply (as the bias bench)
vbsup vbsup 0 {vdd}
ibref bd 0 20u
xmbd bd bd vbsup vbsup sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
xmbo ibias bd vbsup vbsup sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
xbias vdd 0 ibias lo vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbn vcmi weipa_bias
* references and VCM through 50 ohm, with the core's on-chip decoupling (10 pF on each reference, 4 pF on VCM)
vrp rp 0 1.15
rrp rp vrefp 50
vrn rn 0 0.65
rrn rn vrefn 50
vcm cm 0 0.9
rcm cm vcm 50
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xdrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=8
* converter inputs at VCM through 200 ohm (stage 1's samplers are off)
vip ip 0 0.9
rip ip vinp 200
vin in 0 0.9
rin in vinn 200

* ======== opamp 1 (weipa_ota_a) amplifying: stage 1 = weipa_mdac_a (Cf 250 fF, Cs_a = Cs_b = 125 fF a side)
xo1 vdd 0 b1xp b1xn hi lo vbp1 vbn vrefp vrefn b1fbp b1fbn b1nfp b1nfn b1nap b1nan b1nbp b1nbn weipa_ota_a
* probe at the feedback branch: series source (opamp pin b1fb* to the Cf plate b1cf*), shunt current into the pin
vp1p b1cfp b1fbp dc 0 ac 0
ip1p 0 b1fbp dc 0 ac 0
vp1n b1cfn b1fbn dc 0 ac 0
ip1n 0 b1fbn dc 0 ac 0
* CMFB loop (Blackman): common-mode current into both feedback branches; cx1 on VC: 1e-30 F live, 1 F held
ic1p 0 b1fbp dc 0 ac 0
ic1n 0 b1fbn dc 0 ac 0
cx1 xo1.vc vdd 1e-30
* own capacitor array and switches: RST=0, AMP=VDD, AMPB=0; digit 0 (DHI=0, DLO=VDD): P side Cs_a to VREFP, Cs_b to VREFN
xm1 vdd 0 vrefp vrefn vcmi b1xp b1xn b1cfp b1cfn b1cap b1can b1cbp b1cbn lo hi lo lo hi hi lo weipa_mdac_a
* stage 1's plates: the two bootstrapped samplers, off (CK=0, CKB=VDD), inputs at VCM through 200 ohm
xsp1 vdd 0 vinp lo hi b1cfp b1cap b1cbp weipa_sampler
xsn1 vdd 0 vinn lo hi b1cfn b1can b1cbn weipa_sampler
* estimated wire loads of stage 1 (as in weipa_stage_a): summing nodes 2 fF, next stage's plates 6 fF
cwx1p b1xp 0 2f
cwx1n b1xn 0 2f
cwo1nfp b1nfp 0 6f
cwo1nfn b1nfn 0 6f
cwo1nap b1nap 0 6f
cwo1nan b1nan 0 6f
cwo1nbp b1nbp 0 6f
cwo1nbn b1nbn 0 6f
* the next stage, sampling: RST=VDD (its summing nodes at VCMI), AMP=0, LAT=0, PD=VDD; its opamp's
* branches (off) face stage 3's plates, here at VCM
xn1 vdd 0 vrefp vrefn vcmi vbp2 vbn b1nfp b1nfn b1nfp b1nfn b1nap b1nan b1nbp b1nbn
+ hi lo hi lo hi vcm vcm vcm vcm vcm vcm b1dh b1dl weipa_stage_a
* DC network (review R6): R = 0.2 s / C across Cf and each Cs half, in series with the sampled VCM - VCMI
rd1fp b1cfp b1qfp 8e+11
ed1fp b1qfp b1xp vcm vcmi 1
rd1ap b1cap b1qap 1.6e+12
ed1ap b1qap b1xp vcm vcmi 1
rd1bp b1cbp b1qbp 1.6e+12
ed1bp b1qbp b1xp vcm vcmi 1
rd1fn b1cfn b1qfn 8e+11
ed1fn b1qfn b1xn vcm vcmi 1
rd1an b1can b1qan 1.6e+12
ed1an b1qan b1xn vcm vcmi 1
rd1bn b1cbn b1qbn 1.6e+12
ed1bn b1qbn b1xn vcm vcmi 1
* CMFB capacitors (60 fF each) hold VBP - VREFP and VBP - VREFN from their refresh: R*C = 0.1 ms
rdm1p xo1.vc b1qmp 1.667e+09
edm1p b1qmp xo1.ocmp vbp1 vrefp 1
rdm1n xo1.vc b1qmn 1.667e+09
edm1n b1qmn xo1.ocmn vbp1 vrefn 1

* ======== opamp 2 (weipa_ota_a) amplifying: stage 2 = weipa_mdac_a (Cf 250 fF, Cs_a = Cs_b = 125 fF a side)
xo2 vdd 0 b2xp b2xn hi lo vbp2 vbn vrefp vrefn b2fbp b2fbn b2nfp b2nfn b2nap b2nan b2nbp b2nbn weipa_ota_a
* probe at the feedback branch: series source (opamp pin b2fb* to the Cf plate b2cf*), shunt current into the pin
vp2p b2cfp b2fbp dc 0 ac 0
ip2p 0 b2fbp dc 0 ac 0
vp2n b2cfn b2fbn dc 0 ac 0
ip2n 0 b2fbn dc 0 ac 0
* CMFB loop (Blackman): common-mode current into both feedback branches; cx2 on VC: 1e-30 F live, 1 F held
ic2p 0 b2fbp dc 0 ac 0
ic2n 0 b2fbn dc 0 ac 0
cx2 xo2.vc vdd 1e-30
* own capacitor array and switches: RST=0, AMP=VDD, AMPB=0; digit 0 (DHI=0, DLO=VDD): P side Cs_a to VREFP, Cs_b to VREFN
xm2 vdd 0 vrefp vrefn vcmi b2xp b2xn b2cfp b2cfn b2cap b2can b2cbp b2cbn lo hi lo lo hi hi lo weipa_mdac_a
* own comparators on the Cf plates (the stage's comparator inputs), precharged and cleared (CLK=0, PD=VDD)
xch2 vdd 0 b2cfp b2cfn vrefn vrefp lo hi b2qh b2qhb weipa_cmp_q
xcl2 vdd 0 b2cfp b2cfn vrefp vrefn lo hi b2ql b2qlb weipa_cmp_q
* the previous opamp (off: ON=0, ONB=VDD) whose branches are this stage's plates; its summing nodes at VCMI,
* its own feedback branch at VCM (the previous stage samples)
xq2 vdd 0 vcmi vcmi lo hi vbp1 vbn vrefp vrefn vcm vcm b2cfp b2cfn b2cap b2can b2cbp b2cbn weipa_ota_a
* estimated wire loads of the previous stage's routes to this array (as in weipa_stage_a: 6 fF each)
cwp2cfp b2cfp 0 6f
cwp2cfn b2cfn 0 6f
cwp2cap b2cap 0 6f
cwp2can b2can 0 6f
cwp2cbp b2cbp 0 6f
cwp2cbn b2cbn 0 6f
* estimated wire loads of stage 2 (as in weipa_stage_a): summing nodes 2 fF, next stage's plates 6 fF
cwx2p b2xp 0 2f
cwx2n b2xn 0 2f
cwo2nfp b2nfp 0 6f
cwo2nfn b2nfn 0 6f
cwo2nap b2nap 0 6f
cwo2nan b2nan 0 6f
cwo2nbp b2nbp 0 6f
cwo2nbn b2nbn 0 6f
* the next stage, sampling: RST=VDD (its summing nodes at VCMI), AMP=0, LAT=0, PD=VDD; its opamp's
* branches (off) face stage 4's plates, here at VCM
xn2 vdd 0 vrefp vrefn vcmi vbp3 vbn b2nfp b2nfn b2nfp b2nfn b2nap b2nan b2nbp b2nbn
+ hi lo hi lo hi vcm vcm vcm vcm vcm vcm b2dh b2dl weipa_stage_b
* DC network (review R6): R = 0.2 s / C across Cf and each Cs half, in series with the sampled VCM - VCMI
rd2fp b2cfp b2qfp 8e+11
ed2fp b2qfp b2xp vcm vcmi 1
rd2ap b2cap b2qap 1.6e+12
ed2ap b2qap b2xp vcm vcmi 1
rd2bp b2cbp b2qbp 1.6e+12
ed2bp b2qbp b2xp vcm vcmi 1
rd2fn b2cfn b2qfn 8e+11
ed2fn b2qfn b2xn vcm vcmi 1
rd2an b2can b2qan 1.6e+12
ed2an b2qan b2xn vcm vcmi 1
rd2bn b2cbn b2qbn 1.6e+12
ed2bn b2qbn b2xn vcm vcmi 1
* CMFB capacitors (60 fF each) hold VBP - VREFP and VBP - VREFN from their refresh: R*C = 0.1 ms
rdm2p xo2.vc b2qmp 1.667e+09
edm2p b2qmp xo2.ocmp vbp2 vrefp 1
rdm2n xo2.vc b2qmn 1.667e+09
edm2n b2qmn xo2.ocmn vbp2 vrefn 1

* ======== opamp 3 (weipa_ota_b) amplifying: stage 3 = weipa_mdac_b (Cf 125 fF, Cs_a = Cs_b = 62.5 fF a side)
xo3 vdd 0 b3xp b3xn hi lo vbp3 vbn vrefp vrefn b3fbp b3fbn b3nfp b3nfn b3nap b3nan b3nbp b3nbn weipa_ota_b
* probe at the feedback branch: series source (opamp pin b3fb* to the Cf plate b3cf*), shunt current into the pin
vp3p b3cfp b3fbp dc 0 ac 0
ip3p 0 b3fbp dc 0 ac 0
vp3n b3cfn b3fbn dc 0 ac 0
ip3n 0 b3fbn dc 0 ac 0
* CMFB loop (Blackman): common-mode current into both feedback branches; cx3 on VC: 1e-30 F live, 1 F held
ic3p 0 b3fbp dc 0 ac 0
ic3n 0 b3fbn dc 0 ac 0
cx3 xo3.vc vdd 1e-30
* own capacitor array and switches: RST=0, AMP=VDD, AMPB=0; digit 0 (DHI=0, DLO=VDD): P side Cs_a to VREFP, Cs_b to VREFN
xm3 vdd 0 vrefp vrefn vcmi b3xp b3xn b3cfp b3cfn b3cap b3can b3cbp b3cbn lo hi lo lo hi hi lo weipa_mdac_b
* own comparators on the Cf plates (the stage's comparator inputs), precharged and cleared (CLK=0, PD=VDD)
xch3 vdd 0 b3cfp b3cfn vrefn vrefp lo hi b3qh b3qhb weipa_cmp_q
xcl3 vdd 0 b3cfp b3cfn vrefp vrefn lo hi b3ql b3qlb weipa_cmp_q
* the previous opamp (off: ON=0, ONB=VDD) whose branches are this stage's plates; its summing nodes at VCMI,
* its own feedback branch at VCM (the previous stage samples)
xq3 vdd 0 vcmi vcmi lo hi vbp2 vbn vrefp vrefn vcm vcm b3cfp b3cfn b3cap b3can b3cbp b3cbn weipa_ota_a
* estimated wire loads of the previous stage's routes to this array (as in weipa_stage_a: 6 fF each)
cwp3cfp b3cfp 0 6f
cwp3cfn b3cfn 0 6f
cwp3cap b3cap 0 6f
cwp3can b3can 0 6f
cwp3cbp b3cbp 0 6f
cwp3cbn b3cbn 0 6f
* estimated wire loads of stage 3 (as in weipa_stage_b): summing nodes 2 fF, next stage's plates 6 fF
cwx3p b3xp 0 2f
cwx3n b3xn 0 2f
cwo3nfp b3nfp 0 6f
cwo3nfn b3nfn 0 6f
cwo3nap b3nap 0 6f
cwo3nan b3nan 0 6f
cwo3nbp b3nbp 0 6f
cwo3nbn b3nbn 0 6f
* the next stage, sampling: RST=VDD (its summing nodes at VCMI), AMP=0, LAT=0, PD=VDD; its opamp's
* branches (off) face stage 5's plates, here at VCM
xn3 vdd 0 vrefp vrefn vcmi vbp4 vbn b3nfp b3nfn b3nfp b3nfn b3nap b3nan b3nbp b3nbn
+ hi lo hi lo hi vcm vcm vcm vcm vcm vcm b3dh b3dl weipa_stage_b
* DC network (review R6): R = 0.2 s / C across Cf and each Cs half, in series with the sampled VCM - VCMI
rd3fp b3cfp b3qfp 1.6e+12
ed3fp b3qfp b3xp vcm vcmi 1
rd3ap b3cap b3qap 3.2e+12
ed3ap b3qap b3xp vcm vcmi 1
rd3bp b3cbp b3qbp 3.2e+12
ed3bp b3qbp b3xp vcm vcmi 1
rd3fn b3cfn b3qfn 1.6e+12
ed3fn b3qfn b3xn vcm vcmi 1
rd3an b3can b3qan 3.2e+12
ed3an b3qan b3xn vcm vcmi 1
rd3bn b3cbn b3qbn 3.2e+12
ed3bn b3qbn b3xn vcm vcmi 1
* CMFB capacitors (30 fF each) hold VBP - VREFP and VBP - VREFN from their refresh: R*C = 0.1 ms
rdm3p xo3.vc b3qmp 3.333e+09
edm3p b3qmp xo3.ocmp vbp3 vrefp 1
rdm3n xo3.vc b3qmn 3.333e+09
edm3n b3qmn xo3.ocmn vbp3 vrefn 1

* ======== opamp 4 (weipa_ota_b) amplifying: stage 4 = weipa_mdac_b (Cf 125 fF, Cs_a = Cs_b = 62.5 fF a side)
xo4 vdd 0 b4xp b4xn hi lo vbp4 vbn vrefp vrefn b4fbp b4fbn b4nfp b4nfn b4nap b4nan b4nbp b4nbn weipa_ota_b
* probe at the feedback branch: series source (opamp pin b4fb* to the Cf plate b4cf*), shunt current into the pin
vp4p b4cfp b4fbp dc 0 ac 0
ip4p 0 b4fbp dc 0 ac 0
vp4n b4cfn b4fbn dc 0 ac 0
ip4n 0 b4fbn dc 0 ac 0
* CMFB loop (Blackman): common-mode current into both feedback branches; cx4 on VC: 1e-30 F live, 1 F held
ic4p 0 b4fbp dc 0 ac 0
ic4n 0 b4fbn dc 0 ac 0
cx4 xo4.vc vdd 1e-30
* own capacitor array and switches: RST=0, AMP=VDD, AMPB=0; digit 0 (DHI=0, DLO=VDD): P side Cs_a to VREFP, Cs_b to VREFN
xm4 vdd 0 vrefp vrefn vcmi b4xp b4xn b4cfp b4cfn b4cap b4can b4cbp b4cbn lo hi lo lo hi hi lo weipa_mdac_b
* own comparators on the Cf plates (the stage's comparator inputs), precharged and cleared (CLK=0, PD=VDD)
xch4 vdd 0 b4cfp b4cfn vrefn vrefp lo hi b4qh b4qhb weipa_cmp_q
xcl4 vdd 0 b4cfp b4cfn vrefp vrefn lo hi b4ql b4qlb weipa_cmp_q
* the previous opamp (off: ON=0, ONB=VDD) whose branches are this stage's plates; its summing nodes at VCMI,
* its own feedback branch at VCM (the previous stage samples)
xq4 vdd 0 vcmi vcmi lo hi vbp3 vbn vrefp vrefn vcm vcm b4cfp b4cfn b4cap b4can b4cbp b4cbn weipa_ota_b
* estimated wire loads of the previous stage's routes to this array (as in weipa_stage_b: 6 fF each)
cwp4cfp b4cfp 0 6f
cwp4cfn b4cfn 0 6f
cwp4cap b4cap 0 6f
cwp4can b4can 0 6f
cwp4cbp b4cbp 0 6f
cwp4cbn b4cbn 0 6f
* estimated wire loads of stage 4 (as in weipa_stage_b): summing nodes 2 fF, next stage's plates 6 fF
cwx4p b4xp 0 2f
cwx4n b4xn 0 2f
cwo4nfp b4nfp 0 6f
cwo4nfn b4nfn 0 6f
cwo4nap b4nap 0 6f
cwo4nan b4nan 0 6f
cwo4nbp b4nbp 0 6f
cwo4nbn b4nbn 0 6f
* the next stage, sampling: RST=VDD (its summing nodes at VCMI), AMP=0, LAT=0, PD=VDD; its opamp's
* branches (off) face stage 6's plates, here at VCM
xn4 vdd 0 vrefp vrefn vcmi vbp5 vbn b4nfp b4nfn b4nfp b4nfn b4nap b4nan b4nbp b4nbn
+ hi lo hi lo hi vcm vcm vcm vcm vcm vcm b4dh b4dl weipa_stage_b
* DC network (review R6): R = 0.2 s / C across Cf and each Cs half, in series with the sampled VCM - VCMI
rd4fp b4cfp b4qfp 1.6e+12
ed4fp b4qfp b4xp vcm vcmi 1
rd4ap b4cap b4qap 3.2e+12
ed4ap b4qap b4xp vcm vcmi 1
rd4bp b4cbp b4qbp 3.2e+12
ed4bp b4qbp b4xp vcm vcmi 1
rd4fn b4cfn b4qfn 1.6e+12
ed4fn b4qfn b4xn vcm vcmi 1
rd4an b4can b4qan 3.2e+12
ed4an b4qan b4xn vcm vcmi 1
rd4bn b4cbn b4qbn 3.2e+12
ed4bn b4qbn b4xn vcm vcmi 1
* CMFB capacitors (30 fF each) hold VBP - VREFP and VBP - VREFN from their refresh: R*C = 0.1 ms
rdm4p xo4.vc b4qmp 3.333e+09
edm4p b4qmp xo4.ocmp vbp4 vrefp 1
rdm4n xo4.vc b4qmn 3.333e+09
edm4n b4qmn xo4.ocmn vbp4 vrefn 1

* ======== opamp 5 (weipa_ota_b) amplifying: stage 5 = weipa_mdac_b (Cf 125 fF, Cs_a = Cs_b = 62.5 fF a side)
xo5 vdd 0 b5xp b5xn hi lo vbp5 vbn vrefp vrefn b5fbp b5fbn b5nfp b5nfn b5nap b5nan b5nbp b5nbn weipa_ota_b
* probe at the feedback branch: series source (opamp pin b5fb* to the Cf plate b5cf*), shunt current into the pin
vp5p b5cfp b5fbp dc 0 ac 0
ip5p 0 b5fbp dc 0 ac 0
vp5n b5cfn b5fbn dc 0 ac 0
ip5n 0 b5fbn dc 0 ac 0
* CMFB loop (Blackman): common-mode current into both feedback branches; cx5 on VC: 1e-30 F live, 1 F held
ic5p 0 b5fbp dc 0 ac 0
ic5n 0 b5fbn dc 0 ac 0
cx5 xo5.vc vdd 1e-30
* own capacitor array and switches: RST=0, AMP=VDD, AMPB=0; digit 0 (DHI=0, DLO=VDD): P side Cs_a to VREFP, Cs_b to VREFN
xm5 vdd 0 vrefp vrefn vcmi b5xp b5xn b5cfp b5cfn b5cap b5can b5cbp b5cbn lo hi lo lo hi hi lo weipa_mdac_b
* own comparators on the Cf plates (the stage's comparator inputs), precharged and cleared (CLK=0, PD=VDD)
xch5 vdd 0 b5cfp b5cfn vrefn vrefp lo hi b5qh b5qhb weipa_cmp_q
xcl5 vdd 0 b5cfp b5cfn vrefp vrefn lo hi b5ql b5qlb weipa_cmp_q
* the previous opamp (off: ON=0, ONB=VDD) whose branches are this stage's plates; its summing nodes at VCMI,
* its own feedback branch at VCM (the previous stage samples)
xq5 vdd 0 vcmi vcmi lo hi vbp4 vbn vrefp vrefn vcm vcm b5cfp b5cfn b5cap b5can b5cbp b5cbn weipa_ota_b
* estimated wire loads of the previous stage's routes to this array (as in weipa_stage_b: 6 fF each)
cwp5cfp b5cfp 0 6f
cwp5cfn b5cfn 0 6f
cwp5cap b5cap 0 6f
cwp5can b5can 0 6f
cwp5cbp b5cbp 0 6f
cwp5cbn b5cbn 0 6f
* estimated wire loads of stage 5 (as in weipa_stage_b): summing nodes 2 fF, next stage's plates 6 fF
cwx5p b5xp 0 2f
cwx5n b5xn 0 2f
cwo5nfp b5nfp 0 6f
cwo5nfn b5nfn 0 6f
cwo5nap b5nap 0 6f
cwo5nan b5nan 0 6f
cwo5nbp b5nbp 0 6f
cwo5nbn b5nbn 0 6f
* the next stage, sampling: RST=VDD (its summing nodes at VCMI), AMP=0, LAT=0, PD=VDD; its opamp's
* branches (off) face stage 7's plates, here at VCM
xn5 vdd 0 vrefp vrefn vcmi vbp6 vbn b5nfp b5nfn b5nfp b5nfn b5nap b5nan b5nbp b5nbn
+ hi lo hi lo hi vcm vcm vcm vcm vcm vcm b5dh b5dl weipa_stage_b
* DC network (review R6): R = 0.2 s / C across Cf and each Cs half, in series with the sampled VCM - VCMI
rd5fp b5cfp b5qfp 1.6e+12
ed5fp b5qfp b5xp vcm vcmi 1
rd5ap b5cap b5qap 3.2e+12
ed5ap b5qap b5xp vcm vcmi 1
rd5bp b5cbp b5qbp 3.2e+12
ed5bp b5qbp b5xp vcm vcmi 1
rd5fn b5cfn b5qfn 1.6e+12
ed5fn b5qfn b5xn vcm vcmi 1
rd5an b5can b5qan 3.2e+12
ed5an b5qan b5xn vcm vcmi 1
rd5bn b5cbn b5qbn 3.2e+12
ed5bn b5qbn b5xn vcm vcmi 1
* CMFB capacitors (30 fF each) hold VBP - VREFP and VBP - VREFN from their refresh: R*C = 0.1 ms
rdm5p xo5.vc b5qmp 3.333e+09
edm5p b5qmp xo5.ocmp vbp5 vrefp 1
rdm5n xo5.vc b5qmn 3.333e+09
edm5n b5qmn xo5.ocmn vbp5 vrefn 1

* ======== opamp 6 (weipa_ota_b) amplifying: stage 6 = weipa_mdac_b (Cf 125 fF, Cs_a = Cs_b = 62.5 fF a side)
xo6 vdd 0 b6xp b6xn hi lo vbp6 vbn vrefp vrefn b6fbp b6fbn b6nfp b6nfn b6nap b6nan b6nbp b6nbn weipa_ota_b
* probe at the feedback branch: series source (opamp pin b6fb* to the Cf plate b6cf*), shunt current into the pin
vp6p b6cfp b6fbp dc 0 ac 0
ip6p 0 b6fbp dc 0 ac 0
vp6n b6cfn b6fbn dc 0 ac 0
ip6n 0 b6fbn dc 0 ac 0
* CMFB loop (Blackman): common-mode current into both feedback branches; cx6 on VC: 1e-30 F live, 1 F held
ic6p 0 b6fbp dc 0 ac 0
ic6n 0 b6fbn dc 0 ac 0
cx6 xo6.vc vdd 1e-30
* own capacitor array and switches: RST=0, AMP=VDD, AMPB=0; digit 0 (DHI=0, DLO=VDD): P side Cs_a to VREFP, Cs_b to VREFN
xm6 vdd 0 vrefp vrefn vcmi b6xp b6xn b6cfp b6cfn b6cap b6can b6cbp b6cbn lo hi lo lo hi hi lo weipa_mdac_b
* own comparators on the Cf plates (the stage's comparator inputs), precharged and cleared (CLK=0, PD=VDD)
xch6 vdd 0 b6cfp b6cfn vrefn vrefp lo hi b6qh b6qhb weipa_cmp_q
xcl6 vdd 0 b6cfp b6cfn vrefp vrefn lo hi b6ql b6qlb weipa_cmp_q
* the previous opamp (off: ON=0, ONB=VDD) whose branches are this stage's plates; its summing nodes at VCMI,
* its own feedback branch at VCM (the previous stage samples)
xq6 vdd 0 vcmi vcmi lo hi vbp5 vbn vrefp vrefn vcm vcm b6cfp b6cfn b6cap b6can b6cbp b6cbn weipa_ota_b
* estimated wire loads of the previous stage's routes to this array (as in weipa_stage_b: 6 fF each)
cwp6cfp b6cfp 0 6f
cwp6cfn b6cfn 0 6f
cwp6cap b6cap 0 6f
cwp6can b6can 0 6f
cwp6cbp b6cbp 0 6f
cwp6cbn b6cbn 0 6f
* estimated wire loads of stage 6 (as in weipa_stage_b): summing nodes 2 fF, next stage's plates 6 fF
cwx6p b6xp 0 2f
cwx6n b6xn 0 2f
cwo6nfp b6nfp 0 6f
cwo6nfn b6nfn 0 6f
cwo6nap b6nap 0 6f
cwo6nan b6nan 0 6f
cwo6nbp b6nbp 0 6f
cwo6nbn b6nbn 0 6f
* the flash back end on the Cf branch, its dummy loads on the Cs branches; LAT=0, PD=VDD
xfl6 vdd 0 vrefp vrefn vcm b6nfp b6nfn b6nap b6nan b6nbp b6nbn lo hi b6f0 b6f1 b6f2 weipa_flash
* DC network (review R6): R = 0.2 s / C across Cf and each Cs half, in series with the sampled VCM - VCMI
rd6fp b6cfp b6qfp 1.6e+12
ed6fp b6qfp b6xp vcm vcmi 1
rd6ap b6cap b6qap 3.2e+12
ed6ap b6qap b6xp vcm vcmi 1
rd6bp b6cbp b6qbp 3.2e+12
ed6bp b6qbp b6xp vcm vcmi 1
rd6fn b6cfn b6qfn 1.6e+12
ed6fn b6qfn b6xn vcm vcmi 1
rd6an b6can b6qan 3.2e+12
ed6an b6qan b6xn vcm vcmi 1
rd6bn b6cbn b6qbn 3.2e+12
ed6bn b6qbn b6xn vcm vcmi 1
* CMFB capacitors (30 fF each) hold VBP - VREFP and VBP - VREFN from their refresh: R*C = 0.1 ms
rdm6p xo6.vc b6qmp 3.333e+09
edm6p b6qmp xo6.ocmp vbp6 vrefp 1
rdm6n xo6.vc b6qmn 3.333e+09
edm6n b6qmn xo6.ocmn vbp6 vrefn 1

.control
set num_threads=1
option klu=0 gmin=1e-15
save v(b1fbp) v(b1fbn) i(vp1p) v(b2fbp) v(b2fbn) i(vp2p) v(b3fbp) v(b3fbn) i(vp3p) v(b4fbp) v(b4fbn) i(vp4p) v(b5fbp) v(b5fbn) i(vp5p) v(b6fbp) v(b6fbn) i(vp6p) vcmi
op
let opcm_1 = (v(b1fbp)+v(b1fbn))/2
let opcm_2 = (v(b2fbp)+v(b2fbn))/2
let opcm_3 = (v(b3fbp)+v(b3fbn))/2
let opcm_4 = (v(b4fbp)+v(b4fbn))/2
let opcm_5 = (v(b5fbp)+v(b5fbn))/2
let opcm_6 = (v(b6fbp)+v(b6fbn))/2
* --- opamp 1: differential loop (series source, then shunt current, opposite phase), CMFB loop live/held
alter @vp1p[acmag] = 1
alter @vp1n[acmag] = -1
ac dec 40 1k 10g
alter @vp1p[acmag] = 0
alter @vp1n[acmag] = 0
alter @ip1p[acmag] = 1
alter @ip1n[acmag] = -1
ac dec 40 1k 10g
alter @ip1p[acmag] = 0
alter @ip1n[acmag] = 0
alter @ic1p[acmag] = 0.5
alter @ic1n[acmag] = 0.5
ac dec 40 1k 10g
alter cx1 1
ac dec 40 1k 10g
alter cx1 1e-30
alter @ic1p[acmag] = 0
alter @ic1n[acmag] = 0
let i1 = -ac1.i(vp1p)
let i2 = -ac2.i(vp1p)
let v2 = ac2.v(b1fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = ((v(b1fbp)+v(b1fbn))/2) / ((ac3.v(b1fbp)+ac3.v(b1fbn))/2) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
let fq = real(frequency)
let a0b_1 = tdm[0]
let kk = length(tdm) - 1
let fd = 0
let fc = 0
let ugf_d = 0
let ph_d = -180
let ugf_c = 0
let ph_c = -180
while kk > 0
  if fd = 0
    if tdm[kk-1] >= 0
      if tdm[kk] < 0
        let w = tdm[kk-1]/(tdm[kk-1]-tdm[kk])
        let ugf_d = fq[kk-1] + w*(fq[kk]-fq[kk-1])
        let ph_d = tdp[kk-1] + w*(tdp[kk]-tdp[kk-1])
        let fd = 1
      end
    end
  end
  if fc = 0
    if tcm[kk-1] >= 0
      if tcm[kk] < 0
        let w = tcm[kk-1]/(tcm[kk-1]-tcm[kk])
        let ugf_c = fq[kk-1] + w*(fq[kk]-fq[kk-1])
        let ph_c = tcp[kk-1] + w*(tcp[kk]-tcp[kk-1])
        let fc = 1
      end
    end
  end
  let kk = kk - 1
end
let pmd_1 = 180 + ph_d
let pmc_1 = 180 + ph_c
let ugd_1 = ugf_d/1e6
let ugc_1 = ugf_c/1e6
* --- opamp 2: differential loop (series source, then shunt current, opposite phase), CMFB loop live/held
alter @vp2p[acmag] = 1
alter @vp2n[acmag] = -1
ac dec 40 1k 10g
alter @vp2p[acmag] = 0
alter @vp2n[acmag] = 0
alter @ip2p[acmag] = 1
alter @ip2n[acmag] = -1
ac dec 40 1k 10g
alter @ip2p[acmag] = 0
alter @ip2n[acmag] = 0
alter @ic2p[acmag] = 0.5
alter @ic2n[acmag] = 0.5
ac dec 40 1k 10g
alter cx2 1
ac dec 40 1k 10g
alter cx2 1e-30
alter @ic2p[acmag] = 0
alter @ic2n[acmag] = 0
let i1 = -ac5.i(vp2p)
let i2 = -ac6.i(vp2p)
let v2 = ac6.v(b2fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = ((v(b2fbp)+v(b2fbn))/2) / ((ac7.v(b2fbp)+ac7.v(b2fbn))/2) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
let fq = real(frequency)
let a0b_2 = tdm[0]
let kk = length(tdm) - 1
let fd = 0
let fc = 0
let ugf_d = 0
let ph_d = -180
let ugf_c = 0
let ph_c = -180
while kk > 0
  if fd = 0
    if tdm[kk-1] >= 0
      if tdm[kk] < 0
        let w = tdm[kk-1]/(tdm[kk-1]-tdm[kk])
        let ugf_d = fq[kk-1] + w*(fq[kk]-fq[kk-1])
        let ph_d = tdp[kk-1] + w*(tdp[kk]-tdp[kk-1])
        let fd = 1
      end
    end
  end
  if fc = 0
    if tcm[kk-1] >= 0
      if tcm[kk] < 0
        let w = tcm[kk-1]/(tcm[kk-1]-tcm[kk])
        let ugf_c = fq[kk-1] + w*(fq[kk]-fq[kk-1])
        let ph_c = tcp[kk-1] + w*(tcp[kk]-tcp[kk-1])
        let fc = 1
      end
    end
  end
  let kk = kk - 1
end
let pmd_2 = 180 + ph_d
let pmc_2 = 180 + ph_c
let ugd_2 = ugf_d/1e6
let ugc_2 = ugf_c/1e6
* --- opamp 3: differential loop (series source, then shunt current, opposite phase), CMFB loop live/held
alter @vp3p[acmag] = 1
alter @vp3n[acmag] = -1
ac dec 40 1k 10g
alter @vp3p[acmag] = 0
alter @vp3n[acmag] = 0
alter @ip3p[acmag] = 1
alter @ip3n[acmag] = -1
ac dec 40 1k 10g
alter @ip3p[acmag] = 0
alter @ip3n[acmag] = 0
alter @ic3p[acmag] = 0.5
alter @ic3n[acmag] = 0.5
ac dec 40 1k 10g
alter cx3 1
ac dec 40 1k 10g
alter cx3 1e-30
alter @ic3p[acmag] = 0
alter @ic3n[acmag] = 0
let i1 = -ac9.i(vp3p)
let i2 = -ac10.i(vp3p)
let v2 = ac10.v(b3fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = ((v(b3fbp)+v(b3fbn))/2) / ((ac11.v(b3fbp)+ac11.v(b3fbn))/2) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
let fq = real(frequency)
let a0b_3 = tdm[0]
let kk = length(tdm) - 1
let fd = 0
let fc = 0
let ugf_d = 0
let ph_d = -180
let ugf_c = 0
let ph_c = -180
while kk > 0
  if fd = 0
    if tdm[kk-1] >= 0
      if tdm[kk] < 0
        let w = tdm[kk-1]/(tdm[kk-1]-tdm[kk])
        let ugf_d = fq[kk-1] + w*(fq[kk]-fq[kk-1])
        let ph_d = tdp[kk-1] + w*(tdp[kk]-tdp[kk-1])
        let fd = 1
      end
    end
  end
  if fc = 0
    if tcm[kk-1] >= 0
      if tcm[kk] < 0
        let w = tcm[kk-1]/(tcm[kk-1]-tcm[kk])
        let ugf_c = fq[kk-1] + w*(fq[kk]-fq[kk-1])
        let ph_c = tcp[kk-1] + w*(tcp[kk]-tcp[kk-1])
        let fc = 1
      end
    end
  end
  let kk = kk - 1
end
let pmd_3 = 180 + ph_d
let pmc_3 = 180 + ph_c
let ugd_3 = ugf_d/1e6
let ugc_3 = ugf_c/1e6
* --- opamp 4: differential loop (series source, then shunt current, opposite phase), CMFB loop live/held
alter @vp4p[acmag] = 1
alter @vp4n[acmag] = -1
ac dec 40 1k 10g
alter @vp4p[acmag] = 0
alter @vp4n[acmag] = 0
alter @ip4p[acmag] = 1
alter @ip4n[acmag] = -1
ac dec 40 1k 10g
alter @ip4p[acmag] = 0
alter @ip4n[acmag] = 0
alter @ic4p[acmag] = 0.5
alter @ic4n[acmag] = 0.5
ac dec 40 1k 10g
alter cx4 1
ac dec 40 1k 10g
alter cx4 1e-30
alter @ic4p[acmag] = 0
alter @ic4n[acmag] = 0
let i1 = -ac13.i(vp4p)
let i2 = -ac14.i(vp4p)
let v2 = ac14.v(b4fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = ((v(b4fbp)+v(b4fbn))/2) / ((ac15.v(b4fbp)+ac15.v(b4fbn))/2) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
let fq = real(frequency)
let a0b_4 = tdm[0]
let kk = length(tdm) - 1
let fd = 0
let fc = 0
let ugf_d = 0
let ph_d = -180
let ugf_c = 0
let ph_c = -180
while kk > 0
  if fd = 0
    if tdm[kk-1] >= 0
      if tdm[kk] < 0
        let w = tdm[kk-1]/(tdm[kk-1]-tdm[kk])
        let ugf_d = fq[kk-1] + w*(fq[kk]-fq[kk-1])
        let ph_d = tdp[kk-1] + w*(tdp[kk]-tdp[kk-1])
        let fd = 1
      end
    end
  end
  if fc = 0
    if tcm[kk-1] >= 0
      if tcm[kk] < 0
        let w = tcm[kk-1]/(tcm[kk-1]-tcm[kk])
        let ugf_c = fq[kk-1] + w*(fq[kk]-fq[kk-1])
        let ph_c = tcp[kk-1] + w*(tcp[kk]-tcp[kk-1])
        let fc = 1
      end
    end
  end
  let kk = kk - 1
end
let pmd_4 = 180 + ph_d
let pmc_4 = 180 + ph_c
let ugd_4 = ugf_d/1e6
let ugc_4 = ugf_c/1e6
* --- opamp 5: differential loop (series source, then shunt current, opposite phase), CMFB loop live/held
alter @vp5p[acmag] = 1
alter @vp5n[acmag] = -1
ac dec 40 1k 10g
alter @vp5p[acmag] = 0
alter @vp5n[acmag] = 0
alter @ip5p[acmag] = 1
alter @ip5n[acmag] = -1
ac dec 40 1k 10g
alter @ip5p[acmag] = 0
alter @ip5n[acmag] = 0
alter @ic5p[acmag] = 0.5
alter @ic5n[acmag] = 0.5
ac dec 40 1k 10g
alter cx5 1
ac dec 40 1k 10g
alter cx5 1e-30
alter @ic5p[acmag] = 0
alter @ic5n[acmag] = 0
let i1 = -ac17.i(vp5p)
let i2 = -ac18.i(vp5p)
let v2 = ac18.v(b5fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = ((v(b5fbp)+v(b5fbn))/2) / ((ac19.v(b5fbp)+ac19.v(b5fbn))/2) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
let fq = real(frequency)
let a0b_5 = tdm[0]
let kk = length(tdm) - 1
let fd = 0
let fc = 0
let ugf_d = 0
let ph_d = -180
let ugf_c = 0
let ph_c = -180
while kk > 0
  if fd = 0
    if tdm[kk-1] >= 0
      if tdm[kk] < 0
        let w = tdm[kk-1]/(tdm[kk-1]-tdm[kk])
        let ugf_d = fq[kk-1] + w*(fq[kk]-fq[kk-1])
        let ph_d = tdp[kk-1] + w*(tdp[kk]-tdp[kk-1])
        let fd = 1
      end
    end
  end
  if fc = 0
    if tcm[kk-1] >= 0
      if tcm[kk] < 0
        let w = tcm[kk-1]/(tcm[kk-1]-tcm[kk])
        let ugf_c = fq[kk-1] + w*(fq[kk]-fq[kk-1])
        let ph_c = tcp[kk-1] + w*(tcp[kk]-tcp[kk-1])
        let fc = 1
      end
    end
  end
  let kk = kk - 1
end
let pmd_5 = 180 + ph_d
let pmc_5 = 180 + ph_c
let ugd_5 = ugf_d/1e6
let ugc_5 = ugf_c/1e6
* --- opamp 6: differential loop (series source, then shunt current, opposite phase), CMFB loop live/held
alter @vp6p[acmag] = 1
alter @vp6n[acmag] = -1
ac dec 40 1k 10g
alter @vp6p[acmag] = 0
alter @vp6n[acmag] = 0
alter @ip6p[acmag] = 1
alter @ip6n[acmag] = -1
ac dec 40 1k 10g
alter @ip6p[acmag] = 0
alter @ip6n[acmag] = 0
alter @ic6p[acmag] = 0.5
alter @ic6n[acmag] = 0.5
ac dec 40 1k 10g
alter cx6 1
ac dec 40 1k 10g
alter cx6 1e-30
alter @ic6p[acmag] = 0
alter @ic6n[acmag] = 0
let i1 = -ac21.i(vp6p)
let i2 = -ac22.i(vp6p)
let v2 = ac22.v(b6fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = ((v(b6fbp)+v(b6fbn))/2) / ((ac23.v(b6fbp)+ac23.v(b6fbn))/2) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
let fq = real(frequency)
let a0b_6 = tdm[0]
let kk = length(tdm) - 1
let fd = 0
let fc = 0
let ugf_d = 0
let ph_d = -180
let ugf_c = 0
let ph_c = -180
while kk > 0
  if fd = 0
    if tdm[kk-1] >= 0
      if tdm[kk] < 0
        let w = tdm[kk-1]/(tdm[kk-1]-tdm[kk])
        let ugf_d = fq[kk-1] + w*(fq[kk]-fq[kk-1])
        let ph_d = tdp[kk-1] + w*(tdp[kk]-tdp[kk-1])
        let fd = 1
      end
    end
  end
  if fc = 0
    if tcm[kk-1] >= 0
      if tcm[kk] < 0
        let w = tcm[kk-1]/(tcm[kk-1]-tcm[kk])
        let ugf_c = fq[kk-1] + w*(fq[kk]-fq[kk-1])
        let ph_c = tcp[kk-1] + w*(tcp[kk]-tcp[kk-1])
        let fc = 1
      end
    end
  end
  let kk = kk - 1
end
let pmd_6 = 180 + ph_d
let pmc_6 = 180 + ph_c
let ugd_6 = ugf_d/1e6
let ugc_6 = ugf_c/1e6
* ---- figures
let vref_a = 0.9
let vref_b = 0.9
let op_err_mv_1 = 1000*(op1.opcm_1 - vref_a)
let pm_1 = ac4.pmd_1
if ac4.pmc_1 < ac4.pmd_1
  let pm_1 = ac4.pmc_1
end
let a0b = ac4.a0b_1
let pmd = ac4.pmd_1
let pmc = ac4.pmc_1
let ugd = ac4.ugd_1
let ugc = ac4.ugc_1
echo "* opamp 1 (weipa_ota_a): differential loop (dm) and CMFB loop (cm) in the amplification phase"
echo "op_err_mv_1 = $&op_err_mv_1"
echo "a0beta_db_1 = $&a0b"
echo "ugf_mhz_1 = $&ugd"
echo "pm_dm_deg_1 = $&pmd"
echo "ugf_cm_mhz_1 = $&ugc"
echo "pm_cm_deg_1 = $&pmc"
echo "pm_deg = $&pm_1"
let op_err_mv_2 = 1000*(op1.opcm_2 - vref_a)
let pm_2 = ac8.pmd_2
if ac8.pmc_2 < ac8.pmd_2
  let pm_2 = ac8.pmc_2
end
let a0b = ac8.a0b_2
let pmd = ac8.pmd_2
let pmc = ac8.pmc_2
let ugd = ac8.ugd_2
let ugc = ac8.ugc_2
echo "* opamp 2 (weipa_ota_a): differential loop (dm) and CMFB loop (cm) in the amplification phase"
echo "op_err_mv_2 = $&op_err_mv_2"
echo "a0beta_db_2 = $&a0b"
echo "ugf_mhz_2 = $&ugd"
echo "pm_dm_deg_2 = $&pmd"
echo "ugf_cm_mhz_2 = $&ugc"
echo "pm_cm_deg_2 = $&pmc"
echo "pm_deg = $&pm_2"
let op_err_mv_3 = 1000*(op1.opcm_3 - vref_b)
let pm_3 = ac12.pmd_3
if ac12.pmc_3 < ac12.pmd_3
  let pm_3 = ac12.pmc_3
end
let a0b = ac12.a0b_3
let pmd = ac12.pmd_3
let pmc = ac12.pmc_3
let ugd = ac12.ugd_3
let ugc = ac12.ugc_3
echo "* opamp 3 (weipa_ota_b): differential loop (dm) and CMFB loop (cm) in the amplification phase"
echo "op_err_mv_3 = $&op_err_mv_3"
echo "a0beta_db_3 = $&a0b"
echo "ugf_mhz_3 = $&ugd"
echo "pm_dm_deg_3 = $&pmd"
echo "ugf_cm_mhz_3 = $&ugc"
echo "pm_cm_deg_3 = $&pmc"
echo "pm_deg = $&pm_3"
let op_err_mv_4 = 1000*(op1.opcm_4 - vref_b)
let pm_4 = ac16.pmd_4
if ac16.pmc_4 < ac16.pmd_4
  let pm_4 = ac16.pmc_4
end
let a0b = ac16.a0b_4
let pmd = ac16.pmd_4
let pmc = ac16.pmc_4
let ugd = ac16.ugd_4
let ugc = ac16.ugc_4
echo "* opamp 4 (weipa_ota_b): differential loop (dm) and CMFB loop (cm) in the amplification phase"
echo "op_err_mv_4 = $&op_err_mv_4"
echo "a0beta_db_4 = $&a0b"
echo "ugf_mhz_4 = $&ugd"
echo "pm_dm_deg_4 = $&pmd"
echo "ugf_cm_mhz_4 = $&ugc"
echo "pm_cm_deg_4 = $&pmc"
echo "pm_deg = $&pm_4"
let op_err_mv_5 = 1000*(op1.opcm_5 - vref_b)
let pm_5 = ac20.pmd_5
if ac20.pmc_5 < ac20.pmd_5
  let pm_5 = ac20.pmc_5
end
let a0b = ac20.a0b_5
let pmd = ac20.pmd_5
let pmc = ac20.pmc_5
let ugd = ac20.ugd_5
let ugc = ac20.ugc_5
echo "* opamp 5 (weipa_ota_b): differential loop (dm) and CMFB loop (cm) in the amplification phase"
echo "op_err_mv_5 = $&op_err_mv_5"
echo "a0beta_db_5 = $&a0b"
echo "ugf_mhz_5 = $&ugd"
echo "pm_dm_deg_5 = $&pmd"
echo "ugf_cm_mhz_5 = $&ugc"
echo "pm_cm_deg_5 = $&pmc"
echo "pm_deg = $&pm_5"
let op_err_mv_6 = 1000*(op1.opcm_6 - vref_b)
let pm_6 = ac24.pmd_6
if ac24.pmc_6 < ac24.pmd_6
  let pm_6 = ac24.pmc_6
end
let a0b = ac24.a0b_6
let pmd = ac24.pmd_6
let pmc = ac24.pmc_6
let ugd = ac24.ugd_6
let ugc = ac24.ugc_6
echo "* opamp 6 (weipa_ota_b): differential loop (dm) and CMFB loop (cm) in the amplification phase"
echo "op_err_mv_6 = $&op_err_mv_6"
echo "a0beta_db_6 = $&a0b"
echo "ugf_mhz_6 = $&ugd"
echo "pm_dm_deg_6 = $&pmd"
echo "ugf_cm_mhz_6 = $&ugc"
echo "pm_cm_deg_6 = $&pmc"
echo "pm_deg = $&pm_6"
.endc
.end
