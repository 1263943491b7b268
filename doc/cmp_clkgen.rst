Comparators and clock generator
===============================

Cells: ``weipa_cmp_q`` and ``weipa_cmp_h`` (StrongARM comparators) and ``weipa_clkgen`` (two-phase
clock generator), each an xschem sheet in ``xschem/`` with the reason for each size beside the device.
Benches: ``benches/cmp_trip.sp`` and ``benches/clkgen.sp``. Every figure below is from the schematic
(transistors, no extraction). Each corner was run as a scratch copy of the committed deck with the
kit's ``.lib`` corner, ``.temp`` and ``.param vdd`` added; nothing else was changed.

weipa_cmp_q / weipa_cmp_h
-------------------------

StrongARM latch: clocked NMOS tail (10/0.15 um), signal pair of 4 units a side and a reference pair
of 1 unit (cmp_q) or 2 units (cmp_h) a side, all the same 1.0/0.5 um NMOS unit drawn as separate
instances, so the 1:4 and 2:4 weights are ratios of identical devices. Cross-coupled latch 2/0.3 um,
four precharge PMOS on CLK. Two identical NOR2 gates (with PD) buffer the latch outputs into a static
NOR SR latch; PD=1 forces Q=0, QB=VDD whatever CLK does. Trip point: INP-INN = -(RP-RN)/4 (cmp_q) or
-(RP-RN)/2 (cmp_h), per WEIPA architecture, Blocks, and WEIPA design review, R4.

Trip points, ``benches/cmp_trip.sp`` (ramp 1.2 mV a clock through 200 ohm, latch clock 20 MHz, 1 ns
edges, outputs loaded with 15 fF). Nominal thresholds +125, -125, +250, 0, -250 mV. The table below is
of the first deck, with the inputs at a common mode of 0.9 V. The bench now runs as a command
(``benches/cmp_trip.py``): a switched transient of opamp 1 and of opamp 3 in their stages
(``benches/cmp_trip_cm.sp``) gives each comparator pair the common mode its opamp really puts out, and
the ramps run there (WEIPA design review, S1); its figures at every corner are in the README's results.

==================  ======  =======  ======  =======  =======  =========
corner              hi_mv   lo_mv    fhi_mv  fmid_mv  flo_mv   static_ua
==================  ======  =======  ======  =======  =======  =========
tt, 1.80 V, 27 C    123.3   -124.3   257.9   -0.4     -258.7   0.31
ss, 1.62 V, -20 C   129.9   -128.6   272.9    0.1     -271.5   0.29
ff, 1.98 V, 85 C    117.9   -119.6   244.1   -1.0     -246.0   1.14
==================  ======  =======  ======  =======  =======  =========

The stage thresholds stay within 125 +/- 7.1 mV at the three corners (budget +/- 20 mV). The flash
ones move by up to 23 mV at ss (9 %); referred to the converter input that is 23 mV / 2^6 = 0.4 mV.
``static_ua`` is the VDD current of all five comparators over the last 15 ns of a precharge half: it
is leakage plus the slow charging of the tail node through the input pair, not a bias current.
In power-down (PD high, CLK low for 2 us) a comparator draws 4.4 nA at ff, 1.98 V, 85 C, weipa_cmp_q
and weipa_cmp_h alike and with the inputs at 0 or 0.3 V apart, so the fifteen take 66 nA. That is from a
scratch deck of one of each under the ff header that ``signoff sim signoff/weipa.toml`` writes, on the
schematics of commit 1fbee42, averaged over the last 200 ns.

Mismatch: ``tt_mm``, 1.8 V, 27 C, seeds 1, 2 and 3 (``setseed`` in scratch copies), 5 comparators
each: 15 threshold shifts from nominal, rms 7.4 mV, largest 15.6 mV (budget: sigma <= 10 mV). With 3
seeds this sigma is itself uncertain by about +/- 20 %. Mismatch was not run at ss or ff.

Decision time (CLK 50 % to Q crossing 0.8 V) on the clock where the ramp crosses the threshold, so
with at most 1.2 mV of overdrive: 0.8-1.0 ns at tt, 1.7-2.4 ns at ss/1.62 V/-20 C, 0.6 ns at ff.
The ss figure is above the ~1.5 ns guide only for inputs within about a mV of the threshold, where
the 125 mV redundancy covers a late or wrong digit.

Not measured: kick-back into the 200 ohm source (budget 10 mV), the input capacitance (estimated
~12 fF per input from 2 um2 of gate: above the ~10 fF guide, the price of the offset sigma).

weipa_clkgen
------------

