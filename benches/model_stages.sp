* model block bench: stages 1 to 3 amplifying four samples, for the model's gain, offset and settling
.param tclk=50n
.include ../spice/weipa_stage_a.spice
.include ../spice/weipa_stage_b.spice
.include ../spice/weipa_stage1.spice
vvdd vdd 0 {vdd}
vbsup vbsup 0 {vdd}
vhalf half 0 {vdd/2}

* IBIAS from a bench pfet mirror on its own supply
ibref bd 0 20u
xmbd bd bd vbsup vbsup sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
xmbo ibias bd vbsup vbsup sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1

* references through 50 ohm, with the core's on-chip decoupling
vrp rp 0 1.15
rrp rp vrefp 50
vrn rn 0 0.65
rrn rn vrefn 50
xdrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20
xdrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=20

* clock and power-down, released 1 ns after the first clock edge
vclk clks 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rpd pds pd 50

* samples 0-5 at +25 mV, then -25 mV, +487.5 mV and -487.5 mV (samples 6, 7, 8): every stage's digit is 0
* at +-25 mV in a sound converter, and at +-487.5 mV stages 1 to 3 all swing 0.4 to 0.475 V. Each level moves 5 ns into phi2
* of the period before its sample.
vinp inps 0 pwl(0 0.9125 {5.5*tclk+5n} 0.9125 {5.5*tclk+6n} 0.8875 {6.5*tclk+5n} 0.8875
+ {6.5*tclk+6n} 1.14375 {7.5*tclk+5n} 1.14375 {7.5*tclk+6n} 0.65625)
vinn inns 0 pwl(0 0.8875 {5.5*tclk+5n} 0.8875 {5.5*tclk+6n} 0.9125 {6.5*tclk+5n} 0.9125
+ {6.5*tclk+6n} 0.65625 {7.5*tclk+5n} 0.65625 {7.5*tclk+6n} 1.14375)
rinp inps vinp 200
rinn inns vinn 200

xbias vdd 0 ibias pd vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbn vcmi weipa_bias
xclk vdd 0 clk pd p1 p1b p2 p2b p1e p2e l1 l2 lclk weipa_clkgen
xs1 vdd 0 vinp vinn vrefp vrefn vcmi vbp1 vbn p1 p1b p1e p2 p2b l1 pd
+ s1fp s1fn s1fp s1fn s2fp s2fn s2ap s2an s2bp s2bn d1h d1l s1xp s1xn weipa_stage1
xs2 vdd 0 vrefp vrefn vcmi vbp2 vbn s2fp s2fn s2fp s2fn s2ap s2an s2bp s2bn
+ p2e p1 p1b l2 pd s3fp s3fn s3ap s3an s3bp s3bn d2h d2l s2xp s2xn s2fp s2fn weipa_stage_a
xs3 vdd 0 vrefp vrefn vcmi vbp3 vbn s3fp s3fn s3fp s3fn s3ap s3an s3bp s3bn
+ p1e p2 p2b l1 pd s4fp s4fn s4ap s4an s4bp s4bn d3h d3l s3xp s3xn s3fp s3fn weipa_stage_b

* stage 4's capacitors as stage 3's load (Cf 125 fF, Cs halves 62.5 fF a side)
xl4fp1 0 s4fp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl4fp2 0 s4fp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl4fn1 0 s4fn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl4fn2 0 s4fn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl4ap 0 s4ap sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl4an 0 s4an sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl4bp 0 s4bp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
xl4bn 0 s4bn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1

* estimated wire loads as in weipa_core
cwo1fp s2fp 0 6f
cwo1fn s2fn 0 6f
cwo1ap s2ap 0 6f
cwo1an s2an 0 6f
cwo1bp s2bp 0 6f
cwo1bn s2bn 0 6f
cwx2p s2xp 0 2f
cwx2n s2xn 0 2f
cwo2fp s3fp 0 6f
cwo2fn s3fn 0 6f
cwo2ap s3ap 0 6f
cwo2an s3an 0 6f
cwo2bp s3bp 0 6f
cwo2bn s3bn 0 6f
cwx3p s3xp 0 2f
cwx3n s3xn 0 2f
cwo3fp s4fp 0 6f
cwo3fn s4fn 0 6f
cwo3ap s4ap 0 6f
cwo3an s4an 0 6f
cwo3bp s4bp 0 6f
cwo3bn s4bn 0 6f

* digits: wire and the controller's pin load
cd1h d1h 0 15f
cd1l d1l 0 15f
cd2h d2h 0 15f
cd2l d2l 0 15f
cd3h d3h 0 15f
cd3l d3l 0 15f
cl lclk 0 20f

.options klu
.control
set num_threads=1
save clk p1 p2 p1e p2e s2fp s2fn s3fp s3fn s4fp s4fn d1h d1l d2h d2l d3h d3l
tran 0.1n 504n 0 0.2n
wrdata stages.txt v(clk) v(p1) v(p2) v(p1e) v(p2e) v(s2fp)-v(s2fn) v(s3fp)-v(s3fn) v(s4fp)-v(s4fn)
+ v(d1h) v(d1l) v(d2h) v(d2l) v(d3h) v(d3l)
.endc
.end
