* model block bench: the pipeline from a release, over-range samples, a tracking ramp and four samples
.param tclk=50n
.include ../spice/weipa_stage_a.spice
.include ../spice/weipa_stage_b.spice
.include ../spice/weipa_stage1.spice
.include ../spice/weipa_flash.spice
.include ../spice/weipa_core.spice
vvdd vdd 0 {vdd}
vbsup vbsup 0 {vdd}

* IBIAS from a bench pfet mirror on its own supply
ibref bd 0 20u
xmbd bd bd vbsup vbsup sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
xmbo ibias bd vbsup vbsup sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1

* references through 50 ohm
vrp rp 0 1.15
rrp rp vrefp 50
vrn rn 0 0.65
rrn rn vrefn 50
vcmsrc cms 0 0.9
rcm cms vcm 50

* clock and power-down, released 1 ns after the first clock edge
vclk clks 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rpd pds pd 50

* differential input: samples 1 and 2 (the first after the release) at +0.30 V; 3 at +0.95 V (stages 2 to
* 6 driven to their upper swing); 4 back at +0.30 V by a 12 ns ramp inside its own tracking phase; 5 at
* -0.95 V (the lower swing, reached from inside the range so that no stage slews across its whole swing);
* 6 at +0.30 V; then +25 mV, -25 mV, +487.5 mV and -487.5 mV (samples 7 to 10). The other levels move 5 ns
* into phi2 of the period before their sample.
.param v0=0.30 v3=0.95 v5=-0.95 v7=0.025 v8=-0.025 v9=0.4875 v10=-0.4875
.func side(v) {0.9+v/2}
vinp inps 0 pwl(0 {side(v0)} {2.5*tclk+5n} {side(v0)} {2.5*tclk+6n} {side(v3)} {4*tclk+4n} {side(v3)}
+ {4*tclk+16n} {side(v0)} {4.5*tclk+5n} {side(v0)} {4.5*tclk+6n} {side(v5)} {5.5*tclk+5n} {side(v5)}
+ {5.5*tclk+6n} {side(v0)} {6.5*tclk+5n} {side(v0)} {6.5*tclk+6n} {side(v7)} {7.5*tclk+5n} {side(v7)}
+ {7.5*tclk+6n} {side(v8)} {8.5*tclk+5n} {side(v8)} {8.5*tclk+6n} {side(v9)} {9.5*tclk+5n} {side(v9)}
+ {9.5*tclk+6n} {side(v10)})
vinn inns 0 pwl(0 {side(-v0)} {2.5*tclk+5n} {side(-v0)} {2.5*tclk+6n} {side(-v3)} {4*tclk+4n} {side(-v3)}
+ {4*tclk+16n} {side(-v0)} {4.5*tclk+5n} {side(-v0)} {4.5*tclk+6n} {side(-v5)} {5.5*tclk+5n} {side(-v5)}
+ {5.5*tclk+6n} {side(-v0)} {6.5*tclk+5n} {side(-v0)} {6.5*tclk+6n} {side(-v7)} {7.5*tclk+5n} {side(-v7)}
+ {7.5*tclk+6n} {side(-v8)} {8.5*tclk+5n} {side(-v8)} {8.5*tclk+6n} {side(-v9)} {9.5*tclk+5n} {side(-v9)}
+ {9.5*tclk+6n} {side(-v10)})
rinp inps vinp 200
rinn inns vinn 200

xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk pd d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l
+ f0 f1 f2 lclk weipa_core

* digits and logic clock: the controller's pin load
cd1h d1h 0 5f
cd1l d1l 0 5f
cd2h d2h 0 5f
cd2l d2l 0 5f
cd3h d3h 0 5f
cd3l d3l 0 5f
cd4h d4h 0 5f
cd4l d4l 0 5f
cd5h d5h 0 5f
cd5l d5l 0 5f
cd6h d6h 0 5f
cd6l d6l 0 5f
cf0 f0 0 5f
cf1 f1 0 5f
cf2 f2 0 5f
cl lclk 0 5f

.options klu
.control
set num_threads=1
save clk xdut.p1 xdut.p2 xdut.p1e xdut.p2e xdut.l1 inps inns xdut.s1fp xdut.s1fn xdut.s2fp xdut.s2fn xdut.s3fp
+ xdut.s3fn xdut.s4fp xdut.s4fn xdut.s5fp xdut.s5fn xdut.s6fp xdut.s6fn xdut.s7fp xdut.s7fn
+ d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l
tran 0.1n 680n 0 0.2n
wrdata stages.txt v(clk) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e) v(xdut.l1) v(inps)-v(inns)
+ v(xdut.s1fp)-v(xdut.s1fn) v(xdut.s2fp)-v(xdut.s2fn) v(xdut.s3fp)-v(xdut.s3fn) v(xdut.s4fp)-v(xdut.s4fn)
+ v(xdut.s5fp)-v(xdut.s5fn) v(xdut.s6fp)-v(xdut.s6fn) v(xdut.s7fp)-v(xdut.s7fn)
+ v(d1h) v(d1l) v(d2h) v(d2l) v(d3h) v(d3l) v(d4h) v(d4l) v(d5h) v(d5l) v(d6h) v(d6l)
.endc
.end
