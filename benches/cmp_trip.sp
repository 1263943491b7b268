* WEIPA comparator trip points: weipa_cmp_q (stage pair, +/-125 mV) and weipa_cmp_h (flash, +250/0/-250 mV)
* Each comparator gets its own slow differential ramp (1.2 mV a clock, 120 mV span around its nominal
* threshold) through 200 ohm a side at 0.9 V CM; references from VREFP/VREFN/VCM through 50 ohm; latch clock
* 20 MHz, 1 ns edges, through 50 ohm. Trip = differential input at the first clock whose decision is Q=1 (Q crossing 0.8 V,
* mid-supply at 1.62 V and below it at 1.98 V, so the one level serves every supply).
* Each output carries its estimated load: 4 gate inputs (10 fF) plus the controller's sampling (5 fF).
* static_ua: mean VDD current over the last 15 ns of a precharge (reset/hold) half period.

VDD vdd 0 {vdd}
VREFP refp_s 0 1.15
VREFN refn_s 0 0.65
VCMS vcm_s 0 0.90
RREFP refp_s refp 50
RREFN refn_s refn 50
RVCM vcm_s vcm 50
VCLK clk_s 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
RCLK clk_s clk 50
VPD pd 0 0

* ramps: vd = thr - 60 mV ... thr + 60 mV over 100 clocks (5 us), starting at 1 us; each side 0.9 +/- vd/2
.param tr0=1u tr1=6u
.param cm=0.9 hs=0.06
VAP a_p_s 0 pwl(0 {cm+(0.125-hs)/2} {tr0} {cm+(0.125-hs)/2} {tr1} {cm+(0.125+hs)/2})
VAN a_n_s 0 pwl(0 {cm-(0.125-hs)/2} {tr0} {cm-(0.125-hs)/2} {tr1} {cm-(0.125+hs)/2})
VBP b_p_s 0 pwl(0 {cm+(-0.125-hs)/2} {tr0} {cm+(-0.125-hs)/2} {tr1} {cm+(-0.125+hs)/2})
VBN b_n_s 0 pwl(0 {cm-(-0.125-hs)/2} {tr0} {cm-(-0.125-hs)/2} {tr1} {cm-(-0.125+hs)/2})
VCP c_p_s 0 pwl(0 {cm+(0.25-hs)/2} {tr0} {cm+(0.25-hs)/2} {tr1} {cm+(0.25+hs)/2})
VCN c_n_s 0 pwl(0 {cm-(0.25-hs)/2} {tr0} {cm-(0.25-hs)/2} {tr1} {cm-(0.25+hs)/2})
VDP d_p_s 0 pwl(0 {cm+(0-hs)/2} {tr0} {cm+(0-hs)/2} {tr1} {cm+(0+hs)/2})
VDN d_n_s 0 pwl(0 {cm-(0-hs)/2} {tr0} {cm-(0-hs)/2} {tr1} {cm-(0+hs)/2})
VEP e_p_s 0 pwl(0 {cm+(-0.25-hs)/2} {tr0} {cm+(-0.25-hs)/2} {tr1} {cm+(-0.25+hs)/2})
VEN e_n_s 0 pwl(0 {cm-(-0.25-hs)/2} {tr0} {cm-(-0.25-hs)/2} {tr1} {cm-(-0.25+hs)/2})
RAP a_p_s a_p 200
RAN a_n_s a_n 200
RBP b_p_s b_p 200
RBN b_n_s b_n 200
RCP c_p_s c_p 200
RCN c_n_s c_n 200
RDP d_p_s d_p 200
RDN d_n_s d_n 200
REP e_p_s e_p 200
REN e_n_s e_n 200

* stage pair: DHI on (VREFN, VREFP), DLO on (VREFP, VREFN)
XHI vdd 0 a_p a_n refn refp clk pd qa qba weipa_cmp_q
XLO vdd 0 b_p b_n refp refn clk pd qb qbb weipa_cmp_q
* flash: +250 mV, 0, -250 mV
XFH vdd 0 c_p c_n refn refp clk pd qc qbc weipa_cmp_h
XFM vdd 0 d_p d_n vcm vcm clk pd qd qbd weipa_cmp_h
XFL vdd 0 e_p e_n refp refn clk pd qe qbe weipa_cmp_h
* estimated loads: 4 CMOS gate inputs ~10 fF plus the controller's sampling 5 fF on each output
CLQA qa 0 15f
CLQBA qba 0 15f
CLQB qb 0 15f
CLQBB qbb 0 15f
CLQC qc 0 15f
CLQBC qbc 0 15f
CLQD qd 0 15f
CLQBD qbd 0 15f
CLQE qe 0 15f
CLQBE qbe 0 15f

.control
set num_threads=1
save v(a_p) v(a_n) v(b_p) v(b_n) v(c_p) v(c_n) v(d_p) v(d_n) v(e_p) v(e_n) v(qa) v(qb) v(qc) v(qd) v(qe) v(clk) i(vdd)
tran 50p 6.05u 0 50p
meas tran ta when v(qa)=0.8 rise=1 from=1u
meas tran tb when v(qb)=0.8 rise=1 from=1u
meas tran tc when v(qc)=0.8 rise=1 from=1u
meas tran td when v(qd)=0.8 rise=1 from=1u
meas tran te when v(qe)=0.8 rise=1 from=1u
let da = v(a_p)-v(a_n)
let db = v(b_p)-v(b_n)
let dc = v(c_p)-v(c_n)
let dd = v(d_p)-v(d_n)
let de = v(e_p)-v(e_n)
meas tran hi find da at=ta
meas tran lo find db at=tb
meas tran fhi find dc at=tc
meas tran fmid find dd at=td
meas tran flo find de at=te
* precharge half period before the ramp start: clock low from 0.9851 us to 1.0100 us
meas tran istat avg i(vdd) from=0.994u to=1.009u
let hi_mv = hi*1000
let lo_mv = lo*1000
let fhi_mv = fhi*1000
let fmid_mv = fmid*1000
let flo_mv = flo*1000
let static_ua = -istat*1e6
print hi_mv lo_mv fhi_mv fmid_mv flo_mv static_ua
.endc
.end
