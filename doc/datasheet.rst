WEIPA: 8-bit, 20 MS/s pipelined ADC
===================================

WEIPA is an 8-bit, 20 MS/s pipelined analog-to-digital converter, delivered as a hard macro in SKY130
(1.8 V devices, MIM capacitors). It converts the multiplexed column readout of an image sensor and is
powered down between frames. The pipeline has a bootstrapped input sampler, six 1.5-bit switched-opamp
stages and a 2-bit flash. Each stage's opamp draws current only while it amplifies, and its split outputs
are the next stage's sampling switches. A synthesisable controller corrects the redundant digits,
registers the 8-bit code on DOUT and raises VALID a fixed number of clocks after power-down is released.

The output code is straight binary, code = 256 (VINP - VINN + 0.5 V) / 1 V, clamped to 0 to 255. Full
scale is 1 V peak-to-peak differential, so 1 LSB is 3.9 mV. All errors are untrimmed; offset and gain are
removed only by an endpoint fit.

Block diagram
-------------

.. figure:: datasheet_blocks.png
   :width: 95%

   WEIPA block diagram. PD also clears every comparator's latch and holds every clock low.

Stage j samples its input on one clock phase and amplifies on the other, with a residue of
2 Vin - d Vref, where the digit d (-1, 0 or +1) comes from two comparators at +Vref/4 and -Vref/4. Odd
stages sample while CLK is high and even stages while it is low. The flash resolves the last two bits
with three comparators at -Vref/2, 0 and +Vref/2. The controller takes each stage's two comparator bits
half a period after they latch, delays them so that one sample's digits meet, and adds them with one bit
of overlap: code = sum over j of (d_j + 1) 2^(7-j), plus the number of flash comparators that tripped.

Each opamp is a two-stage Miller amplifier with a folded-cascode first stage. Power switches cut every
current path during the sampling phase, and the bias lines and the Miller capacitor keep their charge so
that the opamp turns on within a few nanoseconds: the model's fitted turn-on, from the clock edge that
starts the phase, is 0.25 to 4.6 ns in the block benches of the CI run named under the electrical
characteristics (doc/model.rst). The switched operation of opamp 1 in its stage is shown below
(schematic, tt, 1.8 V, 27 C; run ``sim_ota_tran_tt`` of ``make ota-plot``).

.. figure:: ota_switching.png
   :width: 80%

   Opamp 1 switched in stage 1: supply current and the next stage's plates over two clocks (schematic).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - Analog and digital supply, 1.62 to 1.98 V.
   * - VSS
     - supply
     - Ground, shared by every block.
   * - VINP, VINN
     - input
     - Differential analog input, each 0.9 V +/- 0.25 V. Sampled by the bootstrapped switches while CLK
       is high (Analog input).
   * - VREFP, VREFN
     - input
     - References, 1.15 V and 0.65 V (Vref = 0.5 V), fixed over VDD. Decoupled on the macro by 10 pF of MIM
       each.
   * - VCM
     - input
     - Common-mode reference, 0.9 V, read by the flash's middle comparator. Decoupled on the macro by 4 pF.
   * - IBIAS
     - input
     - Bias current, 20 uA flowing into the macro from a PMOS mirror. PD opens this input.
   * - CLK
     - input
     - Conversion clock, 20 MHz, 50 % duty cycle. One sample a period.
   * - PD
     - input
     - Power-down, active high, asynchronous to CLK.
   * - DOUT[7:0]
     - output
     - Output code, straight binary, registered on the rising CLK edge. 0 while PD is high.
   * - VALID
     - output
     - High while DOUT carries valid codes after a wake-up. Falls with PD.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply voltage VDD
     - 1.62
     - 1.8
     - 1.98
     - V
     -
   * - Ambient temperature
     - -20
     - 27
     - 85
     - C
     -
   * - Input common mode (VINP + VINN) / 2
     - 0.85
     - 0.9
     - 0.95
     - V
     - characterised equal to VCM
   * - Differential input range
     - -0.5
     -
     - 0.5
     - V
     - codes clamp outside it
   * - Input source impedance
     -
     - 200
     -
     - ohm
     - each side, as characterised
   * - VREFP
     - 1.10
     - 1.15
     - 1.20
     - V
     - 50 ohm source, as characterised
   * - VREFN
     - 0.60
     - 0.65
     - 0.70
     - V
     - 50 ohm source, as characterised
   * - VCM
     - 0.85
     - 0.9
     - 0.95
     - V
     - 50 ohm source, as characterised
   * - IBIAS
     - 18
     - 20
     - 22
     - uA
     - into the macro
   * - CLK frequency
     -
     - 20
     -
     - MHz
     - 50 % duty cycle
   * - CLK and PD edges
     -
     - 1
     -
     - ns
     - 0 to VDD, 50 ohm source

