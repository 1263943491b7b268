* WEIPA stb bench: loop stability of the six switching opamps, each held in its amplification phase with its
* real load (WEIPA specification, "Limits": at least 50 deg in every opamp's amplification-phase feedback;
* WEIPA architecture, "Benches"; design review R6).
*
* Six blocks, one per opamp j = 1..6 (weipa_ota_a for 1-2, weipa_ota_b for 3-6), built from the project's cells:
*   opamp j ON (P = VDD); stage j's own array weipa_mdac_a/b (RST = SE = 0, AMP = P, digit 0 from static levels:
*   DHI = 0, DLO = VDD); the next stage sampling: its array (RST = VDD, so its summing nodes sit at VCMI through
*   its reset switches; AMP = 0) and its two weipa_cmp_q on the Cf branch (CLK = 0, PD = VDD), or for opamp 6
*   the flash (three weipa_cmp_h and its dummy MIMs); the estimated wire loads of weipa_stage_a/b; bias lines
*   from weipa_bias (PD = 0, 20 uA from a bench pfet mirror, each opamp on its own VBPj); references through
*   50 ohm with the core's 10 pF MIM decoupling, one set per block so the six blocks do not talk through them.
*   Stage j's plates are sampled by two weipa_sampler (S phase, inputs at VCM through 200 ohm): for stage 1
*   they are its own samplers; for stages 2-6 they stand in for opamp j-1's branches (the same job: put a level
*   near VCM on the plates while opamp j is off).
*   Left out for run time: the next opamp (off), the previous opamp's branch switches (stages 2-6) and stage j's
*   own comparators on its Cf plates: junctions and gates of a few fF each on nodes of >= 0.4 pF. Added back to
*   opamp 3 in a scratch run (tt, 27 C) they lower pm_dm_deg by 1.0 deg and the crossover by 0.7 %.
*
* DC point (review R6): across Cf and each Cs half a bench-only resistor R = 1e-4 s / C (R proportional to 1/C,
* so the feedback divider is the same at every frequency) in series with the capacitor's charge state: the
* sampled VCM - VCMI (VCVS) plus a correction source. The CMFB capacitors inside the opamp (60 fF in ota_a,
* 30 fF in ota_b) get R = 1e-4 s / C and VBP - VREFP / VBP - VREFN plus a correction. R*C is 1e-4 s and not
* the review's > 0.16 s because junction leakage on the summing nodes (about 1 pA at 85 C) would move them by
* tenths of a volt through 1e11-ohm resistors; at 1e-4 s a summing node sees 2e8 ohm (ota_a), 0.2 mV a pA.
* Sequence (in .control):
*   1. transient: from the held state every block is switched through two conversions (P falls at 1 ns; sample
*      in S with the summing nodes reset in SE; amplify again from 28 ns and from 78 ns); the end of the second
*      amplification (100.5 ns, 0.5 ns before P falls) is the switched operating point. A third and fourth
*      conversion move the output CM by < 1 mV (tt, scratch run).
*   2. correction sources set to each capacitor's voltage at that instant minus its nominal charge state, then
*      the operating point: op_err_mv_j = its output CM minus the transient's (the R6 check, 10 mV);
*      op0_err_mv_j = the same for the nominal charge state (the transient's first point); x_err_mv_j = the
*      summing nodes' CM against the transient's.
*   3. ac at that point, all six opamps at once (each block has its own probes; against opamp 3 alone in a
*      scratch run at tt, 27 C: pm_dm_deg within 0.05 deg, pm_cm_deg within 1.1 deg):
*      differential loop: broken at the feedback branch (opamp pin to Cf plates) by a probe, series source then
*      shunt current, opposite phase on the two sides; T = 1/(i1*v2/i2 + i2) - 1 (two-injection method);
*      CMFB loop: closes inside the cell, so Blackman's relation at the output: a common-mode current into both
*      feedback branches with the loop live, then with VC held by a bench 1 F capacitor; T = Z_held/Z_live - 1.
* Figures per opamp j: tran_cm_v_j (output CM at the end of amplification), op_err_mv_j, op0_err_mv_j,
* x_err_mv_j, a0beta_db_j (differential loop gain at 1 kHz), ugf_mhz_j and pm_dm_deg_j (differential loop),
* ugf_cm_mhz_j and pm_cm_deg_j (CMFB loop), and pm_deg = the smaller margin, printed once per opamp. A loop
* with no unity crossing prints 0 for its crossover and margin. Models, temperature and {vdd} come from the
* sign-off tool. Run time: 65-80 s per corner and temperature on one thread, half of it netlist expansion
* (which grows with the square of the device count: the reason for the loads left out above).
.include ../spice/weipa_flash.spice
vvdd vdd 0 {vdd}
* static levels through 50 ohm: hi = VDD, lo = 0
vhi hi0 0 {vdd}
rhi hi0 hi 50
rlo lo 0 50
* phases, 0/VDD, 1 ns edges, 50 ohm, period 50 ns; at t = 0 (operating point) every stage amplifies:
* P (amplify) high, S (sample) and SE (early sample, summing-node reset) low. P falls at 1-2 ns, S rises 3-4 ns,
* SE falls 24-25 ns, S falls 25-26 ns, P rises 27-28 ns and stays high to 51 ns (non-overlap 1 ns)
vp p0 0 pulse({vdd} 0 1n 1n 1n 25n 50n)
rp p0 p 50
vpb pb0 0 pulse(0 {vdd} 1n 1n 1n 25n 50n)
rpb pb0 pb 50
vs s0 0 pulse(0 {vdd} 3n 1n 1n 21n 50n)
rs s0 s 50
vsb sb0 0 pulse({vdd} 0 3n 1n 1n 21n 50n)
rsb sb0 sb 50
vse se0 0 pulse(0 {vdd} 3n 1n 1n 20n 50n)
rse se0 se 50
* IBIAS: 20 uA from a bench pfet mirror on its own supply (as the bias bench); weipa_bias on (PD=0)
vbsup vbsup 0 {vdd}
ibref bd 0 20u
xmbd bd bd vbsup vbsup sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
xmbo ibias bd vbsup vbsup sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
xbias vdd 0 ibias lo vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbn vcmi weipa_bias
* VCM through 50 ohm with the core's 4 pF; the samplers' source at VCM
vcm cm 0 0.9
rcm cm vcm 50
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=8
vin0 vin0 0 0.9

* ======== opamp 1: weipa_ota_a in stage 1 (weipa_mdac_a: Cf 250 fF, Cs_a = Cs_b = 125 fF a side)
* references of this block: 50 ohm each and the core's 10 pF MIM decoupling
vrp1 rp1 0 1.15
rrp1 rp1 vrefp1 50
vrn1 rn1 0 0.65
rrn1 rn1 vrefn1 50
xdrp1 vrefp1 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xdrn1 vrefn1 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xo1 vdd 0 b1xp b1xn p pb vbp1 vbn vrefp1 vrefn1 b1fbp b1fbn b1nfp b1nfn b1nap b1nan b1nbp b1nbn weipa_ota_a
* probe at the feedback branch: series source from the opamp pin b1fb* to the Cf plates b1cf*, shunt current into the pin
vp1p b1cfp b1fbp dc 0 ac 0
ip1p 0 b1fbp dc 0 ac 0
vp1n b1cfn b1fbn dc 0 ac 0
ip1n 0 b1fbn dc 0 ac 0
* CMFB loop (Blackman): common-mode current into both feedback branches; cx1 on VC: 1e-30 F live, 1 F held
ic1p 0 b1fbp dc 0 ac 0
ic1n 0 b1fbn dc 0 ac 0
cx1 xo1.vc vdd 1e-30
* own array and switches: RST=SE, AMP=P; digit 0 (DHI=0, DLO=VDD): P side Cs_a to VREFP, Cs_b to VREFN
xm1 vdd 0 vrefp1 vrefn1 vcmi b1xp b1xn b1cfp b1cfn b1cap b1can b1cbp b1cbn se p pb lo hi hi lo weipa_mdac_a
* the plates' sampling switches: stage 1's two bootstrapped samplers (CK=S), inputs at VCM through 200 ohm
rvi1p vin0 b1vip 200
rvi1n vin0 b1vin 200
xsp1 vdd 0 b1vip s sb b1cfp b1cap b1cbp weipa_sampler
xsn1 vdd 0 b1vin s sb b1cfn b1can b1cbn weipa_sampler
* estimated wire loads as in weipa_stage_a: summing nodes 2 fF, routes to the next array 6 fF
cwx1p b1xp 0 2f
cwx1n b1xn 0 2f
cwo1nfp b1nfp 0 6f
cwo1nfn b1nfn 0 6f
cwo1nap b1nap 0 6f
cwo1nan b1nan 0 6f
cwo1nbp b1nbp 0 6f
cwo1nbn b1nbn 0 6f
* stage 2 sampling (held: RST=VDD, AMP=0): its array and its two comparators on the Cf branch
* (CLK=0, PD=VDD); digits as the stage wires them; summing-node wire loads 2 fF
xmn1 vdd 0 vrefp1 vrefn1 vcmi b1yp b1yn b1nfp b1nfn b1nap b1nan b1nbp b1nbn hi lo hi b1dh b1dhb b1dl b1dlb weipa_mdac_a
xchn1 vdd 0 b1nfp b1nfn vrefn1 vrefp1 lo hi b1dh b1dhb weipa_cmp_q
xcln1 vdd 0 b1nfp b1nfn vrefp1 vrefn1 lo hi b1dl b1dlb weipa_cmp_q
cwy1p b1yp 0 2f
cwy1n b1yn 0 2f
* DC network (review R6): R = 0.0001 s / C across Cf and each Cs half, in series with the sampled VCM - VCMI
rd1fp b1cfp b1qfp 4e+08
vd1fp b1qfp b1efp 0
ed1fp b1efp b1xp vcm vcmi 1
rd1ap b1cap b1qap 8e+08
vd1ap b1qap b1eap 0
ed1ap b1eap b1xp vcm vcmi 1
rd1bp b1cbp b1qbp 8e+08
vd1bp b1qbp b1ebp 0
ed1bp b1ebp b1xp vcm vcmi 1
rd1fn b1cfn b1qfn 4e+08
vd1fn b1qfn b1efn 0
ed1fn b1efn b1xn vcm vcmi 1
rd1an b1can b1qan 8e+08
vd1an b1qan b1ean 0
ed1an b1ean b1xn vcm vcmi 1
rd1bn b1cbn b1qbn 8e+08
vd1bn b1qbn b1ebn 0
ed1bn b1ebn b1xn vcm vcmi 1
* the CMFB capacitors (60 fF each) hold VBP - VREFP and VBP - VREFN from their refresh: R*C = 0.0001 s
rdm1p xo1.vc b1qmp 1.667e+09
vdm1p b1qmp b1emp 0
edm1p b1emp xo1.ocmp vbp1 vrefp1 1
rdm1n xo1.vc b1qmn 1.667e+09
vdm1n b1qmn b1emn 0
edm1n b1emn xo1.ocmn vbp1 vrefn1 1

* ======== opamp 2: weipa_ota_a in stage 2 (weipa_mdac_a: Cf 250 fF, Cs_a = Cs_b = 125 fF a side)
* references of this block: 50 ohm each and the core's 10 pF MIM decoupling
vrp2 rp2 0 1.15
rrp2 rp2 vrefp2 50
vrn2 rn2 0 0.65
rrn2 rn2 vrefn2 50
xdrp2 vrefp2 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xdrn2 vrefn2 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xo2 vdd 0 b2xp b2xn p pb vbp2 vbn vrefp2 vrefn2 b2fbp b2fbn b2nfp b2nfn b2nap b2nan b2nbp b2nbn weipa_ota_a
* probe at the feedback branch: series source from the opamp pin b2fb* to the Cf plates b2cf*, shunt current into the pin
vp2p b2cfp b2fbp dc 0 ac 0
ip2p 0 b2fbp dc 0 ac 0
vp2n b2cfn b2fbn dc 0 ac 0
ip2n 0 b2fbn dc 0 ac 0
* CMFB loop (Blackman): common-mode current into both feedback branches; cx2 on VC: 1e-30 F live, 1 F held
ic2p 0 b2fbp dc 0 ac 0
ic2n 0 b2fbn dc 0 ac 0
cx2 xo2.vc vdd 1e-30
* own array and switches: RST=SE, AMP=P; digit 0 (DHI=0, DLO=VDD): P side Cs_a to VREFP, Cs_b to VREFN
xm2 vdd 0 vrefp2 vrefn2 vcmi b2xp b2xn b2cfp b2cfn b2cap b2can b2cbp b2cbn se p pb lo hi hi lo weipa_mdac_a
* the plates' sampling switches: two weipa_sampler (CK=S) stand in for opamp 1's branches, inputs at VCM
* through 200 ohm
rvi2p vin0 b2vip 200
rvi2n vin0 b2vin 200
xsp2 vdd 0 b2vip s sb b2cfp b2cap b2cbp weipa_sampler
xsn2 vdd 0 b2vin s sb b2cfn b2can b2cbn weipa_sampler
* estimated wire loads as in weipa_stage_a: summing nodes 2 fF, routes to the next array 6 fF
cwx2p b2xp 0 2f
cwx2n b2xn 0 2f
cwo2nfp b2nfp 0 6f
cwo2nfn b2nfn 0 6f
cwo2nap b2nap 0 6f
cwo2nan b2nan 0 6f
cwo2nbp b2nbp 0 6f
cwo2nbn b2nbn 0 6f
* stage 3 sampling (held: RST=VDD, AMP=0): its array and its two comparators on the Cf branch
* (CLK=0, PD=VDD); digits as the stage wires them; summing-node wire loads 2 fF
xmn2 vdd 0 vrefp2 vrefn2 vcmi b2yp b2yn b2nfp b2nfn b2nap b2nan b2nbp b2nbn hi lo hi b2dh b2dhb b2dl b2dlb weipa_mdac_b
xchn2 vdd 0 b2nfp b2nfn vrefn2 vrefp2 lo hi b2dh b2dhb weipa_cmp_q
xcln2 vdd 0 b2nfp b2nfn vrefp2 vrefn2 lo hi b2dl b2dlb weipa_cmp_q
cwy2p b2yp 0 2f
cwy2n b2yn 0 2f
* DC network (review R6): R = 0.0001 s / C across Cf and each Cs half, in series with the sampled VCM - VCMI
rd2fp b2cfp b2qfp 4e+08
vd2fp b2qfp b2efp 0
ed2fp b2efp b2xp vcm vcmi 1
rd2ap b2cap b2qap 8e+08
vd2ap b2qap b2eap 0
ed2ap b2eap b2xp vcm vcmi 1
rd2bp b2cbp b2qbp 8e+08
vd2bp b2qbp b2ebp 0
ed2bp b2ebp b2xp vcm vcmi 1
rd2fn b2cfn b2qfn 4e+08
vd2fn b2qfn b2efn 0
ed2fn b2efn b2xn vcm vcmi 1
rd2an b2can b2qan 8e+08
vd2an b2qan b2ean 0
ed2an b2ean b2xn vcm vcmi 1
rd2bn b2cbn b2qbn 8e+08
vd2bn b2qbn b2ebn 0
ed2bn b2ebn b2xn vcm vcmi 1
* the CMFB capacitors (60 fF each) hold VBP - VREFP and VBP - VREFN from their refresh: R*C = 0.0001 s
rdm2p xo2.vc b2qmp 1.667e+09
vdm2p b2qmp b2emp 0
edm2p b2emp xo2.ocmp vbp2 vrefp2 1
rdm2n xo2.vc b2qmn 1.667e+09
vdm2n b2qmn b2emn 0
edm2n b2emn xo2.ocmn vbp2 vrefn2 1

* ======== opamp 3: weipa_ota_b in stage 3 (weipa_mdac_b: Cf 125 fF, Cs_a = Cs_b = 62.5 fF a side)
* references of this block: 50 ohm each and the core's 10 pF MIM decoupling
vrp3 rp3 0 1.15
rrp3 rp3 vrefp3 50
vrn3 rn3 0 0.65
rrn3 rn3 vrefn3 50
xdrp3 vrefp3 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xdrn3 vrefn3 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xo3 vdd 0 b3xp b3xn p pb vbp3 vbn vrefp3 vrefn3 b3fbp b3fbn b3nfp b3nfn b3nap b3nan b3nbp b3nbn weipa_ota_b
* probe at the feedback branch: series source from the opamp pin b3fb* to the Cf plates b3cf*, shunt current into the pin
vp3p b3cfp b3fbp dc 0 ac 0
ip3p 0 b3fbp dc 0 ac 0
vp3n b3cfn b3fbn dc 0 ac 0
ip3n 0 b3fbn dc 0 ac 0
* CMFB loop (Blackman): common-mode current into both feedback branches; cx3 on VC: 1e-30 F live, 1 F held
ic3p 0 b3fbp dc 0 ac 0
ic3n 0 b3fbn dc 0 ac 0
cx3 xo3.vc vdd 1e-30
* own array and switches: RST=SE, AMP=P; digit 0 (DHI=0, DLO=VDD): P side Cs_a to VREFP, Cs_b to VREFN
xm3 vdd 0 vrefp3 vrefn3 vcmi b3xp b3xn b3cfp b3cfn b3cap b3can b3cbp b3cbn se p pb lo hi hi lo weipa_mdac_b
* the plates' sampling switches: two weipa_sampler (CK=S) stand in for opamp 2's branches, inputs at VCM
* through 200 ohm
rvi3p vin0 b3vip 200
rvi3n vin0 b3vin 200
xsp3 vdd 0 b3vip s sb b3cfp b3cap b3cbp weipa_sampler
xsn3 vdd 0 b3vin s sb b3cfn b3can b3cbn weipa_sampler
* estimated wire loads as in weipa_stage_b: summing nodes 2 fF, routes to the next array 6 fF
cwx3p b3xp 0 2f
cwx3n b3xn 0 2f
cwo3nfp b3nfp 0 6f
cwo3nfn b3nfn 0 6f
cwo3nap b3nap 0 6f
cwo3nan b3nan 0 6f
cwo3nbp b3nbp 0 6f
cwo3nbn b3nbn 0 6f
* stage 4 sampling (held: RST=VDD, AMP=0): its array and its two comparators on the Cf branch
* (CLK=0, PD=VDD); digits as the stage wires them; summing-node wire loads 2 fF
xmn3 vdd 0 vrefp3 vrefn3 vcmi b3yp b3yn b3nfp b3nfn b3nap b3nan b3nbp b3nbn hi lo hi b3dh b3dhb b3dl b3dlb weipa_mdac_b
xchn3 vdd 0 b3nfp b3nfn vrefn3 vrefp3 lo hi b3dh b3dhb weipa_cmp_q
xcln3 vdd 0 b3nfp b3nfn vrefp3 vrefn3 lo hi b3dl b3dlb weipa_cmp_q
cwy3p b3yp 0 2f
cwy3n b3yn 0 2f
* DC network (review R6): R = 0.0001 s / C across Cf and each Cs half, in series with the sampled VCM - VCMI
rd3fp b3cfp b3qfp 8e+08
vd3fp b3qfp b3efp 0
ed3fp b3efp b3xp vcm vcmi 1
rd3ap b3cap b3qap 1.6e+09
vd3ap b3qap b3eap 0
ed3ap b3eap b3xp vcm vcmi 1
rd3bp b3cbp b3qbp 1.6e+09
vd3bp b3qbp b3ebp 0
ed3bp b3ebp b3xp vcm vcmi 1
rd3fn b3cfn b3qfn 8e+08
vd3fn b3qfn b3efn 0
ed3fn b3efn b3xn vcm vcmi 1
rd3an b3can b3qan 1.6e+09
vd3an b3qan b3ean 0
ed3an b3ean b3xn vcm vcmi 1
rd3bn b3cbn b3qbn 1.6e+09
vd3bn b3qbn b3ebn 0
ed3bn b3ebn b3xn vcm vcmi 1
* the CMFB capacitors (30 fF each) hold VBP - VREFP and VBP - VREFN from their refresh: R*C = 0.0001 s
rdm3p xo3.vc b3qmp 3.333e+09
vdm3p b3qmp b3emp 0
edm3p b3emp xo3.ocmp vbp3 vrefp3 1
rdm3n xo3.vc b3qmn 3.333e+09
vdm3n b3qmn b3emn 0
edm3n b3emn xo3.ocmn vbp3 vrefn3 1

* ======== opamp 4: weipa_ota_b in stage 4 (weipa_mdac_b: Cf 125 fF, Cs_a = Cs_b = 62.5 fF a side)
* references of this block: 50 ohm each and the core's 10 pF MIM decoupling
vrp4 rp4 0 1.15
rrp4 rp4 vrefp4 50
vrn4 rn4 0 0.65
rrn4 rn4 vrefn4 50
xdrp4 vrefp4 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xdrn4 vrefn4 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xo4 vdd 0 b4xp b4xn p pb vbp4 vbn vrefp4 vrefn4 b4fbp b4fbn b4nfp b4nfn b4nap b4nan b4nbp b4nbn weipa_ota_b
* probe at the feedback branch: series source from the opamp pin b4fb* to the Cf plates b4cf*, shunt current into the pin
vp4p b4cfp b4fbp dc 0 ac 0
ip4p 0 b4fbp dc 0 ac 0
vp4n b4cfn b4fbn dc 0 ac 0
ip4n 0 b4fbn dc 0 ac 0
* CMFB loop (Blackman): common-mode current into both feedback branches; cx4 on VC: 1e-30 F live, 1 F held
ic4p 0 b4fbp dc 0 ac 0
ic4n 0 b4fbn dc 0 ac 0
cx4 xo4.vc vdd 1e-30
* own array and switches: RST=SE, AMP=P; digit 0 (DHI=0, DLO=VDD): P side Cs_a to VREFP, Cs_b to VREFN
xm4 vdd 0 vrefp4 vrefn4 vcmi b4xp b4xn b4cfp b4cfn b4cap b4can b4cbp b4cbn se p pb lo hi hi lo weipa_mdac_b
* the plates' sampling switches: two weipa_sampler (CK=S) stand in for opamp 3's branches, inputs at VCM
* through 200 ohm
rvi4p vin0 b4vip 200
rvi4n vin0 b4vin 200
xsp4 vdd 0 b4vip s sb b4cfp b4cap b4cbp weipa_sampler
xsn4 vdd 0 b4vin s sb b4cfn b4can b4cbn weipa_sampler
* estimated wire loads as in weipa_stage_b: summing nodes 2 fF, routes to the next array 6 fF
cwx4p b4xp 0 2f
cwx4n b4xn 0 2f
cwo4nfp b4nfp 0 6f
cwo4nfn b4nfn 0 6f
cwo4nap b4nap 0 6f
cwo4nan b4nan 0 6f
cwo4nbp b4nbp 0 6f
cwo4nbn b4nbn 0 6f
* stage 5 sampling (held: RST=VDD, AMP=0): its array and its two comparators on the Cf branch
* (CLK=0, PD=VDD); digits as the stage wires them; summing-node wire loads 2 fF
xmn4 vdd 0 vrefp4 vrefn4 vcmi b4yp b4yn b4nfp b4nfn b4nap b4nan b4nbp b4nbn hi lo hi b4dh b4dhb b4dl b4dlb weipa_mdac_b
xchn4 vdd 0 b4nfp b4nfn vrefn4 vrefp4 lo hi b4dh b4dhb weipa_cmp_q
xcln4 vdd 0 b4nfp b4nfn vrefp4 vrefn4 lo hi b4dl b4dlb weipa_cmp_q
cwy4p b4yp 0 2f
cwy4n b4yn 0 2f
* DC network (review R6): R = 0.0001 s / C across Cf and each Cs half, in series with the sampled VCM - VCMI
rd4fp b4cfp b4qfp 8e+08
vd4fp b4qfp b4efp 0
ed4fp b4efp b4xp vcm vcmi 1
rd4ap b4cap b4qap 1.6e+09
vd4ap b4qap b4eap 0
ed4ap b4eap b4xp vcm vcmi 1
rd4bp b4cbp b4qbp 1.6e+09
vd4bp b4qbp b4ebp 0
ed4bp b4ebp b4xp vcm vcmi 1
rd4fn b4cfn b4qfn 8e+08
vd4fn b4qfn b4efn 0
ed4fn b4efn b4xn vcm vcmi 1
rd4an b4can b4qan 1.6e+09
vd4an b4qan b4ean 0
ed4an b4ean b4xn vcm vcmi 1
rd4bn b4cbn b4qbn 1.6e+09
vd4bn b4qbn b4ebn 0
ed4bn b4ebn b4xn vcm vcmi 1
* the CMFB capacitors (30 fF each) hold VBP - VREFP and VBP - VREFN from their refresh: R*C = 0.0001 s
rdm4p xo4.vc b4qmp 3.333e+09
vdm4p b4qmp b4emp 0
edm4p b4emp xo4.ocmp vbp4 vrefp4 1
rdm4n xo4.vc b4qmn 3.333e+09
vdm4n b4qmn b4emn 0
edm4n b4emn xo4.ocmn vbp4 vrefn4 1

* ======== opamp 5: weipa_ota_b in stage 5 (weipa_mdac_b: Cf 125 fF, Cs_a = Cs_b = 62.5 fF a side)
* references of this block: 50 ohm each and the core's 10 pF MIM decoupling
vrp5 rp5 0 1.15
rrp5 rp5 vrefp5 50
vrn5 rn5 0 0.65
rrn5 rn5 vrefn5 50
xdrp5 vrefp5 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xdrn5 vrefn5 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xo5 vdd 0 b5xp b5xn p pb vbp5 vbn vrefp5 vrefn5 b5fbp b5fbn b5nfp b5nfn b5nap b5nan b5nbp b5nbn weipa_ota_b
* probe at the feedback branch: series source from the opamp pin b5fb* to the Cf plates b5cf*, shunt current into the pin
vp5p b5cfp b5fbp dc 0 ac 0
ip5p 0 b5fbp dc 0 ac 0
vp5n b5cfn b5fbn dc 0 ac 0
ip5n 0 b5fbn dc 0 ac 0
* CMFB loop (Blackman): common-mode current into both feedback branches; cx5 on VC: 1e-30 F live, 1 F held
ic5p 0 b5fbp dc 0 ac 0
ic5n 0 b5fbn dc 0 ac 0
cx5 xo5.vc vdd 1e-30
* own array and switches: RST=SE, AMP=P; digit 0 (DHI=0, DLO=VDD): P side Cs_a to VREFP, Cs_b to VREFN
xm5 vdd 0 vrefp5 vrefn5 vcmi b5xp b5xn b5cfp b5cfn b5cap b5can b5cbp b5cbn se p pb lo hi hi lo weipa_mdac_b
* the plates' sampling switches: two weipa_sampler (CK=S) stand in for opamp 4's branches, inputs at VCM
* through 200 ohm
rvi5p vin0 b5vip 200
rvi5n vin0 b5vin 200
xsp5 vdd 0 b5vip s sb b5cfp b5cap b5cbp weipa_sampler
xsn5 vdd 0 b5vin s sb b5cfn b5can b5cbn weipa_sampler
* estimated wire loads as in weipa_stage_b: summing nodes 2 fF, routes to the next array 6 fF
cwx5p b5xp 0 2f
cwx5n b5xn 0 2f
cwo5nfp b5nfp 0 6f
cwo5nfn b5nfn 0 6f
cwo5nap b5nap 0 6f
cwo5nan b5nan 0 6f
cwo5nbp b5nbp 0 6f
cwo5nbn b5nbn 0 6f
* stage 6 sampling (held: RST=VDD, AMP=0): its array and its two comparators on the Cf branch
* (CLK=0, PD=VDD); digits as the stage wires them; summing-node wire loads 2 fF
xmn5 vdd 0 vrefp5 vrefn5 vcmi b5yp b5yn b5nfp b5nfn b5nap b5nan b5nbp b5nbn hi lo hi b5dh b5dhb b5dl b5dlb weipa_mdac_b
xchn5 vdd 0 b5nfp b5nfn vrefn5 vrefp5 lo hi b5dh b5dhb weipa_cmp_q
xcln5 vdd 0 b5nfp b5nfn vrefp5 vrefn5 lo hi b5dl b5dlb weipa_cmp_q
cwy5p b5yp 0 2f
cwy5n b5yn 0 2f
* DC network (review R6): R = 0.0001 s / C across Cf and each Cs half, in series with the sampled VCM - VCMI
rd5fp b5cfp b5qfp 8e+08
vd5fp b5qfp b5efp 0
ed5fp b5efp b5xp vcm vcmi 1
rd5ap b5cap b5qap 1.6e+09
vd5ap b5qap b5eap 0
ed5ap b5eap b5xp vcm vcmi 1
rd5bp b5cbp b5qbp 1.6e+09
vd5bp b5qbp b5ebp 0
ed5bp b5ebp b5xp vcm vcmi 1
rd5fn b5cfn b5qfn 8e+08
vd5fn b5qfn b5efn 0
ed5fn b5efn b5xn vcm vcmi 1
rd5an b5can b5qan 1.6e+09
vd5an b5qan b5ean 0
ed5an b5ean b5xn vcm vcmi 1
rd5bn b5cbn b5qbn 1.6e+09
vd5bn b5qbn b5ebn 0
ed5bn b5ebn b5xn vcm vcmi 1
* the CMFB capacitors (30 fF each) hold VBP - VREFP and VBP - VREFN from their refresh: R*C = 0.0001 s
rdm5p xo5.vc b5qmp 3.333e+09
vdm5p b5qmp b5emp 0
edm5p b5emp xo5.ocmp vbp5 vrefp5 1
rdm5n xo5.vc b5qmn 3.333e+09
vdm5n b5qmn b5emn 0
edm5n b5emn xo5.ocmn vbp5 vrefn5 1

* ======== opamp 6: weipa_ota_b in stage 6 (weipa_mdac_b: Cf 125 fF, Cs_a = Cs_b = 62.5 fF a side)
* references of this block: 50 ohm each and the core's 10 pF MIM decoupling
vrp6 rp6 0 1.15
rrp6 rp6 vrefp6 50
vrn6 rn6 0 0.65
rrn6 rn6 vrefn6 50
xdrp6 vrefp6 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xdrn6 vrefn6 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xo6 vdd 0 b6xp b6xn p pb vbp6 vbn vrefp6 vrefn6 b6fbp b6fbn b6nfp b6nfn b6nap b6nan b6nbp b6nbn weipa_ota_b
* probe at the feedback branch: series source from the opamp pin b6fb* to the Cf plates b6cf*, shunt current into the pin
vp6p b6cfp b6fbp dc 0 ac 0
ip6p 0 b6fbp dc 0 ac 0
vp6n b6cfn b6fbn dc 0 ac 0
ip6n 0 b6fbn dc 0 ac 0
* CMFB loop (Blackman): common-mode current into both feedback branches; cx6 on VC: 1e-30 F live, 1 F held
ic6p 0 b6fbp dc 0 ac 0
ic6n 0 b6fbn dc 0 ac 0
cx6 xo6.vc vdd 1e-30
* own array and switches: RST=SE, AMP=P; digit 0 (DHI=0, DLO=VDD): P side Cs_a to VREFP, Cs_b to VREFN
xm6 vdd 0 vrefp6 vrefn6 vcmi b6xp b6xn b6cfp b6cfn b6cap b6can b6cbp b6cbn se p pb lo hi hi lo weipa_mdac_b
* the plates' sampling switches: two weipa_sampler (CK=S) stand in for opamp 5's branches, inputs at VCM
* through 200 ohm
rvi6p vin0 b6vip 200
rvi6n vin0 b6vin 200
xsp6 vdd 0 b6vip s sb b6cfp b6cap b6cbp weipa_sampler
xsn6 vdd 0 b6vin s sb b6cfn b6can b6cbn weipa_sampler
* estimated wire loads as in weipa_stage_b: summing nodes 2 fF, routes to the next array 6 fF
cwx6p b6xp 0 2f
cwx6n b6xn 0 2f
cwo6nfp b6nfp 0 6f
cwo6nfn b6nfn 0 6f
cwo6nap b6nap 0 6f
cwo6nan b6nan 0 6f
cwo6nbp b6nbp 0 6f
cwo6nbn b6nbn 0 6f
* the flash back end: three weipa_cmp_h on the Cf branch (LAT=0, PD=VDD), dummy loads on the Cs branches
xfl6 vdd 0 vrefp6 vrefn6 vcm b6nfp b6nfn b6nap b6nan b6nbp b6nbn lo hi b6f0 b6f1 b6f2 weipa_flash
* DC network (review R6): R = 0.0001 s / C across Cf and each Cs half, in series with the sampled VCM - VCMI
rd6fp b6cfp b6qfp 8e+08
vd6fp b6qfp b6efp 0
ed6fp b6efp b6xp vcm vcmi 1
rd6ap b6cap b6qap 1.6e+09
vd6ap b6qap b6eap 0
ed6ap b6eap b6xp vcm vcmi 1
rd6bp b6cbp b6qbp 1.6e+09
vd6bp b6qbp b6ebp 0
ed6bp b6ebp b6xp vcm vcmi 1
rd6fn b6cfn b6qfn 8e+08
vd6fn b6qfn b6efn 0
ed6fn b6efn b6xn vcm vcmi 1
rd6an b6can b6qan 1.6e+09
vd6an b6qan b6ean 0
ed6an b6ean b6xn vcm vcmi 1
rd6bn b6cbn b6qbn 1.6e+09
vd6bn b6qbn b6ebn 0
ed6bn b6ebn b6xn vcm vcmi 1
* the CMFB capacitors (30 fF each) hold VBP - VREFP and VBP - VREFN from their refresh: R*C = 0.0001 s
rdm6p xo6.vc b6qmp 3.333e+09
vdm6p b6qmp b6emp 0
edm6p b6emp xo6.ocmp vbp6 vrefp6 1
rdm6n xo6.vc b6qmn 3.333e+09
vdm6n b6qmn b6emn 0
edm6n b6emn xo6.ocmn vbp6 vrefn6 1

.control
set num_threads=1
option klu=0 gmin=1e-15
save vcm vcmi b1fbp b1fbn b1xp b1xn b1cap b1can b1cbp b1cbn xo1.vc xo1.ocmp xo1.ocmn vbp1 vrefp1 vrefn1 i(vp1p) b2fbp b2fbn b2xp b2xn b2cap b2can b2cbp b2cbn xo2.vc xo2.ocmp xo2.ocmn vbp2 vrefp2 vrefn2 i(vp2p) b3fbp b3fbn b3xp b3xn b3cap b3can b3cbp b3cbn xo3.vc xo3.ocmp xo3.ocmn vbp3 vrefp3 vrefn3 i(vp3p) b4fbp b4fbn b4xp b4xn b4cap b4can b4cbp b4cbn xo4.vc xo4.ocmp xo4.ocmn vbp4 vrefp4 vrefn4 i(vp4p) b5fbp b5fbn b5xp b5xn b5cap b5can b5cbp b5cbn xo5.vc xo5.ocmp xo5.ocmn vbp5 vrefp5 vrefn5 i(vp5p) b6fbp b6fbn b6xp b6xn b6cap b6can b6cbp b6cbn xo6.vc xo6.ocmp xo6.ocmn vbp6 vrefp6 vrefn6 i(vp6p)
* ---- transient from the held state: every block switched through two conversions (P falls at 1 ns)
tran 0.2n 100.5n
let nt = length(time) - 1
let icm_1 = (v(b1fbp)[0]+v(b1fbn)[0])/2
let tcm_1 = (v(b1fbp)[nt]+v(b1fbn)[nt])/2
let tx_1 = (v(b1xp)[nt]+v(b1xn)[nt])/2
let tdm_1 = v(b1fbp)[nt]-v(b1fbn)[nt]
let dq = v(b1fbp)[nt] - v(b1xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd1fp dc = $&dq
let dq = v(b1cap)[nt] - v(b1xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd1ap dc = $&dq
let dq = v(b1cbp)[nt] - v(b1xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd1bp dc = $&dq
let dq = v(xo1.vc)[nt] - v(xo1.ocmp)[nt] - (v(vbp1)[nt] - v(vrefp1)[nt])
alter vdm1p dc = $&dq
let dq = v(b1fbn)[nt] - v(b1xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd1fn dc = $&dq
let dq = v(b1can)[nt] - v(b1xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd1an dc = $&dq
let dq = v(b1cbn)[nt] - v(b1xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd1bn dc = $&dq
let dq = v(xo1.vc)[nt] - v(xo1.ocmn)[nt] - (v(vbp1)[nt] - v(vrefn1)[nt])
alter vdm1n dc = $&dq
let icm_2 = (v(b2fbp)[0]+v(b2fbn)[0])/2
let tcm_2 = (v(b2fbp)[nt]+v(b2fbn)[nt])/2
let tx_2 = (v(b2xp)[nt]+v(b2xn)[nt])/2
let tdm_2 = v(b2fbp)[nt]-v(b2fbn)[nt]
let dq = v(b2fbp)[nt] - v(b2xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd2fp dc = $&dq
let dq = v(b2cap)[nt] - v(b2xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd2ap dc = $&dq
let dq = v(b2cbp)[nt] - v(b2xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd2bp dc = $&dq
let dq = v(xo2.vc)[nt] - v(xo2.ocmp)[nt] - (v(vbp2)[nt] - v(vrefp2)[nt])
alter vdm2p dc = $&dq
let dq = v(b2fbn)[nt] - v(b2xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd2fn dc = $&dq
let dq = v(b2can)[nt] - v(b2xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd2an dc = $&dq
let dq = v(b2cbn)[nt] - v(b2xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd2bn dc = $&dq
let dq = v(xo2.vc)[nt] - v(xo2.ocmn)[nt] - (v(vbp2)[nt] - v(vrefn2)[nt])
alter vdm2n dc = $&dq
let icm_3 = (v(b3fbp)[0]+v(b3fbn)[0])/2
let tcm_3 = (v(b3fbp)[nt]+v(b3fbn)[nt])/2
let tx_3 = (v(b3xp)[nt]+v(b3xn)[nt])/2
let tdm_3 = v(b3fbp)[nt]-v(b3fbn)[nt]
let dq = v(b3fbp)[nt] - v(b3xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd3fp dc = $&dq
let dq = v(b3cap)[nt] - v(b3xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd3ap dc = $&dq
let dq = v(b3cbp)[nt] - v(b3xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd3bp dc = $&dq
let dq = v(xo3.vc)[nt] - v(xo3.ocmp)[nt] - (v(vbp3)[nt] - v(vrefp3)[nt])
alter vdm3p dc = $&dq
let dq = v(b3fbn)[nt] - v(b3xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd3fn dc = $&dq
let dq = v(b3can)[nt] - v(b3xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd3an dc = $&dq
let dq = v(b3cbn)[nt] - v(b3xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd3bn dc = $&dq
let dq = v(xo3.vc)[nt] - v(xo3.ocmn)[nt] - (v(vbp3)[nt] - v(vrefn3)[nt])
alter vdm3n dc = $&dq
let icm_4 = (v(b4fbp)[0]+v(b4fbn)[0])/2
let tcm_4 = (v(b4fbp)[nt]+v(b4fbn)[nt])/2
let tx_4 = (v(b4xp)[nt]+v(b4xn)[nt])/2
let tdm_4 = v(b4fbp)[nt]-v(b4fbn)[nt]
let dq = v(b4fbp)[nt] - v(b4xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd4fp dc = $&dq
let dq = v(b4cap)[nt] - v(b4xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd4ap dc = $&dq
let dq = v(b4cbp)[nt] - v(b4xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd4bp dc = $&dq
let dq = v(xo4.vc)[nt] - v(xo4.ocmp)[nt] - (v(vbp4)[nt] - v(vrefp4)[nt])
alter vdm4p dc = $&dq
let dq = v(b4fbn)[nt] - v(b4xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd4fn dc = $&dq
let dq = v(b4can)[nt] - v(b4xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd4an dc = $&dq
let dq = v(b4cbn)[nt] - v(b4xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd4bn dc = $&dq
let dq = v(xo4.vc)[nt] - v(xo4.ocmn)[nt] - (v(vbp4)[nt] - v(vrefn4)[nt])
alter vdm4n dc = $&dq
let icm_5 = (v(b5fbp)[0]+v(b5fbn)[0])/2
let tcm_5 = (v(b5fbp)[nt]+v(b5fbn)[nt])/2
let tx_5 = (v(b5xp)[nt]+v(b5xn)[nt])/2
let tdm_5 = v(b5fbp)[nt]-v(b5fbn)[nt]
let dq = v(b5fbp)[nt] - v(b5xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd5fp dc = $&dq
let dq = v(b5cap)[nt] - v(b5xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd5ap dc = $&dq
let dq = v(b5cbp)[nt] - v(b5xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd5bp dc = $&dq
let dq = v(xo5.vc)[nt] - v(xo5.ocmp)[nt] - (v(vbp5)[nt] - v(vrefp5)[nt])
alter vdm5p dc = $&dq
let dq = v(b5fbn)[nt] - v(b5xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd5fn dc = $&dq
let dq = v(b5can)[nt] - v(b5xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd5an dc = $&dq
let dq = v(b5cbn)[nt] - v(b5xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd5bn dc = $&dq
let dq = v(xo5.vc)[nt] - v(xo5.ocmn)[nt] - (v(vbp5)[nt] - v(vrefn5)[nt])
alter vdm5n dc = $&dq
let icm_6 = (v(b6fbp)[0]+v(b6fbn)[0])/2
let tcm_6 = (v(b6fbp)[nt]+v(b6fbn)[nt])/2
let tx_6 = (v(b6xp)[nt]+v(b6xn)[nt])/2
let tdm_6 = v(b6fbp)[nt]-v(b6fbn)[nt]
let dq = v(b6fbp)[nt] - v(b6xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd6fp dc = $&dq
let dq = v(b6cap)[nt] - v(b6xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd6ap dc = $&dq
let dq = v(b6cbp)[nt] - v(b6xp)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd6bp dc = $&dq
let dq = v(xo6.vc)[nt] - v(xo6.ocmp)[nt] - (v(vbp6)[nt] - v(vrefp6)[nt])
alter vdm6p dc = $&dq
let dq = v(b6fbn)[nt] - v(b6xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd6fn dc = $&dq
let dq = v(b6can)[nt] - v(b6xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd6an dc = $&dq
let dq = v(b6cbn)[nt] - v(b6xn)[nt] - (v(vcm)[nt] - v(vcmi)[nt])
alter vd6bn dc = $&dq
let dq = v(xo6.vc)[nt] - v(xo6.ocmn)[nt] - (v(vbp6)[nt] - v(vrefn6)[nt])
alter vdm6n dc = $&dq
* ---- operating point with the charge state of the end of amplification
op
let ocm_1 = (v(b1fbp)+v(b1fbn))/2
let xcm_1 = (v(b1xp)+v(b1xn))/2
let ocm_2 = (v(b2fbp)+v(b2fbn))/2
let xcm_2 = (v(b2xp)+v(b2xn))/2
let ocm_3 = (v(b3fbp)+v(b3fbn))/2
let xcm_3 = (v(b3xp)+v(b3xn))/2
let ocm_4 = (v(b4fbp)+v(b4fbn))/2
let xcm_4 = (v(b4xp)+v(b4xn))/2
let ocm_5 = (v(b5fbp)+v(b5fbn))/2
let xcm_5 = (v(b5xp)+v(b5xn))/2
let ocm_6 = (v(b6fbp)+v(b6fbn))/2
let xcm_6 = (v(b6xp)+v(b6xn))/2
* ---- ac 1: series sources, opposite phase on the two sides (all six opamps at once)
alter @vp1p[acmag] = 1
alter @vp1n[acmag] = -1
alter @vp2p[acmag] = 1
alter @vp2n[acmag] = -1
alter @vp3p[acmag] = 1
alter @vp3n[acmag] = -1
alter @vp4p[acmag] = 1
alter @vp4n[acmag] = -1
alter @vp5p[acmag] = 1
alter @vp5n[acmag] = -1
alter @vp6p[acmag] = 1
alter @vp6n[acmag] = -1
ac dec 30 1k 3g
alter @vp1p[acmag] = 0
alter @vp1n[acmag] = 0
alter @vp2p[acmag] = 0
alter @vp2n[acmag] = 0
alter @vp3p[acmag] = 0
alter @vp3n[acmag] = 0
alter @vp4p[acmag] = 0
alter @vp4n[acmag] = 0
alter @vp5p[acmag] = 0
alter @vp5n[acmag] = 0
alter @vp6p[acmag] = 0
alter @vp6n[acmag] = 0
* ---- ac 2: shunt currents, opposite phase
alter @ip1p[acmag] = 1
alter @ip1n[acmag] = -1
alter @ip2p[acmag] = 1
alter @ip2n[acmag] = -1
alter @ip3p[acmag] = 1
alter @ip3n[acmag] = -1
alter @ip4p[acmag] = 1
alter @ip4n[acmag] = -1
alter @ip5p[acmag] = 1
alter @ip5n[acmag] = -1
alter @ip6p[acmag] = 1
alter @ip6n[acmag] = -1
ac dec 30 1k 3g
alter @ip1p[acmag] = 0
alter @ip1n[acmag] = 0
alter @ip2p[acmag] = 0
alter @ip2n[acmag] = 0
alter @ip3p[acmag] = 0
alter @ip3n[acmag] = 0
alter @ip4p[acmag] = 0
alter @ip4n[acmag] = 0
alter @ip5p[acmag] = 0
alter @ip5n[acmag] = 0
alter @ip6p[acmag] = 0
alter @ip6n[acmag] = 0
* ---- ac 3 and 4: common-mode current into both feedback branches, CMFB loop live, then VC held
alter @ic1p[acmag] = 0.5
alter @ic1n[acmag] = 0.5
alter @ic2p[acmag] = 0.5
alter @ic2n[acmag] = 0.5
alter @ic3p[acmag] = 0.5
alter @ic3n[acmag] = 0.5
alter @ic4p[acmag] = 0.5
alter @ic4n[acmag] = 0.5
alter @ic5p[acmag] = 0.5
alter @ic5n[acmag] = 0.5
alter @ic6p[acmag] = 0.5
alter @ic6n[acmag] = 0.5
ac dec 30 1k 3g
alter cx1 1
alter cx2 1
alter cx3 1
alter cx4 1
alter cx5 1
alter cx6 1
ac dec 30 1k 3g
alter cx1 1e-30
alter @ic1p[acmag] = 0
alter @ic1n[acmag] = 0
alter cx2 1e-30
alter @ic2p[acmag] = 0
alter @ic2n[acmag] = 0
alter cx3 1e-30
alter @ic3p[acmag] = 0
alter @ic3n[acmag] = 0
alter cx4 1e-30
alter @ic4p[acmag] = 0
alter @ic4n[acmag] = 0
alter cx5 1e-30
alter @ic5p[acmag] = 0
alter @ic5n[acmag] = 0
alter cx6 1e-30
alter @ic6p[acmag] = 0
alter @ic6n[acmag] = 0
let fq = real(frequency)
* --- opamp 1
let i1 = -ac1.i(vp1p)
let i2 = -ac2.i(vp1p)
let v2 = ac2.v(b1fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = ((ac4.v(b1fbp)+ac4.v(b1fbn))/2) / ((ac3.v(b1fbp)+ac3.v(b1fbn))/2) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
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
let pm_1 = pmd_1
if pmc_1 < pmd_1
  let pm_1 = pmc_1
end
* --- opamp 2
let i1 = -ac1.i(vp2p)
let i2 = -ac2.i(vp2p)
let v2 = ac2.v(b2fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = ((ac4.v(b2fbp)+ac4.v(b2fbn))/2) / ((ac3.v(b2fbp)+ac3.v(b2fbn))/2) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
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
let pm_2 = pmd_2
if pmc_2 < pmd_2
  let pm_2 = pmc_2
end
* --- opamp 3
let i1 = -ac1.i(vp3p)
let i2 = -ac2.i(vp3p)
let v2 = ac2.v(b3fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = ((ac4.v(b3fbp)+ac4.v(b3fbn))/2) / ((ac3.v(b3fbp)+ac3.v(b3fbn))/2) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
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
let pm_3 = pmd_3
if pmc_3 < pmd_3
  let pm_3 = pmc_3
end
* --- opamp 4
let i1 = -ac1.i(vp4p)
let i2 = -ac2.i(vp4p)
let v2 = ac2.v(b4fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = ((ac4.v(b4fbp)+ac4.v(b4fbn))/2) / ((ac3.v(b4fbp)+ac3.v(b4fbn))/2) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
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
let pm_4 = pmd_4
if pmc_4 < pmd_4
  let pm_4 = pmc_4
end
* --- opamp 5
let i1 = -ac1.i(vp5p)
let i2 = -ac2.i(vp5p)
let v2 = ac2.v(b5fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = ((ac4.v(b5fbp)+ac4.v(b5fbn))/2) / ((ac3.v(b5fbp)+ac3.v(b5fbn))/2) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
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
let pm_5 = pmd_5
if pmc_5 < pmd_5
  let pm_5 = pmc_5
end
* --- opamp 6
let i1 = -ac1.i(vp6p)
let i2 = -ac2.i(vp6p)
let v2 = ac2.v(b6fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = ((ac4.v(b6fbp)+ac4.v(b6fbn))/2) / ((ac3.v(b6fbp)+ac3.v(b6fbn))/2) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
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
let pm_6 = pmd_6
if pmc_6 < pmd_6
  let pm_6 = pmc_6
end
let op_err_mv_1 = 1000*(op1.ocm_1 - tran1.tcm_1)
let op0_err_mv_1 = 1000*(tran1.icm_1 - tran1.tcm_1)
let x_err_mv_1 = 1000*(op1.xcm_1 - tran1.tx_1)
let tr_cm_1 = tran1.tcm_1
let tr_dm_mv_1 = 1000*tran1.tdm_1
let a0b = ac4.a0b_1
let pmd = ac4.pmd_1
let pmc = ac4.pmc_1
let ugd = ac4.ugd_1
let ugc = ac4.ugc_1
let pmm = ac4.pm_1
echo "* opamp 1 (weipa_ota_a)"
echo "tran_cm_v_1 = $&tr_cm_1"
echo "op_err_mv_1 = $&op_err_mv_1"
echo "op0_err_mv_1 = $&op0_err_mv_1"
echo "x_err_mv_1 = $&x_err_mv_1"
echo "a0beta_db_1 = $&a0b"
echo "ugf_mhz_1 = $&ugd"
echo "pm_dm_deg_1 = $&pmd"
echo "ugf_cm_mhz_1 = $&ugc"
echo "pm_cm_deg_1 = $&pmc"
echo "pm_deg = $&pmm"
let op_err_mv_2 = 1000*(op1.ocm_2 - tran1.tcm_2)
let op0_err_mv_2 = 1000*(tran1.icm_2 - tran1.tcm_2)
let x_err_mv_2 = 1000*(op1.xcm_2 - tran1.tx_2)
let tr_cm_2 = tran1.tcm_2
let tr_dm_mv_2 = 1000*tran1.tdm_2
let a0b = ac4.a0b_2
let pmd = ac4.pmd_2
let pmc = ac4.pmc_2
let ugd = ac4.ugd_2
let ugc = ac4.ugc_2
let pmm = ac4.pm_2
echo "* opamp 2 (weipa_ota_a)"
echo "tran_cm_v_2 = $&tr_cm_2"
echo "op_err_mv_2 = $&op_err_mv_2"
echo "op0_err_mv_2 = $&op0_err_mv_2"
echo "x_err_mv_2 = $&x_err_mv_2"
echo "a0beta_db_2 = $&a0b"
echo "ugf_mhz_2 = $&ugd"
echo "pm_dm_deg_2 = $&pmd"
echo "ugf_cm_mhz_2 = $&ugc"
echo "pm_cm_deg_2 = $&pmc"
echo "pm_deg = $&pmm"
let op_err_mv_3 = 1000*(op1.ocm_3 - tran1.tcm_3)
let op0_err_mv_3 = 1000*(tran1.icm_3 - tran1.tcm_3)
let x_err_mv_3 = 1000*(op1.xcm_3 - tran1.tx_3)
let tr_cm_3 = tran1.tcm_3
let tr_dm_mv_3 = 1000*tran1.tdm_3
let a0b = ac4.a0b_3
let pmd = ac4.pmd_3
let pmc = ac4.pmc_3
let ugd = ac4.ugd_3
let ugc = ac4.ugc_3
let pmm = ac4.pm_3
echo "* opamp 3 (weipa_ota_b)"
echo "tran_cm_v_3 = $&tr_cm_3"
echo "op_err_mv_3 = $&op_err_mv_3"
echo "op0_err_mv_3 = $&op0_err_mv_3"
echo "x_err_mv_3 = $&x_err_mv_3"
echo "a0beta_db_3 = $&a0b"
echo "ugf_mhz_3 = $&ugd"
echo "pm_dm_deg_3 = $&pmd"
echo "ugf_cm_mhz_3 = $&ugc"
echo "pm_cm_deg_3 = $&pmc"
echo "pm_deg = $&pmm"
let op_err_mv_4 = 1000*(op1.ocm_4 - tran1.tcm_4)
let op0_err_mv_4 = 1000*(tran1.icm_4 - tran1.tcm_4)
let x_err_mv_4 = 1000*(op1.xcm_4 - tran1.tx_4)
let tr_cm_4 = tran1.tcm_4
let tr_dm_mv_4 = 1000*tran1.tdm_4
let a0b = ac4.a0b_4
let pmd = ac4.pmd_4
let pmc = ac4.pmc_4
let ugd = ac4.ugd_4
let ugc = ac4.ugc_4
let pmm = ac4.pm_4
echo "* opamp 4 (weipa_ota_b)"
echo "tran_cm_v_4 = $&tr_cm_4"
echo "op_err_mv_4 = $&op_err_mv_4"
echo "op0_err_mv_4 = $&op0_err_mv_4"
echo "x_err_mv_4 = $&x_err_mv_4"
echo "a0beta_db_4 = $&a0b"
echo "ugf_mhz_4 = $&ugd"
echo "pm_dm_deg_4 = $&pmd"
echo "ugf_cm_mhz_4 = $&ugc"
echo "pm_cm_deg_4 = $&pmc"
echo "pm_deg = $&pmm"
let op_err_mv_5 = 1000*(op1.ocm_5 - tran1.tcm_5)
let op0_err_mv_5 = 1000*(tran1.icm_5 - tran1.tcm_5)
let x_err_mv_5 = 1000*(op1.xcm_5 - tran1.tx_5)
let tr_cm_5 = tran1.tcm_5
let tr_dm_mv_5 = 1000*tran1.tdm_5
let a0b = ac4.a0b_5
let pmd = ac4.pmd_5
let pmc = ac4.pmc_5
let ugd = ac4.ugd_5
let ugc = ac4.ugc_5
let pmm = ac4.pm_5
echo "* opamp 5 (weipa_ota_b)"
echo "tran_cm_v_5 = $&tr_cm_5"
echo "op_err_mv_5 = $&op_err_mv_5"
echo "op0_err_mv_5 = $&op0_err_mv_5"
echo "x_err_mv_5 = $&x_err_mv_5"
echo "a0beta_db_5 = $&a0b"
echo "ugf_mhz_5 = $&ugd"
echo "pm_dm_deg_5 = $&pmd"
echo "ugf_cm_mhz_5 = $&ugc"
echo "pm_cm_deg_5 = $&pmc"
echo "pm_deg = $&pmm"
let op_err_mv_6 = 1000*(op1.ocm_6 - tran1.tcm_6)
let op0_err_mv_6 = 1000*(tran1.icm_6 - tran1.tcm_6)
let x_err_mv_6 = 1000*(op1.xcm_6 - tran1.tx_6)
let tr_cm_6 = tran1.tcm_6
let tr_dm_mv_6 = 1000*tran1.tdm_6
let a0b = ac4.a0b_6
let pmd = ac4.pmd_6
let pmc = ac4.pmc_6
let ugd = ac4.ugd_6
let ugc = ac4.ugc_6
let pmm = ac4.pm_6
echo "* opamp 6 (weipa_ota_b)"
echo "tran_cm_v_6 = $&tr_cm_6"
echo "op_err_mv_6 = $&op_err_mv_6"
echo "op0_err_mv_6 = $&op0_err_mv_6"
echo "x_err_mv_6 = $&x_err_mv_6"
echo "a0beta_db_6 = $&a0b"
echo "ugf_mhz_6 = $&ugd"
echo "pm_dm_deg_6 = $&pmd"
echo "ugf_cm_mhz_6 = $&ugc"
echo "pm_cm_deg_6 = $&pmc"
echo "pm_deg = $&pmm"
.endc
.end
