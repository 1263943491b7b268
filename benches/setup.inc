* bench set-up around the converter's pins: supplies, bias input, references, clock, power-down, inputs
.param tclk=50n trelease=1n tpd2=1 trelease2=2

* supplies: the macro's VDD, and a source of its own for the bias mirror
vvdd vdd 0 {vdd}
vbsup vbsup 0 {vdd}

* IBIAS: 20 uA into a bench pfet diode, mirrored 1:1 into the pin; vibias reads the pin current
* W=8 L=2: 0.4 V across the output at 1.62 V against the pin's 1.18 V, twice the output resistance of
* W=4 L=1 and half its mismatch
ibref bd 0 20u
xmbd bd bd vbsup vbsup sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
xmbo bo bd vbsup vbsup sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
vibias bo ibias 0

* references through 50 ohm each
vrp rp 0 1.15
rrp rp vrefp 50
vrn rn 0 0.65
rrn rn vrefn 50
vcmsrc cms 0 0.9
rcm cms vcm 50

* clock: 0/VDD, 1 ns edges, rising at n*tclk, through 50 ohm
vclk clks 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50

* power-down: 0/VDD with 1 ns edges through 50 ohm, high from the start, released at trelease; asserted
* again at tpd2 and released at trelease2, both after the run unless the deck sets them
vpd pds 0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0 {tpd2} 0 {tpd2+1n} {vdd} {trelease2} {vdd}
+ {trelease2+1n} 0)
rpd pds pd 50

* inputs: 0.9 V +- v(vid)/2 through 200 ohm a side; the deck drives vid, the differential input
vicm icm 0 0.9
einp inps icm vid 0 0.5
einn inns icm vid 0 -0.5
rinp inps vinp 200
rinn inns vinn 200
