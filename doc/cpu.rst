CPU budget of the whole-converter benches (review R9)
=====================================================

The adc and wake benches simulate the whole converter: about 1,100 transistors and 200 MIM capacitors as
schematics, with the controller in d_cosim. A run holds about 1 GB and is bound by memory bandwidth, so its
CPU time a converter clock grows with the number of such runs beside it. ngspice runs one thread a run.
Both benches run at tt, ss and ff.

The decks use KLU (``.options klu``) and a 1 ns maximum step (``tran 1n stop 0 1n``). Without a maximum
step ngspice takes the print step as the limit, so a deck that prints at 0.1 ns gains nothing by
dropping it.

Clocks a corner
---------------

.. list-table::
   :header-rows: 1

   * - bench
     - before
     - now
   * - adc
     - 4 segments run at once, each 33 clocks: released after 2, the first step sampled in clock 12
       (VALID's first code), 16 steps, 5 more clocks to the last read; 132 clocks
     - 1 run of 75 clocks: released at 1 ns, the first step sampled in clock 6 (300 ns, past the bias's
       settling), 64 steps, 5 more clocks to the last read (until commit 825b60e: 2 segments side by side
       of 43 clocks, 86 clocks; see "The model's benches")
   * - wake
     - 2 runs side by side: 26 clocks (long power-down) and 50 clocks (short power-down); 76 clocks
     - 1 run of 67 clocks: 6 in the long power-down, 20 running, 21 in the short power-down, 20 running

The adc reads its codes before VALID rises: DOUT is registered from the release on, and only VALID waits
for the synchroniser and its count of 12. In runs A0 to A2 the code of a sample taken two clocks after
the release was already exact, so the 300 ns wait is set by the bias tree alone. The wake bench allows VALID
up to the wake_clocks limit of 16 clocks before each last read, 2 clocks more than it takes now.

Measured
--------

Every run below is on the schematic. To keep the netlists fixed while the opamps were being redesigned, runs
A1 to A5 and W0 to W2 used one copy of the leaf-cell netlist and SKY130 header that ``signoff sim
signoff/weipa.toml adc --corner tt`` wrote for run A0, with the pipeline SPICE of that time, and ran the
bench decks from benches/converter.py directly in ngspice under ``/usr/bin/time``. The ff runs used a header
written the same way for ff (ff models, low resistor and capacitor corners, 1.98 V, 85 C). The machine's
load average was 6 to 8 on its 8 cores in runs A0 to A5 and W0 to W2, from other benches of the project, so
no figure here is for a run alone.

.. list-table::
   :header-rows: 1

   * - run
     - what
     - solver, maximum step
     - clocks
     - CPU-s
     - CPU-s a clock
   * - A0
     - adc as it was (tt), segments 0 and 1 of 4, two at a time
     - default, 0.2 ns
     - 2 x 33
     - 1661
     - 25.2
   * - A1
     - adc segment 0 (tt), beside A2
     - default, 0.2 ns
     - 43
     - 1231
     - 28.6
   * - A2
     - adc segment 0 (tt), beside A1
     - KLU, 0.2 ns
     - 43
     - 785
     - 18.3
   * - A3
     - adc, both segments side by side (tt)
     - KLU, 1 ns
     - 2 x 43
     - 590 + 621
     - 14.1
   * - A4
     - adc segment 1 (ff), beside A5
     - KLU, 0.2 ns
     - 43
     - 760
     - 17.7
   * - A5
     - adc segment 1 (ff), beside A4
     - KLU, 1 ns
     - 43
     - 606
     - 14.1
   * - A6
     - adc through ``signoff sim`` (tt), later netlists, load 2 to 5
     - KLU, 1 ns
     - 2 x 43
     - 1383
     - 16.1
   * - W0
     - wake as it was (tt), its long and short runs side by side
     - default, 0.2 ns
     - 26 + 50
     - 665 + 967
     - 21.5
   * - W1
     - wake, one run (tt), beside W2
     - KLU, 0.2 ns
     - 67
     - 916
     - 13.7
   * - W2
     - wake, one run (tt), beside W1
     - KLU, 1 ns
     - 67
     - 639
     - 9.5
   * - W3
     - wake through ``signoff sim`` (tt), later netlists, load 0 to 3
     - KLU, 1 ns
     - 67
     - 717
     - 10.7

A0 to A3 read the same codes on steps 0 to 31, and A3 read every one of the 64 steps at its ideal code;
power_mw was 2.09110 mW in A1 and A2 and 2.09103 mW in A3. A4 and A5 read the same 32 codes (all ideal)
and 2.1743 and 2.1746 mW. W1 and W2 agree on valid_clocks (14 and 14), first_err_lsb (0 and 0) and
settled_code (204) with W0; their power-down currents differ by 3 to 4 nA (long 11.0 and 7.3 nA, short
111.7 and 108.2 nA), the charge of the clock edges integrated with longer steps, against a 10 uA limit.
Read over W0's window, W1's long power-down drew 64.9 nA as W0's did, and its short one 165.6 nA against
161.3 nA after W0's shorter run before it.

A6 and W3 ran the benches as CI does, on the leaf cells and pipeline SPICE of the working tree at their
time, with the redesigned opamps and the first stage as its own cell; those netlists cost 12 to 15 % more
a clock, and read about 6 codes low at tt in both benches, so their codes are not compared here.

The 0.2 ns limit costs most in power-down, where nothing but the clock pin moves: W1 took 263 time points
a clock there against 69 in W2, and 495 against 334 a clock while converting. A clock in power-down
thus costs about a fifth of a converting clock with the 1 ns limit.

At tt a corner of the two benches now takes 1211 CPU-s (A3) and 639 CPU-s (W2), 1850 CPU-s in all,
against about 3300 CPU-s for the adc's 132 clocks at A0's rate and 1632 CPU-s for the wake bench (W0)
before.

Measurement faults found on the way
-----------------------------------

Bias input counted with the wrong sign
  Cause: the bench's 0 V source between the bias mirror and the IBIAS pin reads the current into the
  macro as positive, and the bench negated it, so the bias input's 20 uA was subtracted and power_mw
  read 0.07 mW low (2.019 mW in the CI run of commit 2f2727f). Fix: the two source currents go to the
  measurement code as ngspice gives them, and one function turns them into the current into the macro,
  with a known-answer test that a turned sign fails.

Power-down current read from a window with one clock edge too many
  Cause: pd_ua averaged the 199 ns from 200 ns before the release to 1 ns before it. That window holds four
  falling clock edges and three rising ones, and each edge moves a peak of about 14 uA for a nanosecond
  through the clock pin's capacitance into VDD and back, so the odd edge read as 50 nA of supply current (65
  nA at tt where the whole clocks give 11 nA, run W1). Fix: the window is the four whole clocks before the
  edge that the release follows.

