* WEIPA clock generator: weipa_clkgen with its estimated loads
* CLK 20 MHz, 50 % duty, 1 ns edges through 50 ohm; PD through 50 ohm: running 0-300 ns, PD=1 300-837 ns
* (CLK keeps toggling), released at 837 ns (in a CLK-low half, off any edge), running again to 1100 ns.
* Loads (estimates): P1, P2, P1B, P2B 1.5 pF each; P1E, P2E 0.4 pF; L1, L2 0.15 pF; LCLK 20 fF.
* Figures (edges at 50 % of VDD, on the CLK rise at 155 ns and fall at 180 ns unless said):
*   nonoverlap_ns, nonoverlap_max_ns: smallest and largest gap over P1->P2, P2->P1, P1B->P2B, P2B->P1B
*   early_ns: smallest lead of the P1E/P2E fall over the P1/P2 fall
*   edge_ns: slowest 10-90 % edge of P1, P1B, P2, P2B, P1E, P2E
*   lclk_ns: LCLK rise after the CLK pin's rise;  l1_ns: L1 rise after the P1E fall
*   power_mw: VDD power over two periods (105-205 ns);  pd_ua: VDD current in PD, mean over 637-837 ns
*   restart_p1_ns: width of the first P1 pulse after the PD release (a full phase, no runt)

VDD vdd 0 {vdd}
VCLK clk_s 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
RCLK clk_s clk 50
VPD pd_s 0 pwl(0 0 300n 0 301n {vdd} 837n {vdd} 838n 0)
RPD pd_s pd 50
XCG vdd 0 clk pd p1 p1b p2 p2b p1e p2e l1 l2 lclk weipa_clkgen
CP1 p1 0 1.5p
CP2 p2 0 1.5p
CP1B p1b 0 1.5p
CP2B p2b 0 1.5p
CP1E p1e 0 0.4p
CP2E p2e 0 0.4p
CL1 l1 0 0.15p
CL2 l2 0 0.15p
CLCLK lclk 0 20f

.control
set num_threads=1
save v(vdd) v(clk) v(pd) v(p1) v(p2) v(p1b) v(p2b) v(p1e) v(p2e) v(l1) v(l2) v(lclk) i(vdd)
tran 10p 1100n 0 20p
meas tran vddv find v(vdd) at=1n
let n1 = v(p1)/vddv
let n2 = v(p2)/vddv
let n1b = v(p1b)/vddv
let n2b = v(p2b)/vddv
let n1e = v(p1e)/vddv
let n2e = v(p2e)/vddv
let nl1 = v(l1)/vddv
let nlc = v(lclk)/vddv
let nck = v(clk)/vddv
* cycle: CLK rises at 155 ns (phase 2 ends, phase 1 starts) and falls at 180 ns (phase 1 ends, phase 2 starts)
meas tran t2f when n2=0.5 fall=1 from=150n
meas tran t1r when n1=0.5 rise=1 from=150n
meas tran t2br when n2b=0.5 rise=1 from=150n
meas tran t1bf when n1b=0.5 fall=1 from=150n
meas tran t2ef when n2e=0.5 fall=1 from=150n
meas tran t1f when n1=0.5 fall=1 from=175n
meas tran t2r when n2=0.5 rise=1 from=175n
meas tran t1br when n1b=0.5 rise=1 from=175n
meas tran t2bf when n2b=0.5 fall=1 from=175n
meas tran t1ef when n1e=0.5 fall=1 from=175n
meas tran tl1r when nl1=0.5 rise=1 from=175n
meas tran tckr when nck=0.5 rise=1 from=150n
meas tran tlcr when nlc=0.5 rise=1 from=150n
let g12 = t2r - t1f
let g21 = t1r - t2f
let gb12 = t2bf - t1br
let gb21 = t1bf - t2br
let gmin = min(vecmin(g12), vecmin(g21))
let gmin = min(gmin, vecmin(gb12))
let gmin = min(gmin, vecmin(gb21))
let gmax = max(vecmax(g12), vecmax(g21))
let gmax = max(gmax, vecmax(gb12))
let gmax = max(gmax, vecmax(gb21))
let e1 = t1f - t1ef
let e2 = t2f - t2ef
let emin = min(vecmin(e1), vecmin(e2))
* 10-90 % edges
meas tran r1a when n1=0.1 rise=1 from=150n
meas tran r1b when n1=0.9 rise=1 from=150n
meas tran f1a when n1=0.9 fall=1 from=175n
meas tran f1b when n1=0.1 fall=1 from=175n
meas tran r2a when n2=0.1 rise=1 from=175n
meas tran r2b when n2=0.9 rise=1 from=175n
meas tran f2a when n2=0.9 fall=1 from=150n
meas tran f2b when n2=0.1 fall=1 from=150n
meas tran rba when n1b=0.1 rise=1 from=175n
meas tran rbb when n1b=0.9 rise=1 from=175n
meas tran fba when n1b=0.9 fall=1 from=150n
meas tran fbb when n1b=0.1 fall=1 from=150n
meas tran rca when n2b=0.1 rise=1 from=150n
meas tran rcb when n2b=0.9 rise=1 from=150n
meas tran fca when n2b=0.9 fall=1 from=175n
meas tran fcb when n2b=0.1 fall=1 from=175n
meas tran rea when n1e=0.1 rise=1 from=150n
meas tran reb when n1e=0.9 rise=1 from=150n
meas tran fea when n1e=0.9 fall=1 from=175n
meas tran feb when n1e=0.1 fall=1 from=175n
meas tran rfa when n2e=0.1 rise=1 from=175n
meas tran rfb when n2e=0.9 rise=1 from=175n
meas tran ffa when n2e=0.9 fall=1 from=150n
meas tran ffb when n2e=0.1 fall=1 from=150n
let edg = max(r1b-r1a, f1b-f1a)
let edg = max(edg, r2b-r2a)
let edg = max(edg, f2b-f2a)
let edg = max(edg, rbb-rba)
let edg = max(edg, fbb-fba)
let edg = max(edg, rcb-rca)
let edg = max(edg, fcb-fca)
let edg = max(edg, reb-rea)
let edg = max(edg, feb-fea)
let edg = max(edg, rfb-rfa)
let edg = max(edg, ffb-ffa)
meas tran iavg avg i(vdd) from=105n to=205n
meas tran ipd avg i(vdd) from=637n to=837n
* restart: first P1 pulse after the release at 837 ns
meas tran ts1 when n1=0.5 rise=1 from=837n
meas tran ts2 when n1=0.5 fall=1 from=837n
let nonoverlap_ns = gmin*1e9
let nonoverlap_max_ns = gmax*1e9
let early_ns = emin*1e9
let edge_ns = edg*1e9
let lclk_ns = (tlcr - tckr)*1e9
let l1_ns = (tl1r - t1ef)*1e9
let power_mw = -iavg*vddv*1e3
let pd_ua = -ipd*1e6
let restart_p1_ns = (ts2 - ts1)*1e9
print nonoverlap_ns nonoverlap_max_ns early_ns edge_ns lclk_ns l1_ns power_mw pd_ua restart_p1_ns
.endc
.end
