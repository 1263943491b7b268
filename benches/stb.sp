* WEIPA stb bench: the six switching opamps in their amplification phase, each with its real load
.include ../spice/weipa_stage_a.spice
.include ../spice/weipa_stage1.spice
.include ../spice/weipa_flash.spice
.include stb_harness.inc
.include setup.inc

vhi hi0 0 {vdd}
rhi hi0 hi 50
rlo lo 0 50

* phases through 50 ohm: every stage amplifies at t = 0 (P high), samples from 3 to 26 ns with its summing
* nodes reset to 25 ns (S, SE), and amplifies again from 28 ns; period 50 ns, 1 ns edges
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

* bias: each opamp on its own VBPj
xbias vdd 0 ibias lo vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbn vcmi weipa_bias

* the core's 4 pF on VCM; the plates of stages 2 to 6 sample 0.9 V through 200 ohm
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=8
vin0 vin0 0 0.9

* opamp j in stage j: own array at digit 0 (RST=SE, AMP=P; P side Cs_a on VREFP, Cs_b on VREFN), its
* plates sampled by two weipa_sampler (stage 1's own; for stages 2-6 they stand in for opamp j-1's
* branches), and stage j+1 sampling as its load (array with RST on, comparators on the Cf branch with
* CLK low and PD high) or for opamp 6 the flash

* opamp 1: the drawn first stage weipa_stage1 (its samplers, array, opamp and comparators; extracted
* where the layout exists), stage 2 as load. Its comparators are cleared (PD high), so its digit is -1:
* the input sits 0.25 V below zero, so the residue 2 Vin + Vref puts the outputs at their common mode
* as digit 0 at zero input does in the other blocks. Its inner plates and CMFB nodes reach the harness
* through 0 V sources, and the summing nodes carry no wire estimate (drawn).
xh1 vdd 0 vcm vcmi vbp1 vrefp_1 vrefn_1 fbp_1 fbn_1 cfp_1 cfn_1 cap_1 can_1 cbp_1 cbn_1 xp_1 xn_1
+ nfp_1 nfn_1 nap_1 nan_1 nbp_1 nbn_1 vc_1 ocmp_1 ocmn_1 stb_harness cf=250f ccm=120f cwx=1e-21
vid vid 0 -0.25
xs1 vdd 0 vinp vinn vrefp_1 vrefn_1 vcmi vbp1 vbn s sb se p pb lo hi
+ cfp_1 cfn_1 fbp_1 fbn_1 nfp_1 nfn_1 nap_1 nan_1 nbp_1 nbn_1 d1h_1 d1l_1 xp_1 xn_1 weipa_stage1
cd1h1 d1h_1 0 10f
cd1l1 d1l_1 0 10f
vtap1 cap_1 xs1.cap 0
vtan1 can_1 xs1.can 0
vtbp1 cbp_1 xs1.cbp 0
vtbn1 cbn_1 xs1.cbn 0
vtvc1 vc_1 xs1.xs.xota.vc 0
vtmp1 ocmp_1 xs1.xs.xota.ocmp 0
vtmn1 ocmn_1 xs1.xs.xota.ocmn 0
xmn1 vdd 0 vrefp_1 vrefn_1 vcmi yp_1 yn_1 nfp_1 nfn_1 nap_1 nan_1 nbp_1 nbn_1 hi lo hi dh_1 dhb_1 dl_1 dlb_1 weipa_mdac_a
xchn1 vdd 0 nfp_1 nfn_1 vrefn_1 vrefp_1 lo hi dh_1 dhb_1 weipa_cmp_q
xcln1 vdd 0 nfp_1 nfn_1 vrefp_1 vrefn_1 lo hi dl_1 dlb_1 weipa_cmp_q
cwyp1 yp_1 0 2f
cwyn1 yn_1 0 2f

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