Staircase record dropped from the adc bench
  Cause: when the adc bench was split into a staircase run and a levels run (commits after c877540), it
  stopped writing staircase.txt, the step-by-step staircase that tools/datasheet.py plots, and no test reads
  that file; ``tools/datasheet.py`` failed on the CI run of 8ee1a7e with the file missing, and the datasheet
  had still shown the run of 59e7123. Fix: the bench writes it again (commit f5997f7), and the datasheet and
  the README's table come from the run of that commit.

The model's benches
-------------------

The model adds five runs of its block benches to CI: the model bench at ss, 1.62 V, at -20 C and 85 C,
the same two under the capacitor-ratio fault's entry on sndr, and the adc bench's at tt for the model's
agreement. One run of the three block benches took 150 to 190 CPU-s (the stage deck about 100 s, the
comparator decks about 40 s, the noise deck about 15 s), so 12 to 15 CPU-min in all. The logic bench's
Verilator build adds about 20 CPU-s, twice with its planted fault. These cuts came with them; none changes
what a row measures:

.. list-table::
   :header-rows: 1

   * - cut
     - before
     - after
   * - the capacitor-ratio fault on the stage1 bench's typical run (project row stage1_gain_typ, the same
       limits as stage1_gain) in place of stage1_gain's 20 mismatch runs
     - 20 runs (245 s of wall time in the run of 0d61ff6)
     - 1 run (the faults took 111 s in the run of 825b60e)
   * - the stage1 bench's mismatch samples with a 0.4 ns step limit (the nominal runs keep 0.2 ns for the
       settling rows)
     - 34.5 CPU-s a sample
     - 23.3 CPU-s; the gain read 1.99693 against 1.99698 on one sample (0.0025 %)
   * - the cmp_trip bench's ramps start at 0.2 us in place of 1 us (the first microsecond held the inputs
       still at a 50 ps step)
     - 204 CPU-s at tt
     - 174 CPU-s; the same trip points to 1 uV, the static current 0.429 against 0.423 uA
   * - the two configurations of signoff/ run side by side in ``.ci/run``
     - one after the other
     - the drawn stage's (about 3 min) inside the other's

A 0.4 ns step limit in the model's stage deck was tried and dropped: it read stage 1's gain 0.17 % low
from the +-25 mV samples (1.99470 against 1.99810).

