WEIPA real-number model
=======================

The model
---------

``weipa_model`` is a real-number SystemVerilog model of the converter for the sensor chip's
simulations: the sampler, six 1.5-bit stages, the 2-bit flash, and the controller RTL
(``rtl/weipa_ctrl.sv``, unchanged) as its back end. ``weipa_model_macro`` wraps it with the macro's pins
and checks the operating conditions (doc/model_macro.rst). Each block is one module in ``model/``, and
the stage module is instantiated six times. Verilator 5.046 (``--binary --timing``) and Icarus 13
(``iverilog -g2012``) both compile it, and they give the same codes for the same parameters and seed.

=============================  ==================================================================
file                           contents
=============================  ==================================================================
model/weipa_model_macro.sv     the macro's pins, operating-condition checks, X on affected codes
model/weipa_model.sv           core: parameter file, clock period, start-up, the blocks, weipa_ctrl
model/weipa_model_sampler.sv   input tracking and hold, stage 1's comparator input, kT/C noise
model/weipa_model_stage.sv     one stage: comparators, target, slewing and settling, swing, noise
model/weipa_model_flash.sv     the flash's three comparators
model/weipa_model_noise.sv     seeded Gaussian numbers (xorshift64* and Box-Muller)
model/weipa_model_text.sv      word splitting and strict number syntax for the input files
model/weipa_model.f            source list, in compile order
model/params/*.params          parameter files for tt, ss at -20 C and 85 C, and ff (``make params``)
benches/model_run.sv           run top: stimulus file in, code file out
=============================  ==================================================================

What the model holds and what it leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model holds the quantisation, each stage's static errors (gain, offset, comparator offsets from the
comparator bench), each stage's settling (slewing and second-order settling from the charge-shared start
state, fitted at the corner), each stage's output swing, the sampler's tracking lag and sampling instant,
stage 1's comparators on the live input at their own latch instant, the clock generator's start and the
opamps' late turn-on after a power-down release, and the kT/C and opamp noise as estimates from .noise.
It leaves out the stages' nonlinearity beyond the fitted line (about 0.3 mV of stage 1's residue at tt,
the adc run's staircase), the comparators' offsets inside the converter where they differ from the
comparator bench (stage 1's trip points lie near +-170 mV in the converter against +-125 mV in the bench:
doc/stage1_trip.rst), the references' and the bias's dependence on the pins' values inside the operating
conditions, supply and substrate coupling, and mismatch: a file describes the converter at its corner
without mismatch, so the comparators of one cell share one offset.

Parameters from the block benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench (``benches/model.py``, a command bench of signoff/weipa.toml), the adc bench at typical
and ``make params`` measure every parameter at the corner they run at, in three block benches side by
side, and write them to ``blocks/model.params`` in their run folder (``make params`` to
``model/params/``). Nothing is typed in or carried from another run.

=========================  ==============================================================================
block bench                what it gives
=========================  ==============================================================================
benches/model_stages.sp    the whole analog core (weipa_core: bias, clock generator, the drawn first
                           stage, stages 2 to 6, the flash, decoupling and wire loads) on the bench's
                           pins, released from power-down at 1 ns. Samples 1 and 2 (the first after the
                           release) at +0.30 V give bias_delay and bias_tau; samples 3 and 5 at +-0.95 V
                           drive stages 2 to 6 to their swing (swing_hi, swing_lo; stage 1, the same
                           opamp as stage 2, takes stage 2's), each reached from +0.30 V so that no stage
                           slews across its whole swing; sample 4 is reached by a 12 ns ramp inside its
                           own tracking phase, and the lag of stage 1's plates behind the source gives
                           tau_s (meas/tracking.py); samples 7 to 10 at +25 mV, -25 mV, +487.5 mV and
                           -487.5 mV give each stage's gain and vos (the least-squares line through the
                           four reads, less each digit's reference step) and rho, kappa, ton, sr, wn and
                           zeta (a least-squares fit of the stage equation to the four amplification
                           waveforms, meas/settling.py). t_hold and t_latch are the mean delays from CLK's
                           fall to P1E's fall and to L1's rise; t_sample the mean delay from a clock edge
                           to the read 0.5 ns before the next stage's sampling phase falls
cmp_trip_cm.sp, cmp_trip   os_hi, os_lo of stages 1-2 (at opamp 1's switched output common mode) and 3-6
.sp                        (at opamp 3's), and the flash's three; the ramp runs six times as steep as the
                           cmp_trip bench's, so the trip points are known to 12 mV (stages) and 24 mV
                           (flash)
benches/model_noise.sp     .noise estimates: vn_s, the charge that stage 1's array samples through switches
                           of the sampler's size (1 Hz to 1 THz); vn of an ota_a and an ota_b amplifying
                           with their real load, their output noise on the next stage's plates (1 MHz to
                           100 GHz, above the bench's DC network) divided by the gain of 2
=========================  ==============================================================================

bias_delay and bias_tau are chosen on a grid (0 to 200 ns, 1 to 80 ns) so that the stage equation, with
the opamp's current rising as 1 - exp(-(age - bias_delay) / bias_tau) after the release, reaches the
residues that stages 1 and 2 reach at samples 1 and 2. The noise is an estimate from .noise, because
the devices are silent in a transient and ngspice has no periodic noise analysis.

The outputs are read where the 20 MS/s residue has settled to within 0.1 % (the stage1 bench's
settling rows), so they are the targets that the fit's waveforms settle to, and the model reaches them
at the read to within a few microvolts. The fit starts 1 ns after the amplification phase rises: the
first nanosecond is the charge sharing and the clock's kick, which the stage equation does not follow,
so rho and kappa give the start state that the fitted settling extrapolates back to; for stages 3 to 6,
whose waveforms are the least varied, the fitted rho and kappa need not be physical. The fit's rms error
over the rest of the window is printed as fit_rms_mv_1 to fit_rms_mv_6. A solver that stops at its
evaluation limit keeps its best point and prints fit_converged_j = 0. wn is bounded at 2e10 rad/s.

Ports and module parameters
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  =====  ===========  ============================================
port     dir    type         meaning
=======  =====  ===========  ============================================
vin      in     real         differential input, V
vref_in  in     real         differential reference VREFP - VREFN, V
clk      in     logic        conversion clock
pd       in     logic        power-down, 1 = down, asynchronous
dout     out    logic [7:0]  output code from the controller
valid    out    logic        the controller's VALID
=======  =====  ===========  ============================================

PARAMS names the parameter file; where it is empty the file is named by the plusarg
``+weipa_params=FILE``. SEED, where not negative, takes the place of the file's seed, so that two
instances draw different noise. PARAMS is untyped because Icarus cannot pass a string parameter down
from a parent's parameter.

Parameters
~~~~~~~~~~

The model reads its parameters at time 0: one ``name value`` pair a line, and ``#`` starts a comment. A
missing file, an unknown name, a name given twice or not at all, a line with other than two words, or a
value that is not a whole decimal number (``1.5x``, ``abc``) stops the simulation with ``$fatal``. So does
a gain, slew rate, natural frequency or damping factor that is not positive, a negative noise or time, a
t_hold below tau_s, a bias_tau that is not positive, or a swing that does not straddle 0. The stage index
j runs from 1 to 6. Voltages are differential.

===========================  =======  ==============================================================
name                         unit     meaning
===========================  =======  ==============================================================
t_sample                     s        delay from a CLK edge to the sampling instant that ends the
                                      half period's amplification
tau_s                        s        tracking lag of the sampled plates behind the input source
t_hold                       s        sampling instant (P1E's fall) after CLK falls
t_latch                      s        stage 1's comparators' latch instant (L1's rise) after CLK falls
bias_delay, bias_tau         s        the opamps' current after a release: 0 until bias_delay, then
                                      1 - exp(-(age - bias_delay) / bias_tau)
vn_s                         V rms    sampler noise, input-referred (kT/C estimate)
seed                         integer  seed of the noise generator (up to 9 digits)
gain<j>                      1        closed-loop gain G
vos<j>                       V        input-referred offset
rho<j>, kappa<j>             1        charge-shared start: the output starts at
                                      rho * target + kappa * previous, where previous is the next
                                      stage's plate (that stage's last output; stage 6: its own)
ton<j>                       s        turn-on, from the CLK edge that starts the amplification to
                                      the start of slewing
sr<j>                        V/s      slew rate of the differential output
wn<j>                        rad/s    natural frequency of the closed loop
zeta<j>                      1        damping factor (below, at or above 1)
vn<j>                        V rms    the stage's noise, input-referred
os_hi<j>, os_lo<j>           V        comparator offsets: the upper comparator trips at
                                      +vref/4 + os_hi<j>, the lower at -vref/4 + os_lo<j>
swing_hi<j>, swing_lo<j>     V        the output swing that the stage's opamp reaches
os_f0, os_f1, os_f2          V        flash offsets: thresholds -vref/2 + os_f0, 0 + os_f1 and
                                      +vref/2 + os_f2
===========================  =======  ==============================================================

vref is the reference at the port vref_in.

Timing
~~~~~~

CLK rises at n*T. The model measures T between rising edges, and the new value takes effect after
the edge, so every stage that decides at an edge sees the same T.

* The clock generator starts its phases at the first rising edge after a release, as on the
  transistors: no sample is taken in the period of the release, and in the first phase the even
  stages amplify on the digits that PD cleared (d = -1) without deciding.
* After each falling edge the sampler holds the input as it was tau_s before t_hold (the plates' lag
  behind the source), plus vn_s * N(0,1), and takes the live input for stage 1's comparators at
  t_latch. 1 ps after the later of the two, stage 1 decides on the live input and starts amplifying the
  held one. At the falling edge stages 3 and 5 decide on the residues of stages 2 and 4 and start
  amplifying, and the flash decides on stage 6's residue.
* At each rising edge stages 2, 4 and 6 decide on the residues of stages 1, 3 and 5 and start
  amplifying.
* A stage's two digit bits go to weipa_ctrl's ``dhi[j]`` and ``dlo[j]`` (the flash's to
  ``flash[2:0]``) at the decision and hold until the stage's next decision, as the comparators'
  SR latches do. The controller captures odd stages and the flash on the rising edge and even
  stages on the falling edge.
* The code of the sample held after the falling edge of period k is on DOUT after rising edge k+5.
  The logic bench measures this latency on its ramp (below).
* While PD is high every comparator output is 0 and no stage decides. The sampler draws no noise
  then, because the clock generator stops every clock in power-down.

No block reads a value at the instant where another block writes it. The sampler draws each sample's
noise at the rising edge before it, so the held value is steady when stage 1 decides. A stage's
residue is written at its decision and read half a period later.

Stage equation
~~~~~~~~~~~~~~

x is the stage's input at its deciding edge. The block benches' parameter fit uses the same
equations. ::

    d      = (xc > vref/4 + os_hi) + (xc > -vref/4 + os_lo) - 1        d in -1, 0, 1
                                               (xc: stage 1's live input, x for the other stages)
    target = G * (x - d*vref/2 - vos)
    v0     = rho * target + kappa * previous
    e0     = target - v0
    t      = T/2 + t_sample - ton          from the start of slewing to the read

    after a release, with age the time from the release to the middle of the phase:
    drive  = 0 if age <= bias_delay, else 1 - exp(-(age - bias_delay)/bias_tau)
    sr, wn = sr*drive, wn*sqrt(drive)          (drive = 0: v = v0)

    if t <= 0:  v = v0

    slewing:
      elin = 2*zeta*sr/wn
      if |e0| > elin:
        ts = (|e0| - elin)/sr
        if t <= ts:  v = v0 + sign(e0)*sr*t                              (done)
        else:        t = t - ts;  e = sign(e0)*elin;  de = -sign(e0)*sr
      else:          e = e0;  de = 0

    linear settling from (e, de) over t:
      zeta < 1:          wd = wn*sqrt(1 - zeta^2)
                         e(t) = exp(-zeta*wn*t) * (e*cos(wd*t) + (de + zeta*wn*e)/wd * sin(wd*t))
      |zeta - 1| < 1e-6: e(t) = exp(-wn*t) * (e + (de + wn*e)*t)
      zeta > 1:          s1,2 = -wn*(zeta -+ sqrt(zeta^2 - 1))
                         A = (de - s2*e)/(s1 - s2);  B = e - A
                         e(t) = A*exp(s1*t) + B*exp(s2*t)

    v = clip(target - e(t) + G*vn*N(0,1), swing_lo, swing_hi)

v is the residue that the next stage (or the flash) reads at its deciding edge, and the next stage's
plate holds it, so the next amplification starts from the clipped state. The flash gives
``flash[0] = x > -vref/2 + os_f0``, ``flash[1] = x > os_f1`` and ``flash[2] = x > vref/2 + os_f2``.

Noise
~~~~~

Each block draws from its own stream: the sampler's is stream 0 and stage j's is stream j. A
stream's state starts at splitmix64 of (seed, stream). A draw takes two xorshift64* words w1 and w2
and returns ``sqrt(-2 ln u1) * cos(2 pi u2)`` with ``u1 = ((w1 >> 11) + 1)/2^53`` and
``u2 = (w2 >> 11)/2^53``. A stage draws at every decision, even with vn = 0, so one block's
parameters never shift another block's numbers.

Run top and its binary
~~~~~~~~~~~~~~~~~~~~~~

``make model`` builds ``build/model/weipa_model_run`` from ``benches/model_run.sv`` with Verilator
(``-O2``, two jobs), and ``make all`` includes it. The build fails with Verilator's log when
Verilator fails. A run of 4200 periods takes about 0.03 s.

=====================  ================================================================================
plusarg                meaning
=====================  ================================================================================
+weipa_params=FILE     parameter file, read by the model
+stimulus=FILE         one line a clock period: the differential input in V held for that period, and the
                       PD level 0 or 1 for it; ``#`` starts a comment, blank lines are skipped
+codes=FILE            written, one line a period: ``n dout valid``
+stages=FILE           written where given, one line a period at the code's read: ``n`` and the digit bits
                       and residue of stage 1 (this period's sample) and of stages 2 and 3 (the sample
                       before), for the agreement rows
+period_ns=T           clock period in ns (default 50)
=====================  ================================================================================

Period n runs from rising edge n to rising edge n+1. Line n's input and PD apply 1 ns after rising
edge n, as in the transistor benches, and line 0's input is there from rising edge 0. PD is high from
before rising edge 0 (it rises 5 ns before it, with CLK low, so that every simulator sees its edge)
until line 0 applies. Each code line is read 2 ns before the rising edge that ends its period. A
garbled stimulus line, an empty stimulus or a file that cannot be opened stops the run with a non-zero
exit status. With the stimulus of the transistor benches (PD released 1 ns after rising edge 0), the
code of line k's input is on line k+5 of the code file.

Self-checking logic bench
~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/logic/weipa_logic_tb.sv`` checks the controller around the model with the parameters of an
ideal converter (``tests/cases/ideal.params``: gains of exactly 2, no offsets, no noise, settling with
no residual error). ``benches/logic_bench.sh`` builds it with Verilator and runs it. The ``logic`` bench
of the sign-off (``benches/logic.sh``) runs the Icarus reset test and then this bench, each in its own
folder, and fails if either fails. Every code that VALID flags is checked against the ideal
quantiser's code of its own sample, ``floor(256*(vin + 0.5))`` clamped to 0 to 255, taken five periods
earlier. The bench runs these parts in turn:

* a ramp through the 256 code centres ``(c + 0.5)/256 - 0.5`` V, one period each;
* a coherent tone of 127 cycles in 256 samples, 0.498 V peak, phase 0.3 rad (0 V lies on a code edge,
  and this phase keeps every sample at least 0.004 LSB from one);
* over-range inputs of +0.55, -0.55, +0.9 and -0.9 V, two periods each (codes 255 and 0);
* PD asserted mid-frame and released 16 times, at 0.05, 0.5, 1.5, 7, 12.5, 18, 24.5, 24.95, 25.05,
  25.5, 31, 37.5, 43, 47.5, 49.5 and 49.95 ns after a rising edge, with a new pseudo-random code centre
  every period. The power-up release, 1 ns after a rising edge, makes 17 releases.

On the PD side it checks that VALID is low 10 ps after PD rises and at every clock edge while PD is
high, that VALID rises exactly 14 rising edges after each release (two synchroniser flops, then
VALID_AFTER = 12), that it has risen before the next PD and at the end, and that no code flagged
valid comes from a sample taken before the release. It also checks that all 256 ramp, 256 tone and 8
over-range codes were flagged and checked. Each failed check adds one to ``failures``. For the
latency, the ramp's codes are compared with the samples 3 to 8 periods earlier: only a lag of 5
matches, all 256 codes.

Results (model, ideal parameters; ``signoff sim signoff/weipa.toml logic --corner tt --out
build/signoff/model_logic``, 13 s, most of it the Verilator build)::

    ramp codes matching the sample 5 periods earlier: 256 of 256    (0 of 256 at 3, 4, 6, 7 and 8)
    latency: the sample held at the falling edge of period k is on DOUT after rising edge k+5
    checked: 256 ramp, 256 tone, 8 over-range and 208 wake-up codes; 17 releases
    checks = 1679
    failures = 0
    x_outputs = 0

The Icarus build of the same bench gives the same counts.

Deliberate fault: ``tests/faults/ctrl_valid_early.patch`` makes the controller's VALID counter compare
with VALID_AFTER - 2 in place of VALID_AFTER - 1, so VALID rises one edge early. ``benches/logic.sh``
on a patched copy gives ``failures = 17``, one for each release ("VALID rose 13 rising edges after the
release"). The reset test still gives ``x_outputs = 0``. The fault's sign-off entry was not run here,
because a run of the faults group would also run the circuit faults.

Results in CI
~~~~~~~~~~~~~

The model bench runs at slow process, 1.62 V, at -20 C and 85 C: 4096 samples of a coherent tone of 2047
cycles (9.995 MHz at 20 MS/s) at -1 dBFS, after 16 settled periods, with the noise estimates drawn from
seed 1. Results of the run ``.ci/run`` in a clean clone of commit 8cc31ab (model; parameters from block
benches on the schematic with the first stage extracted; the model bench is the same at commit 5bfdfe4):

.. list-table::
   :header-rows: 1

   * - figure
     - ss, -20 C
     - ss, 85 C
   * - SNDR (rows sndr and sndr_cold, at least 44 dB, and sndr_stretch, 47 dB)
     - 48.23 dB
     - 48.16 dB
   * - gain of stages 1, 2, 3 and 6
     - 1.9937, 1.9984, 1.9989, 1.9994
     - 1.9979, 1.9996, 1.9951, 2.0030
   * - swing of stages 2 and 6 (differential)
     - +1.547 / -1.542, +1.535 / -1.533 V
     - +1.522 / -1.516, +1.508 / -1.508 V
   * - tau_s, t_hold, t_latch
     - 0.230, 0.794, 1.156 ns
     - 0.237, 0.749, 1.041 ns
   * - bias_delay, bias_tau
     - 87.5, 80 ns
     - 102.5, 80 ns
   * - vn_s, vn1, vn3 (input-referred)
     - 99, 331, 430 uV
     - 119, 386, 499 uV
   * - fit rms, stages 1 to 6
     - 28, 8, 30, 25, 35, 19 mV
     - 25, 10, 32, 28, 40, 21 mV
   * - params_drift (row params_match, against model/params/ss_m20 and ss_85)
     - 2.3e-6
     - 2.4e-6

An ideal 8-bit converter gives 48.9 dB at -1 dBFS. On the 128-sample tone of ``make tone`` the model
gives 48.5 dB with its noise off and 48.2 dB with it (doc/tone.rst), so the noise estimate takes about 0.4
dB. Stage 1's gain at ss, -20 C is the line through its four samples, whose outer reads at +-0.475 V fall
about 1.5 mV short of a gain of 2; the stage1 bench's small-signal gain there is 1.9954 to 1.9998. The
release fit leaves 75 to 80 mV rms at ss (10 mV at tt): at ss the first samples after a release are
further from the stage equation's slowed settling than at tt.

The adc bench at typical ran the model on both of its stimuli with parameters from its own block benches
(``.ci/run`` of commit 8cc31ab; figures in the README's table): the staircase's codes agree at 0 LSB, the
codes from the release at 0 LSB (the ideal parameters 3 LSB), the over-range sequence at 0.27 LSB (ideal
24.6 LSB, from stage 3's residue at its swing), and the input decoded through stages 1 and 2 at 0.22 mV
(ideal 0.41 mV).

Under the capacitor-ratio fault (tests/faults/mdac_cf_unit_moved.patch, one Cf unit a side of stages 1 and
2 on the Cs_a plate) the stage1 bench reads stage 1's gain as 2.66; the model's block benches, whose gain
is the line through samples on both sides of the decision points, read stage 1 and 2's gains as 1.964
and 2.146, and the model's SNDR falls to 40.3 dB at ss, -20 C (40.1 dB at 85 C; run of commit 8cc31ab,
where the fault's entry was on both temperatures): the fault's entry on sndr_cold is caught.

Long records and review R8
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-long`` runs the ``model_long`` command bench (``benches/model_long.py``, no row, outside CI)
at slow process, 1.62 V, -20 C: the model's block benches as above, then

* the model on a ramp from 2 LSB below to 2 LSB above the range at 64 samples an LSB (16,640 samples):
  DNL and INL from its code histogram (``meas/linearity.py``), written to ``ramp.txt``;
* the model on a coherent tone of 32,767 cycles in 65,536 samples at -1 dBFS:
  SNDR, and the spectrum in ``spectrum_long.txt``;
* review R8: the whole converter (transistors, stage 1 extracted) and the model on the same run of 16
  samples alternating between the centres of codes 3 and 252, so that every stage starts each
  amplification from the other end of its swing; the codes are in ``r8.txt``.

Results (run ``make model-long`` on the working tree of commit 49ebced, before the swing samples moved
to +-0.95 V, at ss, 1.62 V, -20 C; model with its parameters from that run's block benches, the transistors
for R8 with the decoupling counted as m=; the model's noise on for the ramp and the tone, off for R8):

======================================  ==========  ===========================================
figure                                  value       source
======================================  ==========  ===========================================
worst DNL                               0.236 LSB   model, at code 96
worst INL                               0.206 LSB   model, at the transition above code 83
SNDR, 65,536 samples, 9.9997 MHz        48.19 dB    model
R8: model code against transistor code  0 LSB       model and transistors, 16 of 16 codes equal
R8: transistor code against ideal       0 LSB       transistors, stage 1 extracted
======================================  ==========  ===========================================

The run of commit 849f6f7, with the stage equation fitted to stages 1 to 3 only, stages 4 to 6 taking
stage 3's parameters and each gain taken from two samples, gave 0.126 and 0.129 LSB, 48.24 dB and R8
0 LSB. The parameter fit has changed since in each of those respects; which change moved DNL and INL was
not run apart.

Tests
~~~~~

``tests/test_model.py`` (pytest, part of ``make test``) runs the stage module alone in Icarus
(``tests/model/weipa_model_stage_tb.sv``) against values worked out by hand. It covers slewing to the
read, slewing into underdamped, critically damped and overdamped settling (both signs where the branch
has a sign), the three linear branches alone, a read before turn-on, the use of T/2 and t_sample, the
digit with comparator offsets, vos, gain, rho and kappa, PD, and the noise's rms (G*vn) and mean. Changing
the stage in any of these ways makes a test fail: elin without its factor of 2, the slewing-end
slope's sign, T in place of T/2, noise without G, (de + wn*e) in the underdamped term, a sign in the
critically damped term, s1 in place of s2 in A, half of rho, twice the slew and a swapped comparator
offset. The tests also compare the Verilator binary with Icarus on a rough parameter set
(``tests/cases/rough.params``: code for code, equal), check the ideal ramp's latency and VALID line in
the code file, and check that every kind of garbled parameter or stimulus file fails.

Failures met
~~~~~~~~~~~~

The first stage equation started each amplification at rho * target alone, and its fit to the stage
deck's waveforms left 90 to 100 mV rms. The output node meets the next stage's plate, which still holds
that stage's own last output (stage 2's, for stage 1), and the waveforms start near it: the start state
took the term kappa * previous, and the rms fell to 12 to 18 mV.

The fit then left each window's settled target free, and the targets came out up to 5 mV from the read
values, which put stage 1's gain at 1.936 (the stage1 bench reads 1.998). The targets are now the read
values, where the residue has settled, and the fit shapes only the waveform before them.

Fitted from the moment the amplification phase rises, the first nanosecond (charge sharing and the
clock's kick) pinned stage 2's zeta at the fit's bound of 5. The fit starts 1 ns after the phase rises,
and the rms fell to 7 to 13 mV with zeta between 0.6 and 0.9.

Stage 1 read the previous sample in Verilator. The first form let the sampler raise a hold strobe after
writing the held value, and stage 1 decided on that strobe. Verilator ran stage 1 before the value
reached it through the port, so its codes were one period late against Icarus. Now no block reads a
value at the edge where another writes it (Timing, above).

The noise stuck after two draws in Verilator. A package task with an inout state, called from an
always block, left the module's state at zero after the second call, so every later draw was the same.
The generator is now made of pure functions (``gauss(state)``, then ``state = advance(state)``).

A ``continue`` in a loop with delays reset the enclosing block's variables in Verilator (the run top's
period count read 0 after its loop). The loops have no ``continue``.

``"\r"`` is not an escape of the language, and Icarus read it as ``r``, so words were split at every
``r``. Blanks are compared by their codes.

Verilator's ``$sscanf`` returns -1 and not the count of items read when a line ends before the format
does, so its count cannot tell ``1.5`` from ``1.5x``. Numbers are checked by their syntax
(``weipa_model_text``) and then converted with ``atoreal``.
