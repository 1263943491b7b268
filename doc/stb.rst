Stability bench: the six switching opamps in their amplification phase
=======================================================================

Bench: ``benches/stb.sp`` (a plain deck; the sign-off tool supplies models, temperature and ``{vdd}``).
Row: ``phase_margin`` (``stb.pm_deg`` >= 50 deg at every corner, -20 C and 85 C; WEIPA specification,
"Limits"). Method: WEIPA architecture, "Benches"; WEIPA design review, R6. All figures are schematic
simulations (ngspice, SKY130 models, leaf cells netlisted from their xschem sheets).

The tables below were measured on the opamps' first cut. Since then the branch switches were redrawn as
identical units with the PMOS wells on their sources (doc/attempts_branches.rst); the margins of that
design are those of the CI run in the README (lowest 56.9 deg, opamp 6 at ff/1.98 V/85 C), and
doc/attempts_branches.rst lists them per opamp at ff and ss.

What the deck holds
-------------------
One block per opamp j = 1..6 (weipa_ota_a for 1-2, weipa_ota_b for 3-6), each built from the project's
cells and held in its amplification phase:

* opamp j ON; stage j's own weipa_mdac_a/b (summing-node reset open, AMP on, digit 0 from static
  levels: P side Cs_a to VREFP and Cs_b to VREFN, mirrored on N);
* the next stage sampling: its weipa_mdac (reset on, so its summing nodes sit at VCMI through its own
  reset switches) and its two weipa_cmp_q on the Cf branch (CLK = 0, PD = VDD); for opamp 6 the flash
  (weipa_flash: three weipa_cmp_h and its dummy MIMs);
* the estimated wire loads of weipa_stage_a/b (2 fF per summing node, 6 fF per branch route);
* bias lines from weipa_bias (PD = 0, 20 uA from a bench pfet mirror), opamp j on VBPj;
* references through 50 ohm with the core's 10 pF MIM decoupling, one set per block;
* stage j's plates sampled by two weipa_sampler (inputs at VCM through 200 ohm): stage 1's own
  samplers, and for stages 2-6 a stand-in for opamp j-1's branches (same job: put a level near VCM
  on the plates while opamp j is off). They make a switched transient of every block possible.

Left out, for run time: the next opamp (off), the previous opamp's branch switches (stages 2-6) and
stage j's own comparators on its Cf plates. Added back to opamp 3 in a scratch run (tt, 1.8 V, 27 C)
they lower pm_dm_deg by 1.0 deg (61.4 to 60.4) and the crossover by 0.7 %; the CMFB margin moves by
0.2 deg. Netlist expansion in ngspice grows with the square of the device count with the kit's
models (1000 transistors 20 s, 2000 transistors 91 s, measured): the deck has about 1470.

Operating point (review R6)
---------------------------
Across Cf and each Cs half: a bench-only resistor R = 1e-4 s / C (proportional to 1/C, so the
feedback divider is the same at all frequencies and the loop gain at 1 kHz is not changed by it) in
series with the capacitor's charge state: a VCVS giving the sampled VCM - VCMI, plus a correction
source. Across the opamp's CMFB capacitors: R = 1e-4 s / C with VBP - VREFP / VBP - VREFN plus a
correction. The review's R*C (pole below 1 Hz, 1e11-1e12 ohm) does not survive junction leakage on
the summing nodes: see failure 1 below.

The deck first runs a transient: from the held state every block is switched through two conversions
(sample with the summing nodes reset, amplify), and the end of the second amplification (0.5 ns
before the phase falls) is taken as the switched operating point. A third and fourth conversion move
the output CM by less than 1 mV (tt, scratch run). The correction sources are then set to each
capacitor's voltage at that instant minus its nominal charge state, the operating point is solved, and
the ac runs use it. Printed per opamp:

