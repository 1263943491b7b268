* WEIPA cmp_trip bench, first deck: the switched output common mode of opamp 1 (weipa_ota_a, stage 2 as
* load) and opamp 3 (weipa_ota_b, stage 4 as load), each switched in its stage as the stb bench holds it
.include stb_harness.inc
.include setup.inc

vhi hi0 0 {vdd}
rhi hi0 hi 50
rlo lo 0 50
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

xbias vdd 0 ibias lo vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbn vcmi weipa_bias

xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=8
vin0 vin0 0 0.9
* the set-up's inputs held at 0.9 V
vid vid 0 0

* opamp 1: weipa_ota_a, stage 2 as load
xh1 vdd 0 vcm vcmi vbp1 vrefp_1 vrefn_1 fbp_1 fbn_1 cfp_1 cfn_1 cap_1 can_1 cbp_1 cbn_1 xp_1 xn_1
+ nfp_1 nfn_1 nap_1 nan_1 nbp_1 nbn_1 xo1.vc xo1.ocmp xo1.ocmn stb_harness cf=250f ccm=60f
xo1 vdd 0 xp_1 xn_1 p pb vbp1 vbn vrefp_1 vrefn_1 fbp_1 fbn_1 nfp_1 nfn_1 nap_1 nan_1 nbp_1 nbn_1 weipa_ota_a
xm1 vdd 0 vrefp_1 vrefn_1 vcmi xp_1 xn_1 cfp_1 cfn_1 cap_1 can_1 cbp_1 cbn_1 se p pb lo hi hi lo weipa_mdac_a
rvp1 vin0 vip_1 200
rvn1 vin0 vin_1 200
xsp1 vdd 0 vip_1 s sb cfp_1 cap_1 cbp_1 weipa_sampler
xsn1 vdd 0 vin_1 s sb cfn_1 can_1 cbn_1 weipa_sampler
xmn1 vdd 0 vrefp_1 vrefn_1 vcmi yp_1 yn_1 nfp_1 nfn_1 nap_1 nan_1 nbp_1 nbn_1 hi lo hi dh_1 dhb_1 dl_1 dlb_1 weipa_mdac_a
xchn1 vdd 0 nfp_1 nfn_1 vrefn_1 vrefp_1 lo hi dh_1 dhb_1 weipa_cmp_q
xcln1 vdd 0 nfp_1 nfn_1 vrefp_1 vrefn_1 lo hi dl_1 dlb_1 weipa_cmp_q
cwyp1 yp_1 0 2f
cwyn1 yn_1 0 2f

* opamp 3: weipa_ota_b, stage 4 as load
xh3 vdd 0 vcm vcmi vbp3 vrefp_3 vrefn_3 fbp_3 fbn_3 cfp_3 cfn_3 cap_3 can_3 cbp_3 cbn_3 xp_3 xn_3
+ nfp_3 nfn_3 nap_3 nan_3 nbp_3 nbn_3 xo3.vc xo3.ocmp xo3.ocmn stb_harness cf=125f ccm=30f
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
option klu=0 gmin=1e-15

* three conversions from the held state; the common mode of the next stage's Cf plates (the comparator
* inputs) at the end of the third amplification, and its move since the second
save nfp_1 nfn_1 nfp_3 nfn_3
tran 0.2n 150.5n
meas tran cm2a find v(nfp_1) at=100.5n
meas tran cm2an find v(nfn_1) at=100.5n
meas tran cm2b find v(nfp_3) at=100.5n
meas tran cm2bn find v(nfn_3) at=100.5n
let nt = length(time) - 1
let cm_a = (v(nfp_1)[nt] + v(nfn_1)[nt])/2
let cm_b = (v(nfp_3)[nt] + v(nfn_3)[nt])/2
let drift_a = 1000*(cm_a - (cm2a + cm2an)/2)
let drift_b = 1000*(cm_b - (cm2b + cm2bn)/2)
echo "cm_a = $&cm_a"
echo "cm_b = $&cm_b"
echo "drift_a = $&drift_a"
echo "drift_b = $&drift_b"
.endc
.end