The Min and Max of the input common mode, VREFP, VREFN, VCM and IBIAS are the conditions that the
real-number model checks (Real-number model). The transistors were characterised at the typical values
only. VREFP must stay above VREFN. The model scales its transfer with VREFP - VREFN, and the code formula
above holds for the typical 0.5 V.

The sign-off rows were run at three corners of process, supply and temperature, and at both ends of the
temperature range where a row says so. A figure from outside the sign-off run names its own corner.

======  =======  ======  ===========
corner  process  VDD     temperature
======  =======  ======  ===========
tt      typical  1.8 V   27 C
ss      slow     1.62 V  -20 C
ff      fast     1.98 V  85 C
======  =======  ======  ===========

At ss the resistors and capacitors are at their high corner and at ff at their low corner. Mismatch is run
with fixed seeds where a row says so.

Analog input
------------

While CLK is high each pin drives the top plates of stage 1's capacitor array through a bootstrapped
switch. The Cs halves start every sampling phase at the reference that the previous digit chose, so each
pin takes a charge from its driver every clock, which depends on the level and on the previous sample.
At the end of the phase the bottom plates open first and the sample is held. The samplers then open,
breaking before they make, and return only their switches' channel charge to the pins, which step by 20 to
30 mV. This step comes after the sample is held and does not enter it.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure (levels inside full scale)
     - ff, 1.98 V, 85 C
     - tt, 1.8 V, 27 C
   * - Charge per clock from VINP, mean / worst
     - 0.15 / 0.46 pC
     - 0.15 / 0.49 pC
   * - Charge per clock from VINN, mean / worst
     - 0.18 / 0.54 pC
     - 0.17 / 0.57 pC
   * - Mean pin current at 20 MS/s
     - 3.1 to 3.5 uA
     - 2.9 to 3.4 uA
   * - Step on a pin as the samplers open
     - 29 mV
     - 21 mV
   * - Absolute input range, differential
     - +/-0.75 V
     - +/-0.45 V
   * - Absolute input range, each pin
     - 0.525 to 1.275 V
     - 0.675 to 1.125 V

The figures come from the kickback bench (``make kickback``), run by ``signoff sim`` at ff and at tt on
the design of commit 67d51ee (schematic, stage 1 extracted). The pins are driven at 0.9 V common
mode through 200 ohm a side, at levels of 0, +/-0.25, +/-0.45, +/-0.6, +/-0.75 and +/-1.0 V
differential (doc/kickback.rst). The charge is the integral of the pin source's current over one clock.
Over every level run, out-of-range levels included, the worst single clock is 0.87 pC on VINP and
1.03 pC on VINN (ff, +/-1.0 V).

A driver must settle each clock's charge within the sampling phase, so that its pin has reached the
source value when the sample is held at CLK's fall. Only an ideal source behind 200 ohm a side was
characterised.

The absolute input range is the largest level run at which, for it and every smaller level of either
sign, no plate or opamp output of stage 1 goes more than 0.3 V beyond a rail and the input drives no
MOSFET's gate-source, gate-drain or drain-source voltage past VDD. Two cells exceed VDD at zero input
already, independent of the input: the sampler's boost circuit and the node that drives its
bottom-plate switch (up to 2.18 V at ff) and the comparators' latches as they regenerate (up to 2.22 V
across a device at ff). For these the limit is their zero-input figure plus 0.05 V. At tt the range ends
at +/-0.45 V, because at +/-0.6 V the sampler's gate pull-down cascode takes 2.09 V drain-source, 0.07 V
above its zero-input figure. At ff the range reaches +/-0.75 V only because the larger zero-input figure
raises the allowance. Between +/-0.5 and +/-0.6 V the code clamps at 0 or 255.
Beyond the range stage 1's outputs rise above VDD. At +/-0.75 V they rise 0.21 V above it (ff), so the
split output gates see more than VDD from gate to drain while they are off, and at +/-1.0 V they rise
0.46 V above it, with the plates more than 0.3 V beyond the rails. The range was run at 0.9 V common
mode only.