* ``tran_cm_v_j``: output CM at the end of the switched amplification;
* ``op_err_mv_j``: operating-point output CM minus that (the R6 check, 10 mV);
* ``op0_err_mv_j``: the same for the nominal charge state (VCM - VCMI on every Cf/Cs, VBP - VREF on
  the CMFB capacitors: the review's network as written);
* ``x_err_mv_j``: summing-node CM against the transient's.

Loop measurement
----------------
Differential loop: probe at the feedback branch (opamp pin to Cf plates), series source then shunt
current, opposite phase on the two sides, T = 1/(i1*v2/i2 + i2) - 1 (two-injection method). CMFB loop
(it closes inside the cell): Blackman's relation at the output, a common-mode current into both
feedback branches with the loop live and with VC held by a bench 1 F capacitor, T = Z_held/Z_live - 1.
ac from 1 kHz to 3 GHz, 30 points a decade; all six opamps are measured in the same four ac runs.
Against opamp 3 alone (scratch run, tt, 27 C): pm_dm_deg within 0.05 deg, pm_cm_deg within 1.1 deg,
tran_cm_v within 4 mV (six blocks reset VCMI at once; the core resets three stages a phase).
pm_deg is the smaller of the two margins, printed once per opamp; a loop with no unity crossing prints
0 for crossover and margin.

Results
-------
``signoff sim signoff/weipa.toml stb --corner tt|ss|ff`` (each corner at -20 C and 85 C). Run time
65-110 s per corner, the two temperatures in parallel, one thread each.

=================  ==  =====  =====  =====  =====  =====  =====  =====  ======  =======  ======
corner             j   A0*b   UGF    PM     UGF    PM     pm     CM     op_err  op0_err  x_err
                       dB     dm     dm     cm     cm     deg    tran   mV      mV       mV
                              MHz    deg    MHz    deg           V
=================  ==  =====  =====  =====  =====  =====  =====  =====  ======  =======  ======
tt, 1.8 V, -20 C   1   68.6   105.9  67.2   29.3   84.4   67.2   0.962  +22.4   -65.1    -9.2  
tt, 1.8 V, -20 C   2   68.7   118.6  70.5   32.1   84.6   70.5   0.966  +20.5   -69.2    -10.1 
tt, 1.8 V, -20 C   3   67.5   87.7   64.4   22.7   80.6   64.4   0.973  +23.4   -69.7    -8.7  
tt, 1.8 V, -20 C   4   67.5   87.7   64.4   22.7   80.6   64.4   0.973  +23.4   -69.7    -8.7  
tt, 1.8 V, -20 C   5   67.5   87.7   64.4   22.7   80.6   64.4   0.973  +23.4   -69.7    -8.7  
tt, 1.8 V, -20 C   6   67.4   89.9   61.4   21.8   78.5   61.4   0.971  +24.6   -67.3    -8.1  
tt, 1.8 V, 85 C    1   62.4   81.8   64.3   26.6   86.2   64.3   0.954  +30.0   -56.3    -0.2  
tt, 1.8 V, 85 C    2   62.5   91.0   67.6   29.2   86.6   67.6   0.959  +27.7   -61.1    -1.3  
tt, 1.8 V, 85 C    3   61.4   68.3   61.4   21.0   82.8   61.4   0.978  +25.9   -71.9    -2.3  
tt, 1.8 V, 85 C    4   61.4   68.3   61.4   21.0   82.8   61.4   0.978  +25.9   -71.9    -2.3  
tt, 1.8 V, 85 C    5   61.4   68.3   61.4   21.0   82.8   61.4   0.978  +25.9   -71.9    -2.3  
tt, 1.8 V, 85 C    6   61.4   70.2   58.3   20.1   80.6   58.3   0.975  +27.5   -68.9    -1.5  
ss, 1.62 V, -20 C  1   72.6   95.8   76.0   18.7   81.0   76.0   0.890  +43.4   -25.9    +8.6  
ss, 1.62 V, -20 C  2   72.6   106.9  77.1   20.7   80.4   77.1   0.894  +41.4   -30.0    +7.6  
ss, 1.62 V, -20 C  3   70.9   80.3   72.3   15.3   77.2   72.3   0.901  +42.0   -36.7    +7.9  
ss, 1.62 V, -20 C  4   70.9   80.3   72.3   15.3   77.2   72.3   0.901  +42.0   -36.7    +7.9  
ss, 1.62 V, -20 C  5   70.9   80.3   72.3   15.3   77.2   72.3   0.901  +42.0   -36.7    +7.9  
ss, 1.62 V, -20 C  6   70.9   81.4   67.4   14.6   74.8   67.4   0.898  +43.5   -34.0    +8.7  
ss, 1.62 V, 85 C   1   65.8   73.9   70.7   19.6   83.5   70.7   0.896  +40.3   -18.2    +11.4 
ss, 1.62 V, 85 C   2   65.8   82.4   72.3   21.6   83.4   72.3   0.899  +38.5   -21.9    +10.5 
ss, 1.62 V, 85 C   3   64.5   61.1   68.1   15.2   79.8   68.1   0.921  +33.6   -42.1    +8.0  
ss, 1.62 V, 85 C   4   64.5   61.1   68.1   15.2   79.8   68.1   0.921  +33.6   -42.1    +8.0  
ss, 1.62 V, 85 C   5   64.5   61.1   68.1   15.2   79.8   68.1   0.921  +33.6   -42.1    +8.0  
ss, 1.62 V, 85 C   6   64.5   62.6   62.9   14.5   77.3   62.9   0.918  +35.2   -39.0    +8.9  
ff, 1.98 V, -20 C  1   65.7   118.3  62.4   36.3   87.6   62.4   1.015  +10.4   -114.9   -23.9 
ff, 1.98 V, -20 C  2   65.7   131.0  66.8   39.6   88.0   66.8   1.019  +8.5    -119.1   -24.8 
ff, 1.98 V, -20 C  3   64.5   99.5   59.1   29.4   84.6   59.1   1.028  +11.0   -120.0   -23.6 
ff, 1.98 V, -20 C  4   64.5   99.5   59.1   29.4   84.6   59.1   1.028  +11.0   -120.0   -23.6 
ff, 1.98 V, -20 C  5   64.5   99.5   59.1   29.4   84.6   59.1   1.028  +11.0   -120.0   -23.6 
ff, 1.98 V, -20 C  6   64.5   101.7  57.1   28.2   82.7   57.1   1.025  +12.0   -117.6   -23.0 
ff, 1.98 V, 85 C   1   59.1   85.4   61.7   31.7   87.6   61.7   1.015  +13.6   -113.3   -3.5  
ff, 1.98 V, 85 C   2   59.2   93.8   65.8   34.5   87.9   65.8   1.020  +11.5   -118.1   -4.6  
ff, 1.98 V, 85 C   3   58.9   74.1   58.6   25.9   84.6   58.6   1.045  +6.7    -134.4   -7.0  
ff, 1.98 V, 85 C   4   58.9   74.1   58.6   25.9   84.6   58.6   1.045  +6.7    -134.4   -7.0  
ff, 1.98 V, 85 C   5   58.9   74.1   58.6   25.9   84.6   58.6   1.045  +6.7    -134.4   -7.0  
ff, 1.98 V, 85 C   6   58.8   75.6   56.8   24.9   82.8   56.8   1.043  +8.0    -131.7   -6.3  
=================  ==  =====  =====  =====  =====  =====  =====  =====  ======  =======  ======

The phase_margin row is met at every corner: lowest 56.8 deg (opamp 6, ff, 1.98 V, 85 C); lowest
ota_a margin 61.7 deg (opamp 1, ff, 85 C). With the loads left out, about 1 deg less (see above).
Opamps 3, 4 and 5 have the same circuit and load and give the same figures; opamp 6 drives the flash
and has 2-3 deg less than them.

Not met or open
---------------
* **R6 operating-point check (10 mV) is not met.** With the capacitors' charge taken from the
  transient, the operating point's output CM is 7-44 mV above the switched end of amplification (ff
  7-14 mV, tt 20-30 mV, ss 34-44 mV). The remaining error is the opamp's first-stage common mode: in
  the switched run G1 ends 17 mV above its DC value (ota_a, tt, 27 C, scratch run: 0.872 V against
  0.855 V; the CM sense of 400-800 kohm with 10-20 fF has not settled in the 23 ns phase), so the
  output stage carries more current and VC sits lower than any DC point gives. That state cannot be
  carried into a DC point from outside the cell (the sense resistor shorts it at DC). With the
  review's nominal charge state the operating point is 18-134 mV below the switched one
  (op0_err_mv_j): the capacitors hold another charge after switching than the nominal one (not
  broken down per capacitor here; the output CM includes the CMFB capacitors' charge sharing with
  the VC node: "Switching opamps" record, Topology, CMFB). The margins above are taken at the corrected
  point.