With these, CI at commit 825b60e took 29:28 of wall time and 213.5 CPU-min, 13.5 over its 200 (table
below). Its whole-converter runs decided it: the adc bench's six segments and the wake bench's three runs
ran side by side for 21 to 24 minutes, with the stage1 bench's first mismatch samples beside them, so up
to 16 ngspice processes stood on the 8 cores, and each stage1 sample took 75 to 95 s of wall time
against 23 s alone. The adc bench therefore runs its staircase in one run a corner (75 clocks: released at
1 ns, the first step sampled in clock 6, 64 steps, 5 more clocks to the last read) in place of two
segments of 43 clocks side by side. That is 11 converter clocks a corner fewer, and three whole-converter
runs fewer beside the rest. The model's three block benches run one after another inside their command
for the same reason. CI at commit 59e7123 then took 28:56 and 174.4 CPU-min, with the same verdicts and
every row met. Its adc runs took 24 to 27 min of wall time (22 to 24 min for the two segments of 825b60e)
and now set the wall time; its wake runs took 14 to 15 min (21 to 23 min in 825b60e). The wall time stood
64 s inside its 30 min. A later run of commit 506f3f4, which changed only documents, gave the same table in
25:10 and 150.4 CPU-min: two runs of the same decks differ by this much on this machine.

CI
--

``.ci/run`` prints its wall time and, from the shell's ``times``, the CPU time of every process it waited
for. Runs in a clean clone with an empty HOME on this machine's 8 cores, nothing else running, under
``/usr/bin/time -v``:

=======  ================================================  ==========  =============  ======================
commit   what changed before it                            wall        CPU (u + s)    result
=======  ================================================  ==========  =============  ======================
7fd637f  the benches above, the drawn first stage          29:07       195.4 min      exit 1: SIGNOFF FAIL,
                                                           (weipa                     a pending row under
                                                           only)                      which nothing failed;
                                                                                      weipa_stage1 not run
05db069  Cc fault moved to the drawn stage's own bench,    28:07       190.4 min      exit 0: SIGNOFF OPEN
         review R6 at the margin runs' temperatures,                                  (weipa), SIGNOFF PASS
         stage 1 released at the first edge, that row                                 (weipa_stage1)
         out of the pending list
0d61ff6  cmp_trip through the converter benches' ngspice   29:39       199.6 min      exit 0: the same
         check (no change in what is simulated)                                       verdicts and figures
825b60e  the model's benches, the logic bench, the cuts    29:28       213.5 min      exit 0: SIGNOFF PASS
         above (adc still in two segments)                                            (both); over the CPU
                                                                                      limit
59e7123  adc in one run a corner, the model's block        28:56       174.4 min      exit 0: SIGNOFF PASS
         benches one after another                                                    (both)
506f3f4  README, datasheet and notes only                  25:10       150.4 min      exit 0: the same
                                                                                      verdicts and table
28de902  one worst-of-errors function; the documents'      26:06       154.4 min      exit 0: the same
         generators share their reading of the run                                    verdicts and table
8cc31ab  the step, carry and agreement rows, the model's   34:16       211.9 min      exit 0: SIGNOFF PASS
         whole-pipeline block bench, a levels run at                                  (both); over both
         every corner, staircase and wake at reltol 5e-3                              budgets
5bfdfe4  levels at the end of the staircase run at ss      32:26       186.4 min      exit 0: SIGNOFF PASS
         and ff, reltol 2e-3 for the levels run at tt,                                (both); over the 30
         the capacitor fault's model run at -20 C alone                               min aim
6dac6e3  the levels run of its own at ss and ff again      36:36       228.3 min      exit 0: SIGNOFF PASS
         (reltol 5e-3), the model's block benches side                                (both); over both
         by side                                                                      budgets
6dac6e3  the same commit again, with every ngspice         34:56       220.4 min      exit 0: the same
         process's CPU time sampled (below)                                           verdicts
8ee1a7e  one ngspice run a bench: one adc run a corner,    29:19       178.3 min      exit 0: SIGNOFF PASS
         the typical block benches in the model bench,                                (both)
         narrower comparator ramps, the drawn stage's
         configuration after the converter's spec rows
f5997f7  the adc bench writes its staircase for the        29:36       177.4 min      exit 0: the same
         datasheet again                                                              verdicts and figures
f6616b9  README, datasheet and notes only                  32:17       192.6 min      exit 0: the same
                                                                                      verdicts; over the
                                                                                      30 min aim
=======  ================================================  ==========  =============  ======================

In the run of 05db069 the spec rows of signoff/weipa.toml took 1369 s and its two faults 232 s; the drawn
stage's configuration (DRC, LVS, extraction, its bench and two faults) about 75 s; set-up, netlists, layout,
the controller's library and the tests about 1.5 min. The whole-converter runs set the wall time: the sign-off
starts the three wake runs about 3.5 min after the adc runs, and with the six adc segments, three wake runs
and the block benches there were 10 to 12 ngspice processes on the 8 cores for the first 20 min, so a
converter clock cost 20 to 25 CPU-s (against 14 alone, run A3). The run of 0d61ff6, which simulates the
same decks, took 77 s more for its spec rows (1446 s) and 9 CPU-min more: the spread between two runs of one
commit is about that large, and the last run stands 21 s and 0.4 CPU-min inside CI's 30 min and 200
CPU-min. The next whole-converter bench must come with a cut.