* opamp 4: weipa_ota_b, stage 5 as load
xh4 vdd 0 vcm vcmi vbp4 vrefp_4 vrefn_4 fbp_4 fbn_4 cfp_4 cfn_4 cap_4 can_4 cbp_4 cbn_4 xp_4 xn_4
+ nfp_4 nfn_4 nap_4 nan_4 nbp_4 nbn_4 vc_4 ocmp_4 ocmn_4 stb_harness cf=125f ccm=100f
vtvc4 vc_4 xo4.vc 0
vtmp4 ocmp_4 xo4.ocmp 0
vtmn4 ocmn_4 xo4.ocmn 0
xo4 vdd 0 xp_4 xn_4 p pb vbp4 vbn vrefp_4 vrefn_4 fbp_4 fbn_4 nfp_4 nfn_4 nap_4 nan_4 nbp_4 nbn_4 weipa_ota_b
xm4 vdd 0 vrefp_4 vrefn_4 vcmi xp_4 xn_4 cfp_4 cfn_4 cap_4 can_4 cbp_4 cbn_4 se p pb lo hi hi lo weipa_mdac_b
rvp4 vin0 vip_4 200
rvn4 vin0 vin_4 200
xsp4 vdd 0 vip_4 s sb cfp_4 cap_4 cbp_4 weipa_sampler
xsn4 vdd 0 vin_4 s sb cfn_4 can_4 cbn_4 weipa_sampler
xmn4 vdd 0 vrefp_4 vrefn_4 vcmi yp_4 yn_4 nfp_4 nfn_4 nap_4 nan_4 nbp_4 nbn_4 hi lo hi dh_4 dhb_4 dl_4 dlb_4 weipa_mdac_b
xchn4 vdd 0 nfp_4 nfn_4 vrefn_4 vrefp_4 lo hi dh_4 dhb_4 weipa_cmp_q
xcln4 vdd 0 nfp_4 nfn_4 vrefp_4 vrefn_4 lo hi dl_4 dlb_4 weipa_cmp_q
cwyp4 yp_4 0 2f
cwyn4 yn_4 0 2f

* opamp 5: weipa_ota_b, stage 6 as load
xh5 vdd 0 vcm vcmi vbp5 vrefp_5 vrefn_5 fbp_5 fbn_5 cfp_5 cfn_5 cap_5 can_5 cbp_5 cbn_5 xp_5 xn_5
+ nfp_5 nfn_5 nap_5 nan_5 nbp_5 nbn_5 vc_5 ocmp_5 ocmn_5 stb_harness cf=125f ccm=100f
vtvc5 vc_5 xo5.vc 0
vtmp5 ocmp_5 xo5.ocmp 0
vtmn5 ocmn_5 xo5.ocmn 0
xo5 vdd 0 xp_5 xn_5 p pb vbp5 vbn vrefp_5 vrefn_5 fbp_5 fbn_5 nfp_5 nfn_5 nap_5 nan_5 nbp_5 nbn_5 weipa_ota_b
xm5 vdd 0 vrefp_5 vrefn_5 vcmi xp_5 xn_5 cfp_5 cfn_5 cap_5 can_5 cbp_5 cbn_5 se p pb lo hi hi lo weipa_mdac_b
rvp5 vin0 vip_5 200
rvn5 vin0 vin_5 200
xsp5 vdd 0 vip_5 s sb cfp_5 cap_5 cbp_5 weipa_sampler
xsn5 vdd 0 vin_5 s sb cfn_5 can_5 cbn_5 weipa_sampler
xmn5 vdd 0 vrefp_5 vrefn_5 vcmi yp_5 yn_5 nfp_5 nfn_5 nap_5 nan_5 nbp_5 nbn_5 hi lo hi dh_5 dhb_5 dl_5 dlb_5 weipa_mdac_b
xchn5 vdd 0 nfp_5 nfn_5 vrefn_5 vrefp_5 lo hi dh_5 dhb_5 weipa_cmp_q
xcln5 vdd 0 nfp_5 nfn_5 vrefp_5 vrefn_5 lo hi dl_5 dlb_5 weipa_cmp_q
cwyp5 yp_5 0 2f
cwyn5 yn_5 0 2f

* opamp 6: weipa_ota_b, the flash as load
xh6 vdd 0 vcm vcmi vbp6 vrefp_6 vrefn_6 fbp_6 fbn_6 cfp_6 cfn_6 cap_6 can_6 cbp_6 cbn_6 xp_6 xn_6
+ nfp_6 nfn_6 nap_6 nan_6 nbp_6 nbn_6 vc_6 ocmp_6 ocmn_6 stb_harness cf=125f ccm=100f
vtvc6 vc_6 xo6.vc 0
vtmp6 ocmp_6 xo6.ocmp 0
vtmn6 ocmn_6 xo6.ocmn 0
xo6 vdd 0 xp_6 xn_6 p pb vbp6 vbn vrefp_6 vrefn_6 fbp_6 fbn_6 nfp_6 nfn_6 nap_6 nan_6 nbp_6 nbn_6 weipa_ota_b
xm6 vdd 0 vrefp_6 vrefn_6 vcmi xp_6 xn_6 cfp_6 cfn_6 cap_6 can_6 cbp_6 cbn_6 se p pb lo hi hi lo weipa_mdac_b
rvp6 vin0 vip_6 200
rvn6 vin0 vin_6 200
xsp6 vdd 0 vip_6 s sb cfp_6 cap_6 cbp_6 weipa_sampler
xsn6 vdd 0 vin_6 s sb cfn_6 can_6 cbn_6 weipa_sampler
xfl6 vdd 0 vrefp_6 vrefn_6 vcm nfp_6 nfn_6 nap_6 nan_6 nbp_6 nbn_6 lo hi f0_6 f1_6 f2_6 weipa_flash

