* WEIPA bias tree: power-down release and static current (weipa_bias)
* IBIAS: 20 uA ideal current into a diode pfet on the bench's own supply VDDB, copied into the pin by a
* second pfet (so a blocked pin takes ~0 A); the pin current is read through VPIN. PD is a 0/VDD step
* with 1 ns edges through 50 ohm, held high for 2 us and released at TREL = 2 us.
* Loads per VBPj: the gate of a pfet W=10 L=0.5 (an opamp's tail) plus 0.25 pF of routing; VBN: 0.1 pF;
* VCMI: 0.2 pF of routing (its own 7 pF is inside the cell).
* Figures: settle_ns  last of the eight lines to enter and stay within 1 % of its final value (at 4 us),
*                      counted from PD's fall
*          vcmi        VCMI at the end (V)
*          static_ua   VDD current plus pin current, settled (uA)
*          pd_ua       the same over the last 200 ns of power-down (uA)
.param trel=2u
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IREF nref 0 20u
XPB1 nref nref vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
XPB2 ibp nref vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
VPIN ibp ibias 0
VPD pdsrc 0 PWL(0 {vdd} {trel} {vdd} {trel+1n} 0)
RPD pdsrc pd 50
XDUT vdd 0 ibias pd vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbn vcmi weipa_bias
XL1 vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XL2 vdd vbp2 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XL3 vdd vbp3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XL4 vdd vbp4 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XL5 vdd vbp5 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XL6 vdd vbp6 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
CW1 vbp1 vdd 0.25p
CW2 vbp2 vdd 0.25p
CW3 vbp3 vdd 0.25p
CW4 vbp4 vdd 0.25p
CW5 vbp5 vdd 0.25p
CW6 vbp6 vdd 0.25p
CWN vbn 0 0.1p
CWC vcmi 0 0.2p
.control
set num_threads=1
save vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbn vcmi i(VDD) i(VPIN)
tran 0.2n 4u 0 0.5n
let trel = 2u
let ntot = length(time)
let tlast = 0
foreach ln vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbn vcmi
  let vf = v($ln)[ntot-1]
  let bad = (abs(v($ln) - vf) gt 0.01*abs(vf)) * (time gt trel)
  let tl = vecmax(time * bad)
  if tl gt tlast
    let tlast = tl
  end
end
let settle_ns = (tlast - trel) * 1e9
if settle_ns lt 0
  let settle_ns = 0
end
meas tran ivdd_on avg i(VDD) from=3.8u to=4u
meas tran ipin_on avg i(VPIN) from=3.8u to=4u
meas tran ivdd_pd avg i(VDD) from=1.8u to=2u
meas tran ipin_pd avg i(VPIN) from=1.8u to=2u
let static_ua = (-ivdd_on + ipin_on) * 1e6
let pd_ua = (-ivdd_pd + ipin_pd) * 1e6
let vcmi_end = v(vcmi)[ntot-1]
echo "settle_ns = $&settle_ns"
echo "vcmi = $&vcmi_end"
echo "static_ua = $&static_ua"
echo "pd_ua = $&pd_ua"
.endc
.end