Timing
------

The conversion runs on two non-overlapping phases made from CLK: phase 1 while CLK is high and phase 2
while it is low. The input is sampled during phase 1 and held when phase 1's early copy falls, at about
CLK's falling edge (bottom-plate sampling). DOUT and VALID change after the rising CLK edge and hold until
the next one, so the receiver samples them on the next rising edge.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Parameter
     - Value
     - Unit
     - Note
   * - Sample rate
     - 20
     - MS/s
     -
   * - Latency: a sample taken while CLK is high in period k appears on DOUT after rising edge
     - k + 5
     - edge
     - controller RTL around the model, logic bench (doc/model.rst)
   * - VALID after PD falls (two synchroniser edges and 12 counted)
     - 14
     - rising edges
     - design; measured 14 with the release 1 ns after a rising edge (VALID 14.02 periods after the
       release)
   * - VALID after PD falls, at most (one edge more when the release just misses an edge)
     - 15
     - rising edges
     - design bound; measured 14 with the release 0.5 ns before a rising edge (VALID 13.05 periods
       after the release)
   * - DOUT and VALID cleared after PD rises
     - asynchronous
     -
     -

The measured wake-up figures come from the wake bench at tt (schematic, stage 1 extracted) in the
sign-off run named in the electrical characteristics, with release times taken at the 50 % crossings of PD
and CLK. Its long
wake-up is released 1 ns after a rising edge and its short one 0.5 ns before one, so that the
synchroniser's first flop races the edge. In both, VALID rose at the 14th rising edge after the release.

Power-down
----------

While PD is high, every clock is held low, the bias tree's input is opened and every bias line is driven
to its off rail, and every comparator latch and every controller register is cleared. DOUT reads 0 and
VALID is low. The macro then draws only leakage (power-down current in the electrical characteristics).

PD may be asserted at any time. Its release passes a two-flop synchroniser in the controller, after
which VALID rises a fixed count of rising edges later (see Timing). By then the bias tree has settled and
the pipeline has been flushed, so the first code flagged valid is a full conversion of an input sampled
after the wake-up. The wake-up was characterised from a power-down long enough for every floating node
to leak to its rest level and from one of 1 us. In the sign-off run the first was released 1 ns after a
rising CLK edge and the second 0.5 ns before one, and the wake-up plot in the electrical characteristics
comes from that run.

Real-number model
-----------------

``weipa_model_macro`` (``model/weipa_model_macro.sv``) is a real-number SystemVerilog model of the macro
for the sensor chip's simulations. It has the macro's pins. VINP, VINN, VREFP, VREFN and VCM are ``real``
ports in volts, IBIAS is a ``real`` port in amperes, and CLK, PD, DOUT[7:0] and VALID are logic. The
model converts VINP - VINN against VREFP - VREFN, and the controller RTL, unchanged, drives DOUT and
VALID with the macro's latency and wake-up count. The pin table, the module parameters and the rules for
excursions are in doc/model_macro.rst.

Each instance reads one parameter file, named by its parameter PARAMS or, where PARAMS is empty, by the
plusarg ``+weipa_params=FILE``, and draws its noise from its own SEED. The files of the corners are
written by ``make params`` from the block benches at each corner, and the first lines of each name its
corner and the run that wrote it.

==========================  ========  ======  ======
file                        process   VDD     temp
==========================  ========  ======  ======
model/params/tt.params      typical   1.8 V   27 C
model/params/ss_m20.params  slow      1.62 V  -20 C
model/params/ss_85.params   slow      1.62 V  85 C
model/params/ff.params      fast      1.98 V  85 C
==========================  ========  ======  ======

