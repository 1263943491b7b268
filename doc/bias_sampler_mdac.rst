Bias tree, input sampler and stage capacitor arrays
===================================================

Cells: ``weipa_bias``, ``weipa_sampler``, ``weipa_mdac_a`` (stages 1-2), ``weipa_mdac_b`` (stages 3-6).
Sources are the xschem sheets in ``xschem/``; each device's size has its reason beside it.
All figures below are from schematic simulations in ngspice (junction areas from the kit's symbols, no
extraction). The corners are named as in the WEIPA limits: tt = tt/1.8 V/27 C; ss = ss, res and cap high,
1.62 V; ff = ff, res and cap low, 1.98 V; with the temperature given.

weipa_bias
----------
IBIAS (20 uA from the bench mirror) flows through R1 (15 kohm, res_high_po_0p35) into a wide-swing
cascoded NMOS diode of two W=1 L=0.5 units. The pin node is the cascode gate line, the node below R1 the
mirror gate line ``ng``; R1 sets the units' Vds to about 0.25 V (Vdsat ~0.12 V). Every branch is one
cascoded 10 uA unit with a source switch in series. The same switch (W=2 L=0.15, ~3 mV at 10 uA) sits
under every unit, the input ones included, so the drops cancel in the mirror.

* VBP1..VBP6: each branch's unit sinks 10 uA from a diode-connected pfet_01v8 W=2 L=0.5 with its source
  at VDD. That is the reference device of the line, by definition. Each line has 0.6 pF of MIM to VDD.
* VBN: an nfet_01v8 W=1 L=0.5 diode fed 10 uA from the internal PMOS line ``pg`` (W=8 L=1 devices).
* VCMI: a replica follower. 10 uA from ``pg`` through a replica NMOS into R3 (40 kohm) gives V(nr) ~0.4 V.
  Two follower units at the same current density and Vsb repeat it at VCMI (1/gm ~2.5 kohm). VCMI has
  7 pF of MIM to VSS.
* PD = 1: every source switch opens. The pin then takes no current and there is no static path. VBP1..6 and
  ``pg`` are pulled to VDD; VBN, VCMI and the follower gate are pulled to 0. While PD is high the mirror
  gate lines float up with the pin. This is harmless, because the source switches are open.