* **Switched output CM is high.** The output CM at the end of amplification (digit 0, VCM in) is
  0.89-0.92 V at ss, 0.95-0.98 V at tt and 1.02-1.05 V at ff, against VCM = 0.90 V; ota_b is
  10-30 mV above ota_a. This belongs to the opamp's CMFB design (WEIPA architecture, "Switching
  opamp"); the +/-0.25 V swing a side then reaches 1.30 V at ff.
* x_err_mv_j reaches -24 mV at ff, -20 C: the summing nodes follow VCMI, which the six blocks'
  simultaneous resets move in the transient.
* Not run: mismatch, supply values other than each corner's own, output levels other than VCM (review
  R7 asks 0.65, 0.9 and 1.15 V per side), the extracted first stage (no layout yet), opamps with the
  loads left out above, a transient that carries the real previous opamp for stages 2-6.

Failures met while building the bench
-------------------------------------
1. *Summing nodes pulled by leakage at 85 C.* With R*C = 0.2 s (1e11-1e12 ohm) the summing nodes of
   opamp 1 sat at 0.15 V instead of 0.43 V at tt, 85 C (about 0.7 pA of junction leakage from the
   reset switch drains); the input pair's drains were then at 0.04 V from its source, in triode, and
   the bench read 44 dB and 27 MHz. Fix: R*C = 1e-4 s (2e8 ohm on an ota_a summing node: 0.2 mV a
   pA); R stays proportional to 1/C so the divider is unchanged.
2. *Run time.* The first deck (whole previous and next stages around every opamp, about 2300
   transistors, 24 ac runs) took 6 min a run, 95 s of it netlist expansion. Fix: the loads behind open
   switches left out (cost measured above), all six opamps in four shared ac runs, and each block on
   its own references so they do not couple.
3. *One switched conversion is not a steady state.* After one conversion from the held state the
   output CM was 8 mV from its value after two or four. Fix: two conversions before the sampled
   instant.