Before these changes (commits 2f2727f and 89d5cf1, 2026-12-19) CI took 3521 s and 3410 s, exit 0: the
adc bench's four segments a corner and the wake bench's two runs put about 20 ngspice processes on the
8 cores. The codes that runs A6 and W3 read low came from the drawn first stage's summing node beside a
clock line (the note "First-stage layout"); the CI run of 05db069 reads every staircase step at its ideal
code at tt, ss and ff.

What a converter clock costs, and the transient settings
--------------------------------------------------------

Every run below is on the schematic with the drawn first stage extracted, at tt unless named otherwise. The
decks were written by ``deck()`` of benches/converter.py (commits 1fbee42 and fc929fa write the same circuit)
by a scratch driver in build/ (not committed) and run directly in ngspice under ``/usr/bin/time -v``, with
``rusage all`` in place of ``rusage totaltime``, on a fixed copy of the header and cells that ``signoff sim
signoff/weipa.toml adc --corner tt`` hands the adc command and of the pipeline SPICE of the working tree of
1fbee42. Each run has 30 clocks: 6 in power-down from the operating point with PD high, the release 1 ns after
the rising edge at 300 ns, then 24 converting clocks. The input is held at 0.30 V up to the wake-up's reads
(wake.py's ``wake_up``: clocks to VALID, the first valid code and three settled ones), and six staircase
levels (codes 2, 50, 102, 154, 206 and 254) are then converted once each and read as the adc bench reads them
(``meas.codes``, 2 ns before the edge). Power (``meas.power``) is averaged over the six conversions and pd_ua
over the four whole clocks before the release. Other benches' whole-converter runs shared the 8 cores
throughout (load average 4 to 10), so CPU-s compare only roughly; the time points and figures are exact and
repeat to the last point (runs B0, B1 and B2).

The cost of a clock with the present settings (KLU, 1 ns step limit):

.. list-table::
   :header-rows: 1

   * - part of a run
     - accepted time points
     - CPU-s
   * - reading the netlist and models
     -
     - 54 to 72 a run (about 60)
   * - operating point
     -
     - 3 to 4 a run
   * - power-down clock (runs P6 and P26: 6 and 26 clocks in power-down only)
     - 69
     - 2.1
   * - converting clock (runs B0 to B2)
     - 336, and 124 rejected
     - 17.1 to 19.1

The first row is the process's CPU time less ngspice's analysis time; a converting clock's CPU-s is the
transient's less the six power-down clocks, over the 24 converting clocks. A run holds 1.4 GB. A power-down
clock costs an eighth of a converting one. ngspice logs "Reducing trtol to 1 for xspice 'A' devices": with the
controller's bridges and d_cosim in the circuit it sets trtol from its default of 7 to 1 for the whole
circuit, whatever ``.options`` says, unless the variable xtrtol is set in ``.control``. The converter decks
have always run at trtol 1.

Each setting below was changed alone against the present ones; "beside" names the other run of this
measurement on the machine at the same time. Codes, valid_clocks (14), first_err_lsb (0) and the settled code
(204) are those of B0 unless said.

.. list-table::
   :header-rows: 1

   * - run
     - setting
     - beside
     - points a converting clock (rejected in the run)
     - points a power-down clock
     - CPU-s of the transient, a converting clock
     - figures against B0
   * - B0
     - present: ``.options klu``, ``tran 1n stop 0 1n``
     - none
     - 336 (2969)
     - 69
     - 472, 19.1
     - power_mw 1.77914, pd_ua 7.2 nA
   * - B1
     - present
     - R2
     - 336 (2969)
     - 69
     - 423, 17.1
     - the same to the last digit
   * - S2
     - step limit 2 ns
     - stage1 and stb sign-off runs
     - 321 (2964)
     - 49
     - 497, 20.3
     - power 1.77911, pd 7.1 nA
   * - S50
     - step limit 50 ns (one clock; without a limit ngspice takes the 1 ns print step)
     - P6, P26
     - 318 (2985)
     - 35
     - 463, 19.0
     - power 1.77922, pd 10.2 nA
   * - R2
     - reltol 2e-3
     - B1
     - 258 (2073)
     - 66
     - 349, 14.1
     - power 1.77859 (-0.03 %), pd 9.5 nA
   * - R5
     - reltol 5e-3
     - R2, then T10
     - 172 (1179)
     - 66
     - 209, 8.2
     - power 1.77789 (-0.07 %), pd 7.9 nA
   * - T10
     - ``.options trtol=10``
     - R5, C13
     - 336 (2969)
     - 69
     - 418, 16.9
     - no effect: ngspice kept trtol at 1 (the same points and iterations as B0)
   * - X7
     - ``set xtrtol=7`` (ngspice's default trtol)
     - X10, B2
     - 153 (948)
     - 63
     - 237, 9.4
     - power 1.76648 (-0.71 %), pd 20.8 nA
   * - X10
     - ``set xtrtol=10``
     - S50, X7
     - 137 (688)
     - 63
     - 217, 8.6
     - power 1.77112 (-0.45 %), pd 21.5 nA
   * - C13
     - chgtol 1e-13
     - T10, P6
     - 176 (1296)
     - 63
     - 284, 11.3
     - power 1.77700 (-0.12 %), pd 21.5 nA

No setting changed a code, valid_clocks, first_err_lsb or the settled code. The trtol settings (X7, X10) and
chgtol 1e-13 changed power_mw by 0.1 to 0.7 % and tripled pd_ua at tt; they are dropped. The step limit saves
5 % of the converting clocks' points and half of the power-down clocks' at most, and moves pd_ua by 3 nA (the
clock edges' charge integrated with longer steps), so it stays at 1 ns. No pair was run: only reltol saves
much without moving a figure, and the two reltol settings are one parameter.

The codes only show errors above half an LSB (2 mV at the input), so the reltol settings were run again with
stage 1's and stage 2's residues saved (runs B2, R2r and R5r, the same decks), and at ss under the header and
cells written the same way for ss (runs SS0, SS2 and SS5). The residues are read 2 ns before the end of each
amplification phase in the 17 converting clocks from the bias's settling on, where both change by less than
0.1 mV over 2 ns:

.. list-table::
   :header-rows: 1

   * - run
     - setting, corner
     - beside
     - stage 1 residue, largest difference from the present settings (at the input)
     - stage 2 residue, the same (at the input)
     - CPU-s of the transient, a converting clock
     - figures against the present settings
   * - B2
     - present, tt
     - X7, then R5r
     - reference
     - reference
     - 430, 17.4
     - as B0
   * - R2r
     - reltol 2e-3, tt
     - B2, then SS0
     - 0.016 mV (0.008 mV)
     - 0.065 mV (0.016 mV)
     - 369, 14.9
     - as R2
   * - R5r
     - reltol 5e-3, tt
     - B2, then R2r
     - 0.099 mV (0.050 mV)
     - 0.388 mV (0.097 mV)
     - 245, 9.7
     - as R5
   * - SS0
     - present, ss (1.62 V, -20 C)
     - R2r, then SS5
     - reference
     - reference
     - 482, 19.5
     - codes 3, 50, 102, 154, 206, 254; power 1.45880 mW; pd_ua -1.0 nA
   * - SS5
     - reltol 5e-3, ss
     - SS0, then SS2
     - 0.130 mV (0.065 mV)
     - 0.277 mV (0.069 mV)
     - 260, 10.3
     - the same codes and wake-up; power 1.45662 (-0.15 %); pd_ua 10.0 nA
   * - SS2
     - reltol 2e-3, ss
     - SS5, then none
     - 0.033 mV (0.017 mV)
     - 0.018 mV (0.005 mV)
     - 398, 16.1
     - the same codes and wake-up; power 1.45896 (+0.01 %); pd_ua 3.3 nA

Runs side by side: B0 ran with no other run of this measurement beside it, but the other benches on the
machine raised the load from 0.6 to 9.4 during it, and it took 19.1 CPU-s a converting clock; B1 and B2, each
beside another whole-converter run of this measurement, took 17.1 and 17.4 at loads of 5 to 8. On this shared
machine the load of the other benches decided the cost a clock more than the runs of this measurement did.
Three runs side by side were not run, because this measurement kept to two ngspice processes at once.

The settings recommended for the whole-converter decks are ``.options klu reltol=2e-3`` with the step limit
and ``tran 1n stop 0 1n`` as now. At tt and ss they moved no code and no wake-up figure, power_mw by 0.03 % at
most, pd_ua by 2 to 4 nA against a 10 uA limit, and the residues by at most 0.017 mV at the input, a twentieth
of the decoded_agreement row's 0.35 mV. They save 23 to 24 % of a converting clock's time points and 15 to
18 % of its CPU-s (R2 beside B1: 14.1 against 17.1 CPU-s; SS2 against SS0: 16.1 against 19.5). Over the 345
converting clocks of a CI run at commit 59e7123 (the adc bench's 75 and the wake bench's 40 at each of three
corners), at the 20 to 25 CPU-s a clock seen in CI, that is about 20 CPU-min of its 150 to 200, an estimate
from these runs and not a CI run. reltol 5e-3 halves the cost of a converting clock (49 % fewer points, 8.2 to
10.3 CPU-s) and reads the same codes at tt and ss, but it moves stage 2's residue by up to 0.1 mV at the
input, 28 % of the decoded_agreement row's limit, and pd_ua by 11 nA at ss; it is not recommended until the
adc bench's agreement rows have been run under it. Not run: either setting at ff, on the 64-step staircase or
with the model's agreement rows.

The transfer's runs and the cuts that paid for them
---------------------------------------------------

The step, carry and agreement rows and the whole-pipeline model block bench add simulation; these cuts
came with them, each from the measurements above:

.. list-table::
   :header-rows: 1

   * - run a corner
     - before (commit c877540)
     - then (commit 6dac6e3; the next section gives the present form)
   * - adc at tt
     - 1 run of 75 converter clocks at ngspice's default tolerance, the model's block benches beside it
     - the staircase run, the same 75 clocks (released at 1 ns, the first step sampled in clock 6, 64
       steps, 6 clocks to the last read) at reltol 5e-3 (converter.CODES_ONLY at that commit: codes and
       power only), and beside it a levels run of 38 clocks at reltol 2e-3 (converter.RESIDUES at that
       commit): 6 clocks held at
       +0.30 V from the release, 8 step levels, 10 carry levels, 8 over-range levels and 6 clocks to the
       last read; the model's block benches beside both
   * - adc at ss and ff
     - 1 run of 75 clocks at the default tolerance
     - the staircase run as at tt, and beside it a levels run of 30 clocks (6 at +0.30 V from the release,
       8 step levels, 10 carry levels, 6 to the last read), both at reltol 5e-3
   * - wake
     - 1 run of 67 clocks (27 in power-down) at the default tolerance
     - the same 67 clocks at reltol 5e-3 (codes, VALID and the power-down current only)
   * - the model's block benches (at tt in the adc bench, at ss twice in the model bench and once more
       under the capacitor-ratio fault); the stage, comparator and noise decks run side by side
     - bias, clock generator and stages 1 to 3 over 504 ns at a 0.2 ns step limit; the fault reran the
       model bench at both temperatures
     - the whole analog core over 680 ns at a 0.2 ns step limit, so every stage has its own parameters
       and swing; the fault reruns the model bench at -20 C alone (project row sndr_cold)

reltol 5e-3 read the same staircase codes as the default tolerance at tt and ff (adc runs of the working
tree before commit 56b9ec0: stair_err_lsb 0 and agree_lsb 0 under both at tt, 0 at ff), power 1.77304
against 1.77464 mW at tt (-0.09 %), and the same wake-up figures in runs R5 and SS5 above. The step and
carry levels at ss and ff read at reltol 5e-3 (CI run of 5bfdfe4, at the end of the staircase run) against
the default tolerance (CI run of 8cc31ab, in a levels run of their own): step_err_lsb 0.0934 against 0.0929
at ss and 0.0580 against 0.0571 at ff, carry_err_lsb 0.1335 against 0.1332 and 0.0661 against 0.0648; the
largest single step moved by 0.065 LSB (stage 1's upper step at ss, which followed the staircase's top in
the one run and the release level in the other). At tt, where the model's agreement rows read the residues
to 0.35 mV, the levels run keeps reltol 2e-3: the same figures against the default to 0.001 LSB (step) and
0.0009 mV (decoded_err_mv).

The first form, with a levels run of its own at the default tolerance at every corner and the fault on
both temperatures, took 34:16 and 211.9 CPU-min in a clean clone (commit 8cc31ab, exit 0, SIGNOFF PASS for
both configurations; the spec rows 1616 s, the faults 328 s): over both budgets. The adc jobs ran 21 to 23
minutes with up to 11 ngspice processes on the 8 cores, and the spec phase was bound by the cores
(about 6.7 of 8 busy throughout). The cuts of the table's last form (levels at the end of the staircase run
at ss and ff, reltol 2e-3 for the typical levels run, the fault's model run at one temperature) came after
it. The run of 5bfdfe4 took 32:26 and 186.4 CPU-min (the spec rows 1438 s, the faults 387 s): inside the
CPU budget, over the wall time, because the single 93-clock adc runs at ss and ff ended last (22 to 23 min)
and the fault phase waited on the model bench's block benches one after another. The last form puts the
ss and ff levels back into a run of their own beside the staircase (at reltol 5e-3) and runs the model's
three block benches side by side; the CI table above has its run, and the next section the cuts after it.

One ngspice run a bench
-----------------------

The run of 6dac6e3 took 36:36 and 228.3 CPU-min. A second clean-clone run of the same commit, with every
ngspice process's cumulative CPU time, working folder and the load average sampled every 5 s (a scratch
script outside the repository; each figure below is low by up to 5 s), took 34:56 and 220.4 CPU-min, of
which ngspice took 205 CPU-min:

.. list-table::
   :header-rows: 1

   * - runs
     - CPU-min
     - wall time of each, min
   * - adc staircase runs, 76 clocks at reltol 5e-3 (tt, ss, ff)
     - 17.4, 17.8, 18.9
     - 23.8 to 25.7
   * - adc levels runs: tt 38 clocks at 2e-3, ss and ff 30 clocks at 5e-3
     - 13.4, 7.2, 7.8
     - 19.5, 12.7, 13.0
   * - the model's block benches at tt in the adc bench (stage deck; comparator and noise decks)
     - 4.6; 2.2
     - 8.7; 0.8 to 2.7
   * - wake, 67 clocks (tt, ss, ff)
     - 10.8, 10.9, 11.7
     - 13.8 to 15.2
   * - stb, 7 runs
     - 25.1 (3.2 to 4.2 each)
     - 3.6 to 5.6
   * - stage1: 20 mismatch samples; the typical and slow runs; the capacitor fault's run
     - 15.5; 3.8; 1.3
     - 1.0 to 2.3 each
   * - the model bench at ss, -20 and 85 C (four decks each); the capacitor fault's entry at -20 C
     - 9.8; 4.3
     - 4.3; 3.6
   * - cmp_trip (tt, ss, ff: the common-mode deck, then the ramps)
     - 13.4 (the ramps 3.8 to 4.3 each)
     - 4.3 to 4.5
   * - clkgen, bias and ron
     - 4.2
     - 0.1 to 1.3
   * - the drawn stage's configuration: its stability deck at six corners, and again under its fault
     - 5.4
     - 0.8 to 1.5

Up to 20 ngspice processes stood on the 8 cores: 15 on average in the first 5 minutes, 13.5 in the next
5, 11 from 10 to 15, 9 from 15 to 20 and 6 from 25 to 30 minutes. The adc bench started its staircase run,
its levels run and at tt the stage, comparator and noise decks side by side, the sign-off started one
bench a core beside them, and the drawn stage's configuration its six stability runs on top. The staircase
runs took 24 to 26 min of wall time for 17 to 19 CPU-min: the sign-off phase of the converter's rows ended
when they did (1709 s), and the planted faults (241 s) followed with two to three processes on the 8
cores.

The cuts that follow keep every bench to one ngspice run at a time, so that the sign-off, which runs as
many benches at once as there are cores, puts no more ngspice runs on the machine than it has cores:

.. list-table::
   :header-rows: 1

   * - cut
     - measured
     - what it moves
   * - adc: one run a corner. The input is held at +0.30 V from the release (6 clocks), then the 8 step
       levels, the 10 carry levels, at tt the 8 over-range levels, then the 64-step staircase: 101 clocks at
       tt, 93 at ss and ff, all at reltol 5e-3
     - the typical levels run at reltol 5e-3 (a scratch run of the same 38-clock deck) against the CI run's
       at 2e-3: step_err_lsb 0.0786 against 0.0774, carry_err_lsb 0.0586 against 0.0579, decoded_err_mv
       0.2147 against 0.2165 (ideal parameters 0.4180 against 0.4123), over_agree_lsb 0.232 against
       0.270, release_agree_lsb 0 and 3 (ideal) in both, with the committed tt parameters
     - two whole-converter runs a corner become one: 6 release and 6 latency clocks and a netlist's
       expansion (about a minute) fewer at each corner, and the typical levels at 5e-3 (8.2 against 14.1
       CPU-s a clock in runs R5 and R2)
   * - the model's block benches at tt move from the adc bench to the model bench at tt (row
       params_match_typ, the first of the project's rows, so that the sign-off starts it early); the
       adc bench's agreement rows take the committed model/params/tt.params, which that row holds to the
       block benches
     - params_drift 2.1e-6 in the CI run (the committed file against the block benches)
     - the adc bench at tt runs one ngspice run; the model bench adds its tone (seconds)
   * - the model bench's stage, comparator and noise decks one after another
     -
     - 3 processes become 1; its wall time about 4.5 min in place of 4.3 (the stage deck's)
   * - cmp_trip's ramps over +-30 mV (stages) and +-60 mV (flash) in 30 clocks, at the same 2 and 4 mV a
       clock, in place of twice the window in 60 clocks
     - scratch runs of the CI run's decks: trip points within 0.06 mV of the wider ramps' but hi_b at ss
       (123.39 against 121.56 mV) and at ff (114.28 against 112.07 mV), one clock's step; static_ua 0.432
       against 0.429 uA at tt; 102 to 121 CPU-s against 224 (tt, alone)
     - about 7 CPU-min and 2 min of the sign-off's last minutes
   * - ``.ci/run`` starts the drawn stage's configuration when the converter's spec rows are done (the
       sign-off writes spec/values.csv then), beside the converter's planted faults
     -
     - its six stability runs no longer stand on top of the converter's first minutes

Tried and dropped: a 200 ps step limit in cmp_trip (75 CPU-s against 224) moved lo_a at tt by 21.6 mV
(-140.9 against -119.3 mV), so the comparators' regeneration needs the 50 ps step. Changing reltol at a
``stop`` and ``resume`` inside one transient, to read the levels at 2e-3 and the staircase at 5e-3 in one
run, does not work: a test circuit took the same time points after ``option reltol`` at the resume as
without it. Of the stb bench's 186 CPU-s at tt, -20 C alone, 80 s are ngspice's subcircuit and parameter
expansion of the kit's devices (its ``rusage``), 45 s the transient and 30 s the four AC sweeps; the
expansion is the sign-off header's and the kit's, and is not cut here.

The clean-clone run of commit 8ee1a7e, sampled in the same way, took 29:19 (1759 s by ``.ci/run``) and
178.3 CPU-min (10589 s user, 110 s system), exit 0, SIGNOFF PASS for both configurations and every row
met: the converter's spec rows 1309 s and its planted faults 327 s; the drawn stage's configuration ran
beside those faults (spec 40 s, faults 67 s). No more than 8 ngspice processes stood on the 8 cores at any
sample (7.2 to 8.0 on average up to 20 minutes, 4.9 from 20 to 25). ngspice took 162 CPU-min:

.. list-table::
   :header-rows: 1

   * - runs
     - CPU-min
     - wall time of each, min
   * - adc, one run a corner (tt 101 clocks, ss and ff 93)
     - 21.0, 20.2, 20.8
     - 20.6 to 21.4
   * - wake (tt, ss, ff)
     - 9.9, 9.9, 10.7
     - 10.0 to 10.8
   * - stb, 7 runs
     - 19.9
     - 2.3 to 3.6
   * - stage1, 22 runs
     - 16.0
     - 0.5 to 1.6
   * - the model bench at tt, ss -20 C and ss 85 C (stage deck; comparator, noise and common-mode decks)
     - 11.7; 3.0
     - 4.0 to 4.2; 0.1 to 0.8
   * - cmp_trip (common-mode deck and ramps)
     - 6.5
     - 1.6 to 2.5 (ramps)
   * - the planted faults' runs (stage1 at tt; the model bench's decks at ss, -20 C)
     - 1.9; 4.6
     - 1.9; 2.1 (stage deck)
   * - clkgen, bias, ron; the drawn stage's stability runs (12)
     - 2.9; 3.4
     - up to 0.9

Against the run of 6dac6e3 with samples, a converting clock of the adc runs cost about the same CPU (20 to
21 CPU-min for 93 to 101 clocks against 17 to 19 for 76), and each run held a core to itself: 21 min of
wall time in place of 24 to 26. The stability runs took 2.3 to 3.6 CPU-min against 3.2 to 4.2, the wake
runs 10 against 11. The adc runs end the spec rows at about 23 minutes; from 21 minutes on they are the
only runs left, and the planted faults' five minutes (the model bench's four decks one after another at
ss, -20 C) follow. The wall time stands 41 s inside the 30 minutes, less than the spread between two runs
of one commit seen above (1:40 for 6dac6e3), so the next whole-converter clock needs a cut of its own.
The next run, of commit f5997f7 (the same decks; the adc bench also writes its staircase step by step),
took 29:36 (1776 s) and 177.4 CPU-min with the same figures: the spec rows 1330 s, the faults 351 s, the
adc runs 19.5 to 20.8 CPU-min and ngspice 162 CPU-min in all. A third run, of commit f6616b9, which changed
only documents, took 32:17 (1936 s) and 192.6 CPU-min, exit 0 with the same verdicts: its spec rows took
1468 s against 1330 s and its faults 353 s, the capacitor fault's model bench about 6 minutes of them (its
stage deck alone 4 minutes on an otherwise idle machine). The same decks thus took 29:19 to 32:17 and 177 to
193 CPU-min: the CPU bound holds in each, the 30-minute aim in two of three, and the aim stands open in
signoff/pending (row ci_wall) until a cut larger than the spread between runs pays for it; the adc runs
(one a corner, about 21 minutes each on a core of their own) and the fault's model bench set it.

