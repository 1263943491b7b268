* stage1 bench circuit, shared by stage1.sp (20 MS/s) and stage1_4x.sp (5 MS/s, review R2).
* The deck that includes this sets .param tclk (the clock period) first.
.include ../spice/weipa_stage_a.spice
.param vina=0.06 vinb=-0.06
vvdd vdd 0 {vdd}
vbsup vbsup 0 {vdd}
vhalf half 0 {vdd/2}
* IBIAS from a bench pfet mirror on its own supply
ibref bd 0 20u
xmbd bd bd vbsup vbsup sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
xmbo ibias bd vbsup vbsup sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
* references through 50 ohm, with the core's on-chip decoupling (10 pF MIM each)
vrp rp 0 1.15
rrp rp vrefp 50
vrn rn 0 0.65
rrn rn vrefn 50
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xdrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
* clock (period tclk, 1 ns edges, through 50 ohm) and power-down (released 1 ns after the third edge)
vclk clks 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} {2*tclk+1n} {vdd} {2*tclk+2n} 0)
rpd pds pd 50
* input: sample n (taken as phi1 of period n ends) sees vina for odd n and vinb for even n; the level
* changes 5 ns into phi2, after the sampling edge (vstep below is vina - vinb)
bvinp inps 0 v = 0.9 + 0.5*(vinb + (vina - vinb)*(1 - floor(((time - tclk/2 - 5n)/tclk) - 2*floor(((time - tclk/2 - 5n)/tclk)/2))))
bvinn inns 0 v = 0.9 - 0.5*(vinb + (vina - vinb)*(1 - floor(((time - tclk/2 - 5n)/tclk) - 2*floor(((time - tclk/2 - 5n)/tclk)/2))))
rinp inps vinp 200
rinn inns vinn 200
xbias vdd 0 ibias pd vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbn vcmi weipa_bias
xclk vdd 0 clk pd p1 p1b p2 p2b p1e p2e l1 l2 lclk weipa_clkgen
xsp vdd 0 vinp p1 p1b s1fp s1ap s1bp weipa_sampler
xsn vdd 0 vinn p1 p1b s1fn s1an s1bn weipa_sampler
xs1 vdd 0 vrefp vrefn vcmi vbp1 vbn vinp vinn s1fp s1fn s1ap s1an s1bp s1bn
+ p1e p2 p2b l1 pd s2fp s2fn s2ap s2an s2bp s2bn d1h d1l weipa_stage_a
xs2 vdd 0 vrefp vrefn vcmi vbp2 vbn s2fp s2fn s2fp s2fn s2ap s2an s2bp s2bn
+ p2e p1 p1b l2 pd s3fp s3fn s3ap s3an s3bp s3bn d2h d2l weipa_stage_a
* stage 3's capacitors as stage 2's load (Cf 125 fF, Cs halves 62.5 fF a side)
xl3fp1 0 s3fp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3fp2 0 s3fp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3fn1 0 s3fn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3fn2 0 s3fn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3ap 0 s3ap sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3an 0 s3an sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3bp 0 s3bp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl3bn 0 s3bn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
* the controller's pin load on the digits
cd1h d1h 0 5f
cd1l d1l 0 5f
cd2h d2h 0 5f
cd2l d2l 0 5f
cl lclk 0 20f
