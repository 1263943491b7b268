* ota_tran bench: opamp 1 switched in its stage, its own supply current and its plates over two clocks
.include setup.inc
.param trelease={2*tclk+1n}
vamp vdd vdda 0
vhalf half 0 {vdd/2}

* the core's reference decoupling
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=20
xdrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=20

* input +/-0.3 V differential, alternating every period, 1 ns edges 5 ns into phi2
vid vid 0 pulse(-0.3 0.3 {tclk/2+5n} 1n 1n {tclk-1n} {2*tclk})

xbias vdd 0 ibias pd vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbn vcmi weipa_bias
xclk vdd 0 clk pd p1 p1b p2 p2b p1e p2e l1 l2 lclk weipa_clkgen
xsp vdd 0 vinp p1 p1b s1fp s1ap s1bp weipa_sampler
xsn vdd 0 vinn p1 p1b s1fn s1an s1bn weipa_sampler

* stage 1 with its opamp on its own supply source
xota vdda 0 x1p x1n p2 p2b vbp1 vbn vrefp vrefn s1fp s1fn s2fp s2fn s2ap s2an s2bp s2bn weipa_ota_a
xmdac vdd 0 vrefp vrefn vcmi x1p x1n s1fp s1fn s1ap s1an s1bp s1bn p1e p2 p2b d1h d1hb d1l d1lb weipa_mdac_a
xchi vdd 0 vinp vinn vrefn vrefp l1 pd d1h d1hb weipa_cmp_q
xclo vdd 0 vinp vinn vrefp vrefn l1 pd d1l d1lb weipa_cmp_q

* stage 2 as the load: its array and comparators, its opamp off
xmdac2 vdd 0 vrefp vrefn vcmi x2p x2n s2fp s2fn s2ap s2an s2bp s2bn p2e p1 p1b d2h d2hb d2l d2lb weipa_mdac_a
xchi2 vdd 0 s2fp s2fn vrefn vrefp l2 pd d2h d2hb weipa_cmp_q
xclo2 vdd 0 s2fp s2fn vrefp vrefn l2 pd d2l d2lb weipa_cmp_q
xota2 vdd 0 x2p x2n p1 p1b vbp2 vbn vrefp vrefn s2fp s2fn s3fp s3fn s3ap s3an s3bp s3bn weipa_ota_a
xl3fp 0 s3fp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1 m=2
xl3fn 0 s3fn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1 m=2
xl3ap 0 s3ap sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3an 0 s3an sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3bp 0 s3bp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3bn 0 s3bn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1

* estimated wire loads as in the core
cwx1p x1p 0 2f
cwx1n x1n 0 2f
cwx2p x2p 0 2f
cwx2n x2n 0 2f
cwofp s2fp 0 6f
cwofn s2fn 0 6f
cwoap s2ap 0 6f
cwoan s2an 0 6f
cwobp s2bp 0 6f
cwobn s2bn 0 6f
cd1h d1h 0 10f
cd1l d1l 0 10f
cd2h d2h 0 10f
cd2l d2l 0 10f

.control
set num_threads=1
option method=gear
save p2 s1fp s1fn s2fp s2fn s2ap s2an s2bp s2bn xota.outp xota.outn vamp#branch
tran 0.1n 500n 0 0.2n
let iamp = i(vamp)
meas tran i_phase avg iamp from=425n to=450n
meas tran i_off avg iamp from=405n to=424n
meas tran cm_end find v(xota.outp) at=450.3n
meas tran cmn_end find v(xota.outn) at=450.3n
let cm_v = (cm_end + cmn_end) / 2
let i_amp_ua = i_phase * 1e6
let i_off_ua = i_off * 1e6
print i_amp_ua i_off_ua cm_v
wrdata ota_tran.txt v(p2) iamp v(xota.outp) v(xota.outn) v(s1fp) v(s1fn) v(s2fp) v(s2fn) v(s2ap) v(s2an) v(s2bp) v(s2bn)
.endc
.end