The model holds the quantisation, each stage's gain, offset, comparator offsets, settling and output
swing, the sampler's tracking and sampling instant, the start after a power-down release, and the kT/C
and opamp noise as estimates from .noise. It leaves out the stages' nonlinearity beyond a fitted line,
stage 1's comparator trip points as they lie in the converter (Known limitations), the pins' effect on
the references and the bias, supply and substrate coupling, and mismatch (doc/model.rst).

The model's SNDR rows in the electrical characteristics therefore hold the quantisation, the stages'
static errors and settling, the sampler's tracking and the noise estimate, and leave out the
transistors' distortion near Nyquist. On the same 9.84 MHz tone and the same sampling instants at ss,
1.62 V, -20 C, ``make tone`` measured 46.4 dB on the transistors (schematic, stage 1 extracted) and
48.2 dB on the model with its noise estimate and the committed ss_m20 parameters (doc/tone.rst), so the
model is about 2 dB optimistic there. Its agreement with the transistors at typical, with the committed
tt.params and its noise off (the staircase's codes, the decoded values of stages 1 and 2, the over-range
sequence and the codes from a release), is in the electrical characteristics; the sign-off holds the
committed tt and ss files to the block benches of their corners (rows params_match_typ and params_match).

While PD is low the model checks VREFP, VREFN and their order, VCM, the input common mode and IBIAS
against the Min and Max of the operating conditions, at every clock edge. A sample whose conversion
overlaps an excursion, from 5 ns before its sampling phase to the flash's decision on it, reads X on
DOUT in the period in which it is shown. Other samples' codes and VALID are not changed. Each excursion
also reports one ``$error`` that names the pin and its value. Nothing is checked while PD is high, so
the references and the bias can be applied after time 0 or removed between frames, and IBIAS should be
changed only then. Verilator is two-state and shows a marked code as 0, so there the ``$error`` is the
only sign. Icarus, and Verilator run with ``+verilator+error+limit+N``, exit with status 0 after such
errors, so a regression must search the log for them. An input beyond full scale is not an excursion, because the code clamps to 0 or 255.

From the top of the repository a bench ``my_bench.sv`` around ``weipa_model_macro`` runs in Icarus
with::

    iverilog -g2012 -f model/weipa_model.f my_bench.sv && vvp a.out

The command for Verilator and an example bench (``tests/model/weipa_model_macro_example.sv``) are in
doc/model_macro.rst.

.. include:: datasheet_tables.rst

Layout
------

Only the first stage is drawn: its two samplers, opamp 1, its capacitor array and its two comparators, as
one assembled cell. It is DRC and LVS clean, and its extracted netlist (capacitance only) replaces the
schematic of stage 1 in every bench that uses stage 1. The rest of the macro is simulated from its
schematics, with estimated wire loads.

.. figure:: layout_stage1.png
   :width: 60%

   The first stage as drawn (layout).

Known limitations
-----------------

In the converter, stage 1's drawn comparators trip at +140 to +160 mV and -140 to -160 mV of the
differential input at tt, ss, ff and fast, -20 C, against +/-125 mV nominal and 112 to 127 mV for the
schematic cell in the comparator bench (doc/stage1_trip.rst: scratch runs of the whole converter on the
design of commit 67d51ee). The drawn comparator, about three times slower than its schematic, still
decides after the samplers open. Because the samplers break before they make, the pins stay within
10 mV of the input meanwhile, and the shift lies inside the redundancy's 60 mV threshold budget at every
corner. The staircase reads 0 LSB at fast, 1.98 V, -20 C as at the sign-off corners (rows staircase and
staircase_ff_cold). A comparator drawn with less wiring on its internal nodes, which would decide before
the samplers open, comes with the stage redraw. The model takes its comparator offsets from the
comparator bench and does not carry the shift.

The sampler's boost circuit and the comparators' latches put more than VDD across some of their devices at
every input level, up to 2.18 V and 2.22 V at ff against a VDD of 1.98 V (Analog input). Both are open
items of the sampler and comparator cells (signoff/pending, row device_stress). The split output gates'
PMOS halves turn on 0.1 to 0.2 ns before their NMOS halves, and the bias tree's VBN branch feeds nothing.
Both are to be fixed with the stage redraw.