The staircase at fast, -20 C
----------------------------

The row ``staircase_ff_cold`` adds a fourth adc run: the release level for six clocks and the 64-step
staircase, 75 clocks at ff, 1.98 V, -20 C (the bench's ``stair_only`` parameter leaves out the step, carry and
over-range levels). No cut was found to pay for it. The clean-clone run of commit 3f45407 took 50:24 of wall
time (3024 s) and 240.3 CPU-min (14289 s user, 126 s system), exit 0 and SIGNOFF PASS for both
configurations; the converter's spec rows took 2537 s and its planted faults 380 s. Sampled every 20 s, the
four adc runs took 25.2 (tt), 23.0 (ss), 24.9 (ff) and 26.2 CPU-min (ff at -20 C), against 20.2 to 21.0 for
the three in the run of 8ee1a7e. A converting clock costs about a sixth more than before, with the drawn
stage's 16 added devices and its longer rows in the extracted netlist and the stronger latch-clock
drivers; that was not separated further. The sign-off dispatches its runs in row order with the locked
rows first, so the fourth adc run started about 15 minutes after the other three, once the stage1 bench's
mismatch samples had freed a core, and it set the wall time alone for its last 10 minutes. Both the
30-minute aim and the 200 CPU-min bound are missed; on a machine with 2 cores the same decks would take
about two hours if a clock cost what it costs here, and less if fewer runs beside each other leave each
clock cheaper (14 CPU-s alone against 20 to 25 beside ten others, table above). The row ci_wall of
signoff/pending records it.