.control
set num_threads=1
option klu=0 gmin=1e-15
set blocks = ( 1 2 3 4 5 6 )
* braces end a variable's name where a dot follows: ngspice reads v.xh$j.vdp as the variable j.vdp
save vcm vcmi cfp_1 cfn_1
foreach j $blocks
  save fbp_$j fbn_$j xp_$j xn_$j cap_$j can_$j cbp_$j cbn_$j vbp$j vrefp_$j vrefn_$j
  save vc_$j ocmp_$j ocmn_$j v.xh{$j}.vdp#branch
end

* switched transient: two conversions from the held state; its last point is the end of amplification
tran 0.2n 100.5n
let nt = length(time) - 1
let vq = v(vcm)[nt] - v(vcmi)[nt]
foreach j $blocks
  let icm_$j = (v(fbp_$j)[0] + v(fbn_$j)[0])/2
  let tcm_$j = (v(fbp_$j)[nt] + v(fbn_$j)[nt])/2
  let tx_$j = (v(xp_$j)[nt] + v(xn_$j)[nt])/2
  foreach s p n
    let qf{$s}_$j = v(fb{$s}_$j)[nt] - v(x{$s}_$j)[nt] - vq
    let qa{$s}_$j = v(ca{$s}_$j)[nt] - v(x{$s}_$j)[nt] - vq
    let qb{$s}_$j = v(cb{$s}_$j)[nt] - v(x{$s}_$j)[nt] - vq
    foreach k f a b
      let dq = q{$k}{$s}_$j
      alter v.xh{$j}.vq{$k}{$s} dc = $&dq
    end
  end
  let dq = v(vc_$j)[nt] - v(ocmp_$j)[nt] - (v(vbp$j)[nt] - v(vrefp_$j)[nt])
  alter v.xh{$j}.vqmp dc = $&dq
  let dq = v(vc_$j)[nt] - v(ocmn_$j)[nt] - (v(vbp$j)[nt] - v(vrefn_$j)[nt])
  alter v.xh{$j}.vqmn dc = $&dq
end

* operating point with the charge state of the end of amplification
op
foreach j $blocks
  let ocm_$j = (v(fbp_$j) + v(fbn_$j))/2
  let xcm_$j = (v(xp_$j) + v(xn_$j))/2
end

* ac 1: series sources in opposite phase; ac 2: shunt currents in opposite phase
foreach j $blocks
  alter @v.xh{$j}.vdp[acmag] = 1
  alter @v.xh{$j}.vdn[acmag] = -1
end
ac dec 30 1k 3g
foreach j $blocks
  alter @v.xh{$j}.vdp[acmag] = 0
  alter @v.xh{$j}.vdn[acmag] = 0
  alter @i.xh{$j}.idp[acmag] = 1
  alter @i.xh{$j}.idn[acmag] = -1
end
ac dec 30 1k 3g

* ac 3 and 4: common-mode current into both pins, CMFB loop live, then VC held
foreach j $blocks
  alter @i.xh{$j}.idp[acmag] = 0
  alter @i.xh{$j}.idn[acmag] = 0
  alter @i.xh{$j}.icp[acmag] = 0.5
  alter @i.xh{$j}.icn[acmag] = 0.5
end
ac dec 30 1k 3g
foreach j $blocks
  alter c.xh{$j}.cx 1
end
ac dec 30 1k 3g
foreach j $blocks
  alter c.xh{$j}.cx 1e-30
  alter @i.xh{$j}.icp[acmag] = 0
  alter @i.xh{$j}.icn[acmag] = 0
end

