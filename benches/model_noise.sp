* model block bench: input-referred noise estimates from .noise (stage 1's sampling, then an ota_a and an ota_b amplifying)
.include ../spice/weipa_stage_a.spice
.include ../spice/weipa_flash.spice
.include stb_harness.inc
.include setup.inc
vhi hi0 0 {vdd}
rhi hi0 hi 50
rlo lo 0 50

* phases held: every opamp amplifying (P high), its plates' samplers off
vp p 0 {vdd}
vpb pb 0 0
vs s 0 0
vsb sb 0 {vdd}
vse se 0 0

xbias vdd 0 ibias lo vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbn vcmi weipa_bias
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=8
vin0 vin0 0 dc 0.9 ac 1
* the set-up's inputs held at 0.9 V
vid vid 0 0

* stage 1 tracking: its array in reset, each plate on the input through a switch of the sampler's size
* with its gate held at the boosted level; q is the charge the array samples, referred to the input
vsrc sin 0 dc 0.9 ac 1
vrp0 srp0 0 1.15
rrp0 srp0 srefp 50
vrn0 srn0 0 0.65
rrn0 srn0 srefn 50
vboost sg 0 {0.9 + 0.92*vdd}
xsfp sin sg sfp 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1
xsap sin sg sap 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1
xsbp sin sg sbp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1
xsfn sin sg sfn 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1
xsan sin sg san 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1
xsbn sin sg sbn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1
xsm vdd 0 srefp srefn vcmi sxp sxn sfp sfn sap san sbp sbn hi lo hi lo hi lo hi weipa_mdac_a
bq q 0 v = (2*(v(sfp) - v(sxp)) + v(sap) - v(sxp) + v(sbp) - v(sxp) - 2*(v(sfn) - v(sxn)) - v(san) + v(sxn) - v(sbn) + v(sxn))/4

* opamp 2: weipa_ota_a, stage 3 as load
xh2 vdd 0 vcm vcmi vbp2 vrefp_2 vrefn_2 fbp_2 fbn_2 cfp_2 cfn_2 cap_2 can_2 cbp_2 cbn_2 xp_2 xn_2
+ nfp_2 nfn_2 nap_2 nan_2 nbp_2 nbn_2 vc_2 ocmp_2 ocmn_2 stb_harness cf=250f ccm=120f
vtvc2 vc_2 xo2.vc 0
vtmp2 ocmp_2 xo2.ocmp 0
vtmn2 ocmn_2 xo2.ocmn 0
xo2 vdd 0 xp_2 xn_2 p pb vbp2 vbn vrefp_2 vrefn_2 fbp_2 fbn_2 nfp_2 nfn_2 nap_2 nan_2 nbp_2 nbn_2 weipa_ota_a
xm2 vdd 0 vrefp_2 vrefn_2 vcmi xp_2 xn_2 cfp_2 cfn_2 cap_2 can_2 cbp_2 cbn_2 se p pb lo hi hi lo weipa_mdac_a
rvp2 vin0 vip_2 200
rvn2 vin0 vin_2 200
xsp2 vdd 0 vip_2 s sb cfp_2 cap_2 cbp_2 weipa_sampler
xsn2 vdd 0 vin_2 s sb cfn_2 can_2 cbn_2 weipa_sampler
xmn2 vdd 0 vrefp_2 vrefn_2 vcmi yp_2 yn_2 nfp_2 nfn_2 nap_2 nan_2 nbp_2 nbn_2 hi lo hi dh_2 dhb_2 dl_2 dlb_2 weipa_mdac_b
xchn2 vdd 0 nfp_2 nfn_2 vrefn_2 vrefp_2 lo hi dh_2 dhb_2 weipa_cmp_q
xcln2 vdd 0 nfp_2 nfn_2 vrefp_2 vrefn_2 lo hi dl_2 dlb_2 weipa_cmp_q
cwyp2 yp_2 0 2f
cwyn2 yn_2 0 2f

* opamp 3: weipa_ota_b, stage 4 as load
xh3 vdd 0 vcm vcmi vbp3 vrefp_3 vrefn_3 fbp_3 fbn_3 cfp_3 cfn_3 cap_3 can_3 cbp_3 cbn_3 xp_3 xn_3
+ nfp_3 nfn_3 nap_3 nan_3 nbp_3 nbn_3 vc_3 ocmp_3 ocmn_3 stb_harness cf=125f ccm=100f
vtvc3 vc_3 xo3.vc 0
vtmp3 ocmp_3 xo3.ocmp 0
vtmn3 ocmn_3 xo3.ocmn 0
xo3 vdd 0 xp_3 xn_3 p pb vbp3 vbn vrefp_3 vrefn_3 fbp_3 fbn_3 nfp_3 nfn_3 nap_3 nan_3 nbp_3 nbn_3 weipa_ota_b
xm3 vdd 0 vrefp_3 vrefn_3 vcmi xp_3 xn_3 cfp_3 cfn_3 cap_3 can_3 cbp_3 cbn_3 se p pb lo hi hi lo weipa_mdac_b
rvp3 vin0 vip_3 200
rvn3 vin0 vin_3 200
xsp3 vdd 0 vip_3 s sb cfp_3 cap_3 cbp_3 weipa_sampler
xsn3 vdd 0 vin_3 s sb cfn_3 can_3 cbn_3 weipa_sampler
xmn3 vdd 0 vrefp_3 vrefn_3 vcmi yp_3 yn_3 nfp_3 nfn_3 nap_3 nan_3 nbp_3 nbn_3 hi lo hi dh_3 dhb_3 dl_3 dlb_3 weipa_mdac_b
xchn3 vdd 0 nfp_3 nfn_3 vrefn_3 vrefp_3 lo hi dh_3 dhb_3 weipa_cmp_q
xcln3 vdd 0 nfp_3 nfn_3 vrefp_3 vrefn_3 lo hi dl_3 dlb_3 weipa_cmp_q
cwyp3 yp_3 0 2f
cwyn3 yn_3 0 2f


.control
set num_threads=1
op
noise v(q) vsrc dec 10 1 1e12
noise v(nfp_2, nfn_2) vin0 dec 10 1e6 1e11
noise v(nfp_3, nfn_3) vin0 dec 10 1e6 1e11
* each noise run leaves its spectrum and its integral as two plots: noise1 to noise6
let vn_s_uv = 1e6*noise2.onoise_total
let vn_a_out_uv = 1e6*noise4.onoise_total
let vn_b_out_uv = 1e6*noise6.onoise_total
echo "vn_s_uv = $&vn_s_uv"
echo "vn_a_out_uv = $&vn_a_out_uv"
echo "vn_b_out_uv = $&vn_b_out_uv"
.endc
.end
