* WEIPA cmp_trip bench, second deck: comparator trip points at the opamps' switched output common mode
* cma and cmb come from the first deck; the ramps run from tr0 to tr1 (a multiple of the 50 ns clock) over
* thr +/- hs (stage pairs) and thr +/- hf (flash), all set by the command with them
.csparam tr0={tr0}
.csparam tr1={tr1}
vdd vdd 0 {vdd}
vrefp refp_s 0 1.15
vrefn refn_s 0 0.65
vcms vcm_s 0 0.9
rrefp refp_s refp 50
rrefn refn_s refn 50
rvcm vcm_s vcm 50
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_s clk 50
vpd pd 0 0

* ramps through 200 ohm a side, each side at its common mode +/- vd/2: the stage pairs from thr - hs to
* thr + hs from tr0 to tr1 (the cmp_trip bench: 30 mV over 30 clocks from 0.2 us, 2 mV a clock), at opamp
* 1's and opamp 3's common mode; the flash at opamp 3's over thr +/- hf (60 mV, 4 mV a clock in the cmp_trip
* bench), because its thresholds move further with the common mode.
* Against 1.2 mV a clock the trip points moved by at most 1.2 mV (stage) and 3 mV (flash) at tt; against
* the windows of twice the width at the same slope, by at most 2.2 mV (one clock's step, doc/cpu.rst).
vcma cma 0 {cma}
vcmb cmb 0 {cmb}
vap a_p_s cma pwl(0 {(0.125-hs)/2} {tr0} {(0.125-hs)/2} {tr1} {(0.125+hs)/2})
van a_n_s cma pwl(0 {-(0.125-hs)/2} {tr0} {-(0.125-hs)/2} {tr1} {-(0.125+hs)/2})
vbp b_p_s cma pwl(0 {(-0.125-hs)/2} {tr0} {(-0.125-hs)/2} {tr1} {(-0.125+hs)/2})
vbn b_n_s cma pwl(0 {-(-0.125-hs)/2} {tr0} {-(-0.125-hs)/2} {tr1} {-(-0.125+hs)/2})
vgp g_p_s cmb pwl(0 {(0.125-hs)/2} {tr0} {(0.125-hs)/2} {tr1} {(0.125+hs)/2})
vgn g_n_s cmb pwl(0 {-(0.125-hs)/2} {tr0} {-(0.125-hs)/2} {tr1} {-(0.125+hs)/2})
vhp h_p_s cmb pwl(0 {(-0.125-hs)/2} {tr0} {(-0.125-hs)/2} {tr1} {(-0.125+hs)/2})
vhn h_n_s cmb pwl(0 {-(-0.125-hs)/2} {tr0} {-(-0.125-hs)/2} {tr1} {-(-0.125+hs)/2})
vcp c_p_s cmb pwl(0 {(0.25-hf)/2} {tr0} {(0.25-hf)/2} {tr1} {(0.25+hf)/2})
vcn c_n_s cmb pwl(0 {-(0.25-hf)/2} {tr0} {-(0.25-hf)/2} {tr1} {-(0.25+hf)/2})
vdp d_p_s cmb pwl(0 {(0-hf)/2} {tr0} {(0-hf)/2} {tr1} {(0+hf)/2})
vdn d_n_s cmb pwl(0 {-(0-hf)/2} {tr0} {-(0-hf)/2} {tr1} {-(0+hf)/2})
vep e_p_s cmb pwl(0 {(-0.25-hf)/2} {tr0} {(-0.25-hf)/2} {tr1} {(-0.25+hf)/2})
ven e_n_s cmb pwl(0 {-(-0.25-hf)/2} {tr0} {-(-0.25-hf)/2} {tr1} {-(-0.25+hf)/2})
rap a_p_s a_p 200
ran a_n_s a_n 200
rbp b_p_s b_p 200
rbn b_n_s b_n 200
rgp g_p_s g_p 200
rgn g_n_s g_n 200
rhp h_p_s h_p 200
rhn h_n_s h_n 200
rcp c_p_s c_p 200
rcn c_n_s c_n 200
rdp d_p_s d_p 200
rdn d_n_s d_n 200
rep e_p_s e_p 200
ren e_n_s e_n 200

* stage pairs: DHI on (VREFN, VREFP), DLO on (VREFP, VREFN)
xhi vdd 0 a_p a_n refn refp clk pd qa qba weipa_cmp_q
xlo vdd 0 b_p b_n refp refn clk pd qb qbb weipa_cmp_q
xhib vdd 0 g_p g_n refn refp clk pd qg qbg weipa_cmp_q
xlob vdd 0 h_p h_n refp refn clk pd qh qbh weipa_cmp_q
* flash: +250 mV, 0, -250 mV
xfh vdd 0 c_p c_n refn refp clk pd qc qbc weipa_cmp_h
xfm vdd 0 d_p d_n vcm vcm clk pd qd qbd weipa_cmp_h
xfl vdd 0 e_p e_n refp refn clk pd qe qbe weipa_cmp_h
* each output: 4 gate inputs (10 fF) and the controller's sampling (5 fF)
clqa qa 0 15f
clqba qba 0 15f
clqb qb 0 15f
clqbb qbb 0 15f
clqg qg 0 15f
clqbg qbg 0 15f
clqh qh 0 15f
clqbh qbh 0 15f
clqc qc 0 15f
clqbc qbc 0 15f
clqd qd 0 15f
clqbd qbd 0 15f
clqe qe 0 15f
clqbe qbe 0 15f

.control
set num_threads=1
option klu
save a_p a_n b_p b_n g_p g_n h_p h_n c_p c_n d_p d_n e_p e_n qa qb qg qh qc qd qe i(vdd)
let tstop = tr1 + 50n
tran 50p $&tstop 0 50p

* trip = differential input at the first decision Q = 1 (Q through 0.8 V, which serves every supply)
let da = v(a_p) - v(a_n)
let db = v(b_p) - v(b_n)
let dg = v(g_p) - v(g_n)
let dh = v(h_p) - v(h_n)
let dc = v(c_p) - v(c_n)
let dd = v(d_p) - v(d_n)
let de = v(e_p) - v(e_n)
foreach q a b g h c d e
  meas tran t$q when v(q$q)=0.8 rise=1 from=$&tr0
  meas tran v$q find d$q at=t$q
end

* precharge half period before the ramps: clock low from tr0 - 15 ns to tr0 + 10 ns
let is0 = tr0 - 6n
let is1 = tr0 + 9n
meas tran istat avg i(vdd) from=$&is0 to=$&is1
let hi_a = 1000*va
let lo_a = 1000*vb
let hi_b = 1000*vg
let lo_b = 1000*vh
let fhi = 1000*vc
let fmid = 1000*vd
let flo = 1000*ve
let static = -istat*1e6
echo "hi_a = $&hi_a"
echo "lo_a = $&lo_a"
echo "hi_b = $&hi_b"
echo "lo_b = $&lo_b"
echo "fhi_mv = $&fhi"
echo "fmid_mv = $&fmid"
echo "flo_mv = $&flo"
echo "static_ua = $&static"
.endc
.end
