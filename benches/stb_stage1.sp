* WEIPA stb_stage1 bench: stage 1's opamp in its amplification phase with the drawn stage's own load
.include ../spice/weipa_stage_a.spice
.include ../spice/weipa_stage1.spice
.include ../build/spice/weipa_bias.spice
.include ../build/spice/weipa_sampler.spice
.include ../build/spice/weipa_ota_a.spice
.include ../build/spice/weipa_mdac_a.spice
.include ../build/spice/weipa_cmp_q.spice
.include stb_harness.inc
.include setup.inc

vhi hi0 0 {vdd}
rhi hi0 hi 50
rlo lo 0 50

* phases through 50 ohm, as in the stb bench: amplify at t = 0, sample from 3 to 26 ns with the summing
* nodes reset to 25 ns, amplify again from 28 ns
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

* the core's 4 pF on VCM
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=8

* The drawn stage's comparators are cleared (PD high), so its digit is -1. The input sits 0.25 V below
* zero, so the residue 2 Vin + Vref puts the outputs at their common mode, as digit 0 at zero input does
* in the stb bench.
vid vid 0 -0.25

* stage 1 as drawn; its summing-node estimate is zero because the extraction holds that wire
xh1 vdd 0 vcm vcmi vbp1 vrefp vrefn fbp fbn cfp cfn xs1.cap xs1.can xs1.cbp xs1.cbn xp xn
+ nfp nfn nap nan nbp nbn xs1.xs.xota.vc xs1.xs.xota.ocmp xs1.xs.xota.ocmn stb_harness cf=250f ccm=120f cwx=1e-21
xs1 vdd 0 vinp vinn vrefp vrefn vcmi vbp1 vbn s sb se p pb lo hi
+ cfp cfn fbp fbn nfp nfn nap nan nbp nbn d1h d1l xp xn weipa_stage1
cd1h d1h 0 10f
cd1l d1l 0 10f

* stage 2 sampling as the load: its array with RST on, its comparators on the Cf branch (CLK low, PD high)
xmn vdd 0 vrefp vrefn vcmi yp yn nfp nfn nap nan nbp nbn hi lo hi dh dhb dl dlb weipa_mdac_a
xchn vdd 0 nfp nfn vrefn vrefp lo hi dh dhb weipa_cmp_q
xcln vdd 0 nfp nfn vrefp vrefn lo hi dl dlb weipa_cmp_q
cwyp yp 0 2f
cwyn yn 0 2f

.control
set num_threads=1
option klu=0 gmin=1e-15
save vcm vcmi fbp fbn cfp cfn xp xn xs1.cap xs1.can xs1.cbp xs1.cbn vbp1 vrefp vrefn
save xs1.xs.xota.vc xs1.xs.xota.ocmp xs1.xs.xota.ocmn v.xh1.vdp#branch

* switched transient: two conversions from the held state; its last point is the end of amplification
tran 0.2n 100.5n
let nt = length(time) - 1
let vq = v(vcm)[nt] - v(vcmi)[nt]
let icm = (v(fbp)[0] + v(fbn)[0])/2
let tcm = (v(fbp)[nt] + v(fbn)[nt])/2
let tx = (v(xp)[nt] + v(xn)[nt])/2
foreach s p n
  let dq = v(fb{$s})[nt] - v(x{$s})[nt] - vq
  alter v.xh1.vqf{$s} dc = $&dq
  let dq = v(xs1.ca{$s})[nt] - v(x{$s})[nt] - vq
  alter v.xh1.vqa{$s} dc = $&dq
  let dq = v(xs1.cb{$s})[nt] - v(x{$s})[nt] - vq
  alter v.xh1.vqb{$s} dc = $&dq
end
let dq = v(xs1.xs.xota.vc)[nt] - v(xs1.xs.xota.ocmp)[nt] - (v(vbp1)[nt] - v(vrefp)[nt])
alter v.xh1.vqmp dc = $&dq
let dq = v(xs1.xs.xota.vc)[nt] - v(xs1.xs.xota.ocmn)[nt] - (v(vbp1)[nt] - v(vrefn)[nt])
alter v.xh1.vqmn dc = $&dq

* operating point with the charge state of the end of amplification
op
let ocm = (v(fbp) + v(fbn))/2
let xcm = (v(xp) + v(xn))/2

* ac 1: series sources in opposite phase; ac 2: shunt currents; ac 3 and 4: common-mode current with the
* CMFB loop live, then VC held
alter @v.xh1.vdp[acmag] = 1
alter @v.xh1.vdn[acmag] = -1
ac dec 30 1k 3g
alter @v.xh1.vdp[acmag] = 0
alter @v.xh1.vdn[acmag] = 0
alter @i.xh1.idp[acmag] = 1
alter @i.xh1.idn[acmag] = -1
ac dec 30 1k 3g
alter @i.xh1.idp[acmag] = 0
alter @i.xh1.idn[acmag] = 0
alter @i.xh1.icp[acmag] = 0.5
alter @i.xh1.icn[acmag] = 0.5
ac dec 30 1k 3g
alter c.xh1.cx 1
ac dec 30 1k 3g

* return ratios and the last downward unity crossing of each (none: 0 for both)
let fq = real(frequency)
let i1 = -ac1.i(v.xh1.vdp)
let i2 = -ac2.i(v.xh1.vdp)
let v2 = ac2.v(fbp)
let td = 1/(i1*v2/i2 + i2) - 1
let tc = (ac4.v(fbp) + ac4.v(fbn)) / (ac3.v(fbp) + ac3.v(fbn)) - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
let a0b = tdm[0]
let ugd = 0
let pmd = 0
let ugc = 0
let pmc = 0
let fd = 0
let fc = 0
let kk = length(tdm) - 1
while kk > 0
  if fd = 0
    if tdm[kk-1] >= 0
      if tdm[kk] < 0
        let w = tdm[kk-1]/(tdm[kk-1] - tdm[kk])
        let ugd = (fq[kk-1] + w*(fq[kk] - fq[kk-1]))/1e6
        let pmd = 180 + tdp[kk-1] + w*(tdp[kk] - tdp[kk-1])
        let fd = 1
      end
    end
  end
  if fc = 0
    if tcm[kk-1] >= 0
      if tcm[kk] < 0
        let w = tcm[kk-1]/(tcm[kk-1] - tcm[kk])
        let ugc = (fq[kk-1] + w*(fq[kk] - fq[kk-1]))/1e6
        let pmc = 180 + tcp[kk-1] + w*(tcp[kk] - tcp[kk-1])
        let fc = 1
      end
    end
  end
  let kk = kk - 1
end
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
let pm = pmd
if pmc < pmd
  let pm = pmc
end

let op_err = 1000*(op1.ocm - tran1.tcm)
let x_err = 1000*(op1.xcm - tran1.tx)
let tr_cm = tran1.tcm
echo "tran_cm_v = $&tr_cm"
echo "op_err_mv = $&op_err"
echo "x_err_mv = $&x_err"
echo "a0beta_db = $&a0b"
echo "ugf_mhz = $&ugd"
echo "pm_dm_deg = $&pmd"
echo "ugf_cm_mhz = $&ugc"
echo "pm_cm_deg = $&pmc"
echo "pm_deg = $&pm"
.endc
.end
