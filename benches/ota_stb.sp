* WEIPA switching opamps: amplification-phase loop stability of weipa_ota_a and weipa_ota_b.
* Each opamp is held ON (ON=VDD, ONB=0) in its amplification configuration with its real load:
* own Cf (top plate on the feedback branch OFB), Cs_a to VREFP and Cs_b to VREFN (digit 0), the next
* stage's Cf/Cs_a/Cs_b on OCF/OCA/OCB with their bottom plates at VCMI, the two comparator inputs on
* OCF (20 fF MIM), 20 fF of switch junctions on each summing node and 5 fF estimated wire load per
* branch. Bias lines come from reference diodes like the bias cell's (10 uA each).
* DC point (WEIPA design review, R6): across every Cf/Cs a bench-only resistor proportional to 1/C
* (R*C = 0.2 s, pole 0.8 Hz) in series with a source equal to the voltage that the capacitor holds
* after sampling VCM (VCM-VCMI), so the operating point is the charge-balance point of the switched
* circuit. The cell's CMFB capacitors hold VBP-VREFP and VBP-VREFN from their refresh; their DC
* resistors (bench-only, on the instance's internal nodes) use R*C = 0.1 ms, because the off
* refresh switch and the junction leakage on VC would otherwise set the DC point at 85 C (the
* CMFB loop crosses over near 20 MHz, far above that pole).
* Differential loop: broken at each feedback branch by a probe (series source, then shunt current,
* in opposite phase on the two sides; return ratio T = 1/(i1*v2/i2 + i2) - 1, two-injection method).
* CMFB loop: it closes inside the cell (dedicated CMFB branch) and cannot be cut from the ports, so
* its return ratio is taken by Blackman's relation at the output: a common-mode current into both
* feedback branches, once with the loop live and once with VC held by a bench capacitor,
* T = Z_held/Z_live - 1.
* Figures per opamp: op_err_mv (output CM minus 0.9 V at the operating point), a0beta_db (loop gain
* at 1 kHz), ugf_mhz and pm_dm_deg (differential loop), ugf_cm_mhz and pm_cm_deg (CMFB loop), and
* pm_deg = the smaller margin. Models, temperature and {vdd} come from the sign-off tool.
VDD vdd 0 {vdd}
* bias lines as the bias cell makes them: reference diodes at 10 uA (bench current sources)
IBP vbp 0 10u
XDBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
IBN vdd vbn 10u
XDBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
* references and VCMI through 50 ohm
VRP rp0 0 1.15
RRP rp0 vrefp 50
VRN rn0 0 0.65
RRN rn0 vrefn 50
VCM vcm0 0 0.9
RCM vcm0 vcm 50
* sampled level per side (VCM; offset by DVS for the gain check at VCM +/- 0.25 V out: 0 here)
VDVP vcmp vcm 0
VDVN vcmn vcm 0
VCI ci0 0 0.4
RCI ci0 vcmi 50

* ---- weipa_ota_a: own Cf 250 fF, Cs_a = Cs_b = 125.0 fF; next stage 250/125/125 fF
Xa vdd 0 asp asn vdd 0 vbp vbn vrefp vrefn aofbp aofbn aocfp aocfn aocap aocan aocbp aocbn weipa_ota_a
Vaprp acfp aofbp dc 0 ac 0
Iaprp 0 aofbp dc 0 ac 0
Xacfp acfp asp sky130_fd_pr__cap_mim_m3_1 W=11.180 L=11.180 MF=1 m=1
Xacsap vrefp asp sky130_fd_pr__cap_mim_m3_1 W=7.906 L=7.906 MF=1 m=1
Xacsbp vrefn asp sky130_fd_pr__cap_mim_m3_1 W=7.906 L=7.906 MF=1 m=1
Racfp acfp acfpq 8e+11
Eacfp acfpq asp vcmp vcmi 1
Racsap vrefp acsapq 1.6e+12
Eacsap acsapq asp vcmp vcmi 1
Racsbp vrefn acsbpq 1.6e+12
Eacsbp acsbpq asp vcmp vcmi 1
Caparp asp 0 20f
Xaocfp aocfp vcmi sky130_fd_pr__cap_mim_m3_1 W=11.180 L=11.180 MF=1 m=1
Cawocfp aocfp 0 5f
Xaocap aocap vcmi sky130_fd_pr__cap_mim_m3_1 W=7.906 L=7.906 MF=1 m=1
Cawocap aocap 0 5f
Xaocbp aocbp vcmi sky130_fd_pr__cap_mim_m3_1 W=7.906 L=7.906 MF=1 m=1
Cawocbp aocbp 0 5f
Xacmpp aocfp 0 sky130_fd_pr__cap_mim_m3_1 W=3.162 L=3.162 MF=1 m=1
Cawfbp aofbp 0 5f
Racmp xa.vc acmpq 1.667e+09
Eacmp acmpq xa.ocmp vbp vrefp 1
Vaprn acfn aofbn dc 0 ac 0
Iaprn 0 aofbn dc 0 ac 0
Xacfn acfn asn sky130_fd_pr__cap_mim_m3_1 W=11.180 L=11.180 MF=1 m=1
Xacsan vrefn asn sky130_fd_pr__cap_mim_m3_1 W=7.906 L=7.906 MF=1 m=1
Xacsbn vrefp asn sky130_fd_pr__cap_mim_m3_1 W=7.906 L=7.906 MF=1 m=1
Racfn acfn acfnq 8e+11
Eacfn acfnq asn vcmn vcmi 1
Racsan vrefn acsanq 1.6e+12
Eacsan acsanq asn vcmn vcmi 1
Racsbn vrefp acsbnq 1.6e+12
Eacsbn acsbnq asn vcmn vcmi 1
Caparn asn 0 20f
Xaocfn aocfn vcmi sky130_fd_pr__cap_mim_m3_1 W=11.180 L=11.180 MF=1 m=1
Cawocfn aocfn 0 5f
Xaocan aocan vcmi sky130_fd_pr__cap_mim_m3_1 W=7.906 L=7.906 MF=1 m=1
Cawocan aocan 0 5f
Xaocbn aocbn vcmi sky130_fd_pr__cap_mim_m3_1 W=7.906 L=7.906 MF=1 m=1
Cawocbn aocbn 0 5f
Xacmpn aocfn 0 sky130_fd_pr__cap_mim_m3_1 W=3.162 L=3.162 MF=1 m=1
Cawfbn aofbn 0 5f
Racmn xa.vc acmnq 1.667e+09
Eacmn acmnq xa.ocmn vbp vrefn 1

* ---- weipa_ota_b: own Cf 125 fF, Cs_a = Cs_b = 62.5 fF; next stage 125/62.5/62.5 fF
Xb vdd 0 bsp bsn vdd 0 vbp vbn vrefp vrefn bofbp bofbn bocfp bocfn bocap bocan bocbp bocbn weipa_ota_b
Vbprp bcfp bofbp dc 0 ac 0
Ibprp 0 bofbp dc 0 ac 0
Xbcfp bcfp bsp sky130_fd_pr__cap_mim_m3_1 W=7.906 L=7.906 MF=1 m=1
Xbcsap vrefp bsp sky130_fd_pr__cap_mim_m3_1 W=5.590 L=5.590 MF=1 m=1
Xbcsbp vrefn bsp sky130_fd_pr__cap_mim_m3_1 W=5.590 L=5.590 MF=1 m=1
Rbcfp bcfp bcfpq 1.6e+12
Ebcfp bcfpq bsp vcmp vcmi 1
Rbcsap vrefp bcsapq 3.2e+12
Ebcsap bcsapq bsp vcmp vcmi 1
Rbcsbp vrefn bcsbpq 3.2e+12
Ebcsbp bcsbpq bsp vcmp vcmi 1
Cbparp bsp 0 20f
Xbocfp bocfp vcmi sky130_fd_pr__cap_mim_m3_1 W=7.906 L=7.906 MF=1 m=1
Cbwocfp bocfp 0 5f
Xbocap bocap vcmi sky130_fd_pr__cap_mim_m3_1 W=5.590 L=5.590 MF=1 m=1
Cbwocap bocap 0 5f
Xbocbp bocbp vcmi sky130_fd_pr__cap_mim_m3_1 W=5.590 L=5.590 MF=1 m=1
Cbwocbp bocbp 0 5f
Xbcmpp bocfp 0 sky130_fd_pr__cap_mim_m3_1 W=3.162 L=3.162 MF=1 m=1
Cbwfbp bofbp 0 5f
Rbcmp xb.vc bcmpq 3.333e+09
Ebcmp bcmpq xb.ocmp vbp vrefp 1
Vbprn bcfn bofbn dc 0 ac 0
Ibprn 0 bofbn dc 0 ac 0
Xbcfn bcfn bsn sky130_fd_pr__cap_mim_m3_1 W=7.906 L=7.906 MF=1 m=1
Xbcsan vrefn bsn sky130_fd_pr__cap_mim_m3_1 W=5.590 L=5.590 MF=1 m=1
Xbcsbn vrefp bsn sky130_fd_pr__cap_mim_m3_1 W=5.590 L=5.590 MF=1 m=1
Rbcfn bcfn bcfnq 1.6e+12
Ebcfn bcfnq bsn vcmn vcmi 1
Rbcsan vrefn bcsanq 3.2e+12
Ebcsan bcsanq bsn vcmn vcmi 1
Rbcsbn vrefp bcsbnq 3.2e+12
Ebcsbn bcsbnq bsn vcmn vcmi 1
Cbparn bsn 0 20f
Xbocfn bocfn vcmi sky130_fd_pr__cap_mim_m3_1 W=7.906 L=7.906 MF=1 m=1
Cbwocfn bocfn 0 5f
Xbocan bocan vcmi sky130_fd_pr__cap_mim_m3_1 W=5.590 L=5.590 MF=1 m=1
Cbwocan bocan 0 5f
Xbocbn bocbn vcmi sky130_fd_pr__cap_mim_m3_1 W=5.590 L=5.590 MF=1 m=1
Cbwocbn bocbn 0 5f
Xbcmpn bocfn 0 sky130_fd_pr__cap_mim_m3_1 W=3.162 L=3.162 MF=1 m=1
Cbwfbn bofbn 0 5f
Rbcmn xb.vc bcmnq 3.333e+09
Ebcmn bcmnq xb.ocmn vbp vrefn 1
* CMFB loop: common-mode current into both feedback branches; bench capacitor on VC (1e-30 F = absent, 1 F = loop held)
Iacmp 0 aofbp dc 0 ac 0
Iacmn 0 aofbn dc 0 ac 0
Cadead xa.vc vdd 1e-30
* CMFB loop: common-mode current into both feedback branches; bench capacitor on VC (1e-30 F = absent, 1 F = loop held)
Ibcmp 0 bofbp dc 0 ac 0
Ibcmn 0 bofbn dc 0 ac 0
Cbdead xb.vc vdd 1e-30

.control
set num_threads=1
option klu=0 gmin=1e-15
op
let a_voc = (v(aofbp)+v(aofbn))/2
let op_err_mv_a = 1000*(a_voc-0.9)
let b_voc = (v(bofbp)+v(bofbn))/2
let op_err_mv_b = 1000*(b_voc-0.9)
let n_blocks = 2
* --- a: differential loop, run 1 (series voltage, opposite phase), run 2 (shunt current)
alter @vaprp[acmag] = 1
alter @vaprn[acmag] = -1
ac dec 40 1k 10g
alter @vaprp[acmag] = 0
alter @vaprn[acmag] = 0
alter @iaprp[acmag] = 1
alter @iaprn[acmag] = -1
ac dec 40 1k 10g
alter @iaprp[acmag] = 0
alter @iaprn[acmag] = 0
* --- a: CMFB loop, common-mode current into both feedback branches, loop live then held
alter @iacmp[acmag] = 0.5
alter @iacmn[acmag] = 0.5
ac dec 40 1k 10g
alter cadead 1
ac dec 40 1k 10g
alter cadead 1e-30
alter @iacmp[acmag] = 0
alter @iacmn[acmag] = 0
* --- b: differential loop, run 1 (series voltage, opposite phase), run 2 (shunt current)
alter @vbprp[acmag] = 1
alter @vbprn[acmag] = -1
ac dec 40 1k 10g
alter @vbprp[acmag] = 0
alter @vbprn[acmag] = 0
alter @ibprp[acmag] = 1
alter @ibprn[acmag] = -1
ac dec 40 1k 10g
alter @ibprp[acmag] = 0
alter @ibprn[acmag] = 0
* --- b: CMFB loop, common-mode current into both feedback branches, loop live then held
alter @ibcmp[acmag] = 0.5
alter @ibcmn[acmag] = 0.5
ac dec 40 1k 10g
alter cbdead 1
ac dec 40 1k 10g
alter cbdead 1e-30
alter @ibcmp[acmag] = 0
alter @ibcmn[acmag] = 0
setplot ac4
* return ratio from the two injections: T = 1/(i1*v2/i2 + i2) - 1, i = current from the branch into Cf
let i1 = -ac1.i(vaprp)
let i2 = -ac2.i(vaprp)
let v2 = ac2.v(aofbp)
let td = 1/(i1*v2/i2 + i2) - 1
* CMFB loop (Blackman): Z_live = Z_held/(1+T)
let zl = (ac3.v(aofbp)+ac3.v(aofbn))/2
let zh = (v(aofbp)+v(aofbn))/2
let tc = zh/zl - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
* unity crossing (the last downward one) by linear interpolation; no crossing leaves the figure unset
let fq = real(frequency)
let a0b_d = tdm[0]
let kk = length(tdm) - 1
let fd = 0
let fc = 0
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
let pm_d = 180 + ph_d
let pm_c = 180 + ph_c
let pm_min = pm_d
if pm_c < pm_d
  let pm_min = pm_c
end
let ugf_mhz = ugf_d/1e6
let ugf_cm_mhz = ugf_c/1e6
let op_err_mv = op1.op_err_mv_a
echo "* weipa_ota_a: differential loop (dm) and CMFB loop (cm) in the amplification phase"
echo "op_err_mv = $&op_err_mv"
echo "a0beta_db = $&a0b_d"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_dm_deg = $&pm_d"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "pm_cm_deg = $&pm_c"
echo "pm_deg = $&pm_min"
setplot ac8
* return ratio from the two injections: T = 1/(i1*v2/i2 + i2) - 1, i = current from the branch into Cf
let i1 = -ac5.i(vbprp)
let i2 = -ac6.i(vbprp)
let v2 = ac6.v(bofbp)
let td = 1/(i1*v2/i2 + i2) - 1
* CMFB loop (Blackman): Z_live = Z_held/(1+T)
let zl = (ac7.v(bofbp)+ac7.v(bofbn))/2
let zh = (v(bofbp)+v(bofbn))/2
let tc = zh/zl - 1
let tdm = db(td)
let tdp = 180/pi*cph(td)
let tcm = db(tc)
let tcp = 180/pi*cph(tc)
* unity crossing (the last downward one) by linear interpolation; no crossing leaves the figure unset
let fq = real(frequency)
let a0b_d = tdm[0]
let kk = length(tdm) - 1
let fd = 0
let fc = 0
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
let pm_d = 180 + ph_d
let pm_c = 180 + ph_c
let pm_min = pm_d
if pm_c < pm_d
  let pm_min = pm_c
end
let ugf_mhz = ugf_d/1e6
let ugf_cm_mhz = ugf_c/1e6
let op_err_mv = op1.op_err_mv_b
echo "* weipa_ota_b: differential loop (dm) and CMFB loop (cm) in the amplification phase"
echo "op_err_mv = $&op_err_mv"
echo "a0beta_db = $&a0b_d"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_dm_deg = $&pm_d"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "pm_cm_deg = $&pm_c"
echo "pm_deg = $&pm_min"
.endc
.end