Bench ``benches/bias.sp``: the bench mirror is fed 20 uA, PD is released at 2 us, and every line is
loaded (a pfet W=10 L=0.5 gate plus 0.25 pF per VBPj). It prints the last line's entry into the 1 % band.
Runs (the bench wrapped with the corner's models):

=====================  ===========  =========  ===========  ========
corner                 settle_ns    vcmi (V)   static_ua    pd_ua
=====================  ===========  =========  ===========  ========
tt 27 C                141          0.418      127          0.0004
tt 1.62 V 85 C         142          0.417      124          0.005
ss -20 C               168          0.424      122          0.0001
ss 85 C                161          0.449      122          0.001
ff -20 C               124          0.370      129          0.0004
ff 85 C                117          0.393      129          0.058
=====================  ===========  =========  ===========  ========

The VBP lines settle last: after the PD pull-up they slew down on the 10 uA branch current and then
settle with tau = C/gm. At ss/1.62 V/-20 C VBP is 0.335 V (Vsg 1.29 V). There the VBP branch cascodes sit
near triode, but the branch units still carry 10 uA (Vds 0.24 V against 0.30 V in the input units).

Kick on a VBP line: scratch deck, tt, not committed. The proxy was a W=10 L=0.5 tail with a series
switch, plus a 0.25 pF CMFB node refreshed to VBP while off and held 40 mV off it while on, at 20 MHz.
Result: kicks of -5 mV and +3 mV, recovering with tau ~14 ns, and a mean shift of -2.3 mV. This is slower
than the ~5 ns aim. The recovery time constant is C/gm of the 10 uA diode, and the charge error integral
(Q/gm) does not depend on the decoupling. A 5 ns recovery needs about three times the diode current per
line, and the 150 uA budget does not have it.

weipa_sampler
-------------
A bootstrapped NMOS switch with one boost capacitor CB (24 x 24 um MIM, ~1.2 pF) driving the gates of three
switches: Cf W=20, Cs_a and Cs_b W=10 each, all L=0.15. The widths are in proportion to the plates, so Ron*C
is equal for all three. Off (CK=0): G is pulled to 0 through the cascode M3C/M3 and CB is charged to VDD
(M1, M2). On: M6 starts the boost by pulling NX to BOT. M5 puts TOP on G and M4 puts VIN on BOT. M6G then
holds NX at BOT = VIN, so every Vgs stays at VDD. The PMOS wells ride on TOP. M8 holds NX at VDD while off.
M9 holds the cascode source at VDD while on.

The switch breaks before it makes. M4 reaches VIN through a transmission gate (MTN, lvt W=16, on CK and MTP
W=16 on CKB), and M1 takes its gate from OFF = NOR(CK, not CKB), which rises only once CK has fallen and
falls as soon as CKB falls. At the off edge the gate has opened before M1 grounds BOT, so BOT and G fall
without drawing charge from VIN while M4 is still on. M1 grounded BOT through M4 from VIN when it shared CKB
with M3, and each pin gave about 0.4 pC to that path as the samplers opened (note "Stage 1's comparator trip
points in the converter"). The gate's series resistance slows the boost. At ss, 1.62 V, -20 C and VIN = 1.15
V, G reaches 90 % of its boosted level 1.4 ns after CK rises (0.8 ns without the gate) and BOT settles to
VIN within 10 mV in 1.9 ns, inside the 25 ns sampling phase.

Scratch transient: 20 MHz, a 1.3 MHz sine of 0.6-1.2 V through 200 ohm, and MIM loads of 250/125/125 fF.
The boosted Vgs is 1.53 V at ss/1.62 V/-20 C and 1.83 V at ff/1.98 V/85 C. NMOS gate-to-substrate and
drain-to-substrate voltages exceed VDD while boosted. This holds for any bootstrapped switch on a common
substrate, and the oxide then sees only Vgs.

The largest difference between gate, drain and source of one device, read from a scratch transient of both
samplers driven by the clock generator (schematic, P1 and P1B loaded with 1.2 pF, the pins at 1.15 and
0.65 V through 200 ohm, plates 250/125/125 fF to an ideal bottom-plate switch), lasts about 0.2 ns at a
clock edge:

=================  ===============  ======================================
corner             largest          device
=================  ===============  ======================================
ss, 1.62 V, -20 C  2.10 V           M3C drain-source (off edge)
tt, 1.8 V, 27 C    2.06 V           M3C drain-source
ff, 1.98 V, -20 C  2.18 V           M8 drain-source
ff, 1.98 V, 85 C   2.10 V           MOP2 drain-source (the NOR's inner node)
=================  ===============  ======================================

Before the transmission gate the same transient read 1.97 V at ss (M3C) and 2.19 V at ff, -20 C (M8). M3
now pulls the cascode source down while BOT, and with it G, is still high, because M1 waits for CK to fall,
so M3C takes 0.13 V more at ss. Driving M3 from OFF as well removed that, but left G 0.4 V above BOT for a
moment at ff (M4's gate-source 2.23 V) and quadrupled the differential kick on the pins, so M3 stays on CKB.

weipa_mdac_a / weipa_mdac_b
---------------------------
There are 62.5 fF units (cap_mim_m3_1, 5.6 x 5.6 um), one instance each: per side, a: Cf 4, Cs_a 2, Cs_b 2;
b: Cf 2, Cs_a 1, Cs_b 1. The top plates are on XP/XN. Dummies with both plates at VSS ring the array: 20 in
a (a 6 x 6 grid around the 4 x 4 core) and 16 in b (a 6 x 4 grid). Reset: standard-Vt NMOS, XP/XN to VCMI
on RST (a W=1.5, b W=1).

Reference switches per Cs half: a pfet_01v8_lvt to VREFP (a W=16, b W=8, L=0.35) and an nfet_01v8_lvt to
VREFN (a W=8, b W=4, L=0.15). Gates: NAND2(AMP, digit) drives each PMOS gate; NOR2(AMPB, digit) drives each
NMOS gate. With CAP/CBP on DLO/DHI and CAN/CBN on DLOB/DHIB, d = +1 puts both P halves at VREFP and both N
halves at VREFN. Strong NAND pull-ups and NOR pull-downs against weak series devices make a digit change
break before it makes.

Scratch decoder transient: AMP rises, and new digits arrive 1.5 ns later (old ones 0). 20 ns later all four
plates are at their references within 0.2 mV, at tt, ss/-20 C and ff/85 C. Break before make, with the
switch threshold taken as 0.45 V from its rail: a rising digit leaves a gap of 65/130/37 ps (tt/ss/ff) and
a falling digit 58/176/10 ps. The wrong reference stays on until the decision arrives (<= 1.5 ns), as the
timing plan allows.

Ron (review R1)
---------------
``benches/ron.sp``: each switch is closed as in operation, with 10 mV across it. The bench prints the worst
Ron over each switch's terminal range. The sampler is measured through its own boost circuit (VIN ramped
0.6-1.2 V with CK held high).

=====================  =================  ================  ===============
switch                 range              ss/1.62 V/-20 C   tt/1.8 V/27 C
=====================  =================  ================  ===============
reset, mdac_a          0.30-0.50 V        1732 ohm          1035 ohm
reset, mdac_b          0.30-0.50 V        2870 ohm          1633 ohm
VREFP, mdac_a          1.00-1.25 V        894 ohm           708 ohm
VREFP, mdac_b          1.00-1.25 V        1802 ohm          1419 ohm
VREFN, mdac_a          0.55-0.80 V        1309 ohm          270 ohm
VREFN, mdac_b          0.55-0.80 V        3202 ohm          556 ohm
sampler, Cf            0.6-1.2 V          58 ohm            52 ohm
sampler, Cs_a/Cs_b     0.6-1.2 V          117 ohm           105 ohm
=====================  =================  ================  ===============

The worst NMOS reference Ron is at the top of its range (0.8 V). At 0.65 V it is 0.4 kohm (a) and
0.8 kohm (b) at ss/-20 C. Worst Ron*Cs is 0.16 ns (a) and 0.2 ns (b). No Ron plot is committed yet.

Not done
--------
* No Monte Carlo of the unit caps. The gain-mismatch budget (3 sigma <= 0.1 %) rests on the design
  review's estimate of ~0.03 % sigma.
* No common-centroid floor plan beyond the dummy count, and no layout.
* The mdac_b decoder was not run separately: it has the same gates and lighter switch loads.
* The sampler's charge injection and its tracking linearity at the 200 ohm source were not measured.

Design failures met
-------------------
1. Bias wake-up too slow: settle_ns 290 at ss/85 C with 1.3 pF on each VBP line. Cause: after PD each
   line slews down on only the 10 uA branch current. Fix: 0.6 pF per line, giving 161 ns.
2. Internal PMOS line too low at ss: ``pg`` was 0.22 V at ss/1.62 V/-20 C with W=2 L=1, which put its
   NMOS cascode in triode. Fix: W=8 (Vsg ~1.1 V).
3. Sampler boost collapsed on alternate cycles. Cause: at the off edge the falling G coupled NX below 0
   V through M5, and M5 reopened against the G pull-down. TOP then recharged to ~1.0 V only, and the next
   boost was short. Fix: M8 (pfet, gate CK) holds NX at VDD in the off phase.
4. Sampler cascode over-stress: M3C's drain-source reached 2.03-2.10 V. Cause: its source floated near
   VDD-Vt while G was boosted, and M3 pulled it to 0 at the off edge before G fell. Fix: M9 holds that
   source at VDD while on, M3 is made half the width of M1 so BOT and G fall first, and M1 is widened.
   Result: 1.96 V at ss.
5. VREFN switch too resistive: 5.2 kohm at 0.8 V at ss/-20 C with W=3. Fix: W=8 (a) and W=4 (b), and
   PMOS W=16/8.
6. Decoder overlap: a falling digit turned the NMOS reference switch on ~90 ps before the PMOS one was
   off (a brief VREFP-VREFN path). Fix: strong NAND pull-ups (W=3), weak NOR series pull-ups (W=0.42)
   and strong NOR pull-downs.
7. Sampler turn-off pulled the pins. Cause: M1 grounded BOT on CKB, which rises before CK falls, while G
   and with it M4 were still high, so each pin was pulled towards ground through M4 and M1 (about 0.4 pC
   and a 0.2 V step on each pin) while stage 1's comparators were still deciding. Fix: the transmission
   gate in series with M4 and M1 on OFF (break before make, above). The note "Stage 1's comparator trip
   points in the converter" has the runs.
8. Stage 1's settled gain at 20 MS/s fell 0.07 % (settling error 0.138 % against 0.1 % at ss, 1.62 V,
   -20 C) with a standard-Vt NMOS (W=4) in the transmission gate. Cause: near mid-rail at ss and -20 C both
   of the gate's devices were barely on, so BOT was still 9 to 23 mV below VIN when P1E fell and the pins
   still fed it through 200 ohm, by an amount that depends on the input. Fix: MTN lvt and W=16, after which
   BOT reaches VIN within a microvolt at 0.65, 0.9 and 1.15 V.
