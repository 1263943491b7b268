* Bench parts around one switching opamp held in its amplification phase (the stb bench); the opamp, its
* array, the plates' sampling switches and the next stage's load are instantiated beside it
.subckt stb_harness VDD VSS VCM VCMI VBP VREFP VREFN FBP FBN CFP CFN CAP CAN CBP CBN XP XN
+ OCFP OCFN OCAP OCAN OCBP OCBN VC OCMP OCMN params: cf=250f ccm=60f cwx=2f cwo=6f

* references: 50 ohm each and the core's 10 pF MIM decoupling
vrp rp VSS 1.15
rrp rp VREFP 50
vrn rn VSS 0.65
rrn rn VREFN 50
xdrp VREFP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=20
xdrn VREFN VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=20

* differential probe: series source from the pin to the Cf plates, then shunt current into the pin
vdp CFP FBP dc 0 ac 0
vdn CFN FBN dc 0 ac 0
idp VSS FBP dc 0 ac 0
idn VSS FBN dc 0 ac 0

* CMFB probe (Blackman): common-mode current into both pins; cx is 1e-30 F with the loop live, 1 F held
icp VSS FBP dc 0 ac 0
icn VSS FBN dc 0 ac 0
cx VC VDD 1e-30

* DC network: R*C = 1e-4 s across Cf and each Cs half, in series with the sampled VCM - VCMI and a
* correction source that the deck sets from the transient. A sub-hertz pole (1e11 ohm) would let junction
* leakage pull the summing nodes by tenths of a volt at 85 C.
rqfp CFP qfp {1e-4/cf}
vqfp qfp efp 0
eqfp efp XP VCM VCMI 1
rqap CAP qap {2e-4/cf}
vqap qap eap 0
eqap eap XP VCM VCMI 1
rqbp CBP qbp {2e-4/cf}
vqbp qbp ebp 0
eqbp ebp XP VCM VCMI 1
rqfn CFN qfn {1e-4/cf}
vqfn qfn efn 0
eqfn efn XN VCM VCMI 1
rqan CAN qan {2e-4/cf}
vqan qan ean 0
eqan ean XN VCM VCMI 1
rqbn CBN qbn {2e-4/cf}
vqbn qbn ebn 0
eqbn ebn XN VCM VCMI 1

* the CMFB capacitors hold VBP - VREFP and VBP - VREFN from their refresh
rqmp VC qmp {1e-4/ccm}
vqmp qmp emp 0
eqmp emp OCMP VBP VREFP 1
rqmn VC qmn {1e-4/ccm}
vqmn qmn emn 0
eqmn emn OCMN VBP VREFN 1

* estimated wire loads: summing nodes, routes to the next stage's plates
cwxp XP VSS {cwx}
cwxn XN VSS {cwx}
cwofp OCFP VSS {cwo}
cwofn OCFN VSS {cwo}
cwoap OCAP VSS {cwo}
cwoan OCAN VSS {cwo}
cwobp OCBP VSS {cwo}
cwobn OCBN VSS {cwo}
.ends stb_harness