CLK enters only gates whose other input is held by PD or by the run latch: x = NOR(CLK, PD) arms a
latch on a CLK-low half seen with PD=0, and the first CLK rise after that sets run (r1). So PD's
release never starts a phase in the middle of a half period, and in PD no gate output moves while CLK
toggles (the CLK device sits at the rail side of each stack; a DC check with PD=1 and CLK at 0 and at
VDD shows every gate output at a rail and unchanged). Phase requests g1 = NAND(r1, CLK) and
g2 = NOR(CLK, !r1) drive two NOR3 gates that also wait for the other phase's loaded outputs (P low
and PB high): this sets the non-overlap at the 1.5 pF loads, not inside. P1E/P2E follow a1/a2 in two
stages; P1/P2 (3 stages) and P1B/P2B (2 stages) come from NOR(a, a delayed by two long-L inverters),
so they fall later. L1 = NOR(P1E, !run), buffered by 5/2 and 16/6 um inverters, so it rises only
after P1E has fallen, and L2 likewise; LCLK = CLK AND run. In the converter L1 drives nine comparators
(stages 1, 3 and 5 and the flash) and L2 six (stages 2, 4 and 6). Taken from a1 through 5/2 um drivers, L1 rose 0.40 ns after
P1E at ff, 1.98 V, -20 C in the converter, 0.05 ns before P1 fell (note "Stage 1's comparator trip points in
the converter").
Driver-chain PMOS are pfet_01v8_hvt (leakage in PD, below).

``benches/clkgen.sp`` with the estimated loads (1.5 pF on P1, P2, P1B, P2B; 0.4 pF on P1E, P2E;
0.15 pF on L1, L2; 20 fF on LCLK), run by ``signoff sim signoff/weipa.toml clkgen --corner tt,ss,ff`` on the
design of commit 67d51ee:

==================  =============  =================  ========  =======  ========  =======  =====
corner              nonoverlap_ns  nonoverlap_max_ns  early_ns  edge_ns  power_mw  pd_ua    l1_ns
==================  =============  =================  ========  =======  ========  =======  =====
tt, 1.80 V, 27 C    0.84           0.86               0.77      0.33     0.56      0.008    0.28
ss, 1.62 V, -20 C   1.19           1.27               1.17      0.48     0.45      0.002    0.42
ff, 1.98 V, 85 C    0.69           0.71               0.57      0.29     0.69      0.63     0.21
==================  =============  =================  ========  =======  ========  =======  =====

Non-overlap (smallest and largest of the four gaps P1->P2, P2->P1, P1B->P2B, P2B->P1B) holds 0.5-1.5 ns.
LCLK rises 0.18-0.38 ns after the CLK pin; L1 rises 0.21-0.42 ns after P1E falls (l1_ns) and 0.36-0.75 ns
before P1 falls. The crossed corners (note "Crossed corners") include ss at 85 C and ff at -20 C. After the
release of PD the first P1 pulse is a full phase (restart_p1_ns 25.22, 25.38 and 25.28 ns at tt, ss and ff).

Power is over the 0.4 mW budget (WEIPA architecture, Budgets): the estimated loads alone take
7.12 pF x (1.8 V)^2 x 20 MHz = 0.46 mW at tt, so the budget cannot be met with these loads; the
drivers add 0.09 mW.

Design failures met
-------------------

- Trip bench read -61 mA of supply current and wrong trip times: ``option interp`` garbled the
  averaged and found values. Fix: removed; measures work on the simulator's own time points.
- A comparator resolved the wrong way at -33 mV input with a 0.5 ns maximum step (the latch was
  kicked numerically during the clock edge). Fix: maximum step 50 ps; 20 ps gives the same result.
- +9 mV systematic offset and hysteresis: the first SR latch (NAND2 on one side, AOI21 on the other)
  loaded the two latch outputs differently and with the held state. Fix: identical NOR2 buffers
  between the StrongARM outputs and the latch; the symmetric comparator now trips at -0.4 mV.
- Threshold +8 % (cmp_q) and +18 % (flash) at tt with L=0.3 units and a 3 um tail (+30 % with
  L=0.15): the reference gate at 0.65 V sits near threshold, and the pull grows faster than linear
  with gate voltage. Fix: L=0.5 units (closer to square law, whose pull difference is linear) and a
  wider tail that pulls the common source to ground at once.
- Offset sigma 13.9 mV (25 shifts, 5 seeds) with 0.5/0.5 um units and a 1/0.15 um latch. Fix: 1.0/0.5
  um units and a 2/0.3 um latch: 7.4 mV (15 shifts).
- Clock generator PD current 9.4 uA at ff/1.98 V/85 C, nearly all from the standard-Vt PMOS of the
  large drivers. Fix: pfet_01v8_hvt in the driver chains (0.61 uA there), PMOS widened 20 % to keep the
  edges.
- In PD, the stack node of NOR(PD, CLK) moved with CLK (PMOS on CLK next to the output). Fix: the
  CLK device at the rail side of every stack.
- Early edge 0.46-0.48 ns at ff with 0.35 um delay inverters. Fix: L=0.5 um: 0.51-0.57 ns.
- Edges 0.51 ns at tt with 16/40 um final drivers. Fix: 24/80 um: 0.48 ns at ss/-20 C.

Open
----

- Mismatch only at tt/1.8 V/27 C with 3 seeds; kick-back and input capacitance not simulated.
- Clock-generator power 0.55 mW at tt against a 0.4 mW budget that its load estimates exceed.