* return ratios: two-injection T = 1/(i1*v2/i2 + i2) - 1 for the differential loop, Blackman's
* Z_held/Z_live - 1 for the CMFB loop; crossover and phase by linear interpolation at the last
* downward unity crossing (none: 0 for both)
let fq = real(frequency)
foreach j $blocks
  let i1 = -ac1.i(v.xh{$j}.vdp)
  let i2 = -ac2.i(v.xh{$j}.vdp)
  let v2 = ac2.v(fbp_$j)
  let td = 1/(i1*v2/i2 + i2) - 1
  let tc = (ac4.v(fbp_$j) + ac4.v(fbn_$j)) / (ac3.v(fbp_$j) + ac3.v(fbn_$j)) - 1
  let tdm = db(td)
  let tdp = 180/pi*cph(td)
  let tcm = db(tc)
  let tcp = 180/pi*cph(tc)
  let a0b_$j = tdm[0]
  let ugd_$j = 0
  let pmd_$j = 0
  let ugc_$j = 0
  let pmc_$j = 0
  let fd = 0
  let fc = 0
  let kk = length(tdm) - 1
  while kk > 0
    if fd = 0
      if tdm[kk-1] >= 0
        if tdm[kk] < 0
          let w = tdm[kk-1]/(tdm[kk-1] - tdm[kk])
          let ugd_$j = (fq[kk-1] + w*(fq[kk] - fq[kk-1]))/1e6
          let pmd_$j = 180 + tdp[kk-1] + w*(tdp[kk] - tdp[kk-1])
          let fd = 1
        end
      end
    end
    if fc = 0
      if tcm[kk-1] >= 0
        if tcm[kk] < 0
          let w = tcm[kk-1]/(tcm[kk-1] - tcm[kk])
          let ugc_$j = (fq[kk-1] + w*(fq[kk] - fq[kk-1]))/1e6
          let pmc_$j = 180 + tcp[kk-1] + w*(tcp[kk] - tcp[kk-1])
          let fc = 1
        end
      end
    end
    let kk = kk - 1
  end
end

* feedback factor of opamp 1 at 1 MHz, where the capacitors set it
let k1m = 0
while fq[k1m] < 1e6
  let k1m = k1m + 1
end
let beta = mag((ac1.v(xp_1) - ac1.v(xn_1)) / (ac1.v(cfp_1) - ac1.v(cfn_1)))
let beta_1 = beta[k1m]

* static loop gain of opamp 1 at the swing ends: the P side's charge states offset by d and
* the N side's by -d move the outputs by 2d a side; A0 from two points dd apart, times beta_1
let dd = 0.004
let d_lo = -0.125
let d_hi = 0.125
foreach e lo hi
  foreach t 0 1
    let dk = d_{$e} + $t*dd
    foreach k f a b
      let dq = tran1.q{$k}p_1 + dk
      alter v.xh1.vq{$k}p dc = $&dq
      let dq = tran1.q{$k}n_1 - dk
      alter v.xh1.vq{$k}n dc = $&dq
    end
    op
    set pl = $curplot
    setplot ac4
    let vod_{$e}$t = {$pl}.v(fbp_1) - {$pl}.v(fbn_1)
    let vxd_{$e}$t = {$pl}.v(xp_1) - {$pl}.v(xn_1)
  end
  let a0 = abs((vod_{$e}1 - vod_{$e}0) / (vxd_{$e}1 - vxd_{$e}0))
  let a0beta_{$e} = db(a0*beta_1)
end

foreach j $blocks
  let op_err = 1000*(op1.ocm_$j - tran1.tcm_$j)
  let op0_err = 1000*(tran1.icm_$j - tran1.tcm_$j)
  let x_err = 1000*(op1.xcm_$j - tran1.tx_$j)
  let tr_cm = tran1.tcm_$j
  let a0b = ac4.a0b_$j
  let ugd = ac4.ugd_$j
  let pmd = ac4.pmd_$j
  let ugc = ac4.ugc_$j
  let pmc = ac4.pmc_$j
  * the continuous phase starts from the 1 kHz point, which can sit a turn away: margins back into (-180, 180]
  while pmd > 180
    let pmd = pmd - 360
  end
  while pmd <= -180
    let pmd = pmd + 360
  end
  while pmc > 180
    let pmc = pmc - 360
  end
  while pmc <= -180
    let pmc = pmc + 360
  end
  let pmm = pmd
  if pmc < pmd
    let pmm = pmc
  end
  let ratio = 0
  if ugd > 0
    let ratio = ugc/ugd
  end
  echo "tran_cm_v_$j = $&tr_cm"
  echo "op_err_mv_$j = $&op_err"
  echo "op0_err_mv_$j = $&op0_err"
  echo "x_err_mv_$j = $&x_err"
  echo "a0beta_db_$j = $&a0b"
  echo "ugf_mhz_$j = $&ugd"
  echo "pm_dm_deg_$j = $&pmd"
  echo "ugf_cm_mhz_$j = $&ugc"
  echo "pm_cm_deg_$j = $&pmc"
  echo "cm_ratio_$j = $&ratio"
  echo "pm_deg = $&pmm"
end
echo "beta_1 = $&beta_1"
echo "a0beta_lo_db_1 = $&a0beta_lo"
echo "a0beta_hi_db_1 = $&a0beta_hi"
.endc
.end
