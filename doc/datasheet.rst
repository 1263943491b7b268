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
       is high.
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
   * - Input common mode
     -
     - 0.9
     -
     - V
     - equal to VCM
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
   * - VREFP, VREFN, VCM
     -
     - 1.15, 0.65, 0.9
     -
     - V
     - 50 ohm source each, as characterised
   * - IBIAS
     -
     - 20
     -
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

Every figure of the datasheet was characterised at three corners of process, supply and temperature, and
at both ends of the temperature range where a row says so:

======  =======  ======  ===========
corner  process  VDD     temperature
======  =======  ======  ===========
tt      typical  1.8 V   27 C
ss      slow     1.62 V  -20 C
ff      fast     1.98 V  85 C
======  =======  ======  ===========

At ss the resistors and capacitors are at their high corner and at ff at their low corner. Mismatch is run
with fixed seeds where a row says so.

Timing
------

The conversion runs on two non-overlapping phases made from CLK: phase 1 while CLK is high and phase 2
while it is low. The input is sampled during phase 1 and held when phase 1's early copy falls, at about
CLK's falling edge (bottom-plate sampling). DOUT and VALID change after the rising CLK edge and hold until
the next one, so the receiver samples them on the next rising edge.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Value
     - Unit
   * - Sample rate
     - 20
     - MS/s
   * - Latency: a sample taken while CLK is high in period k appears on DOUT after rising edge
     - k + 5
     - edge
   * - VALID after PD falls, release between clock edges (2 synchroniser edges and 12 counted)
     - 14
     - rising edges
   * - VALID after PD falls, at most
     - 15
     - rising edges
   * - DOUT and VALID cleared after PD rises
     - asynchronous
     -

Power-down
----------

While PD is high, every clock is held low, the bias tree's input is opened and every bias line is driven
to its off rail, and every comparator latch and every controller register is cleared. DOUT reads 0 and
VALID is low. The macro then draws only leakage (power-down current in the electrical characteristics).

PD may be asserted at any time. Its release passes a two-flop synchroniser in the controller, after
which VALID rises a fixed count of rising edges later (see Timing). By then the bias tree has settled and
the pipeline has been flushed, so the first code flagged valid is a full conversion of an input sampled
after the wake-up. The wake-up was characterised both from a power-down long enough for every floating
node to leak to its rest level and from one of 1 us, with the release 1 ns after a rising CLK edge.

Real-number model
-----------------

A real-number SystemVerilog model (``model/``, top module ``weipa_model``) stands in for the macro in the
sensor chip's simulations. It has the macro's digital pins and a real input ``vin`` (VINP - VINN), uses
the controller's RTL unchanged as its back end, and reads its parameters from a file named by the plusarg
``+weipa_params=FILE``: each stage's gain, offset, charge-shared start, turn-on, slew rate and
second-order settling, each comparator's offset, and noise estimates. The model bench writes such a file
for every corner it runs, from block benches at that corner (doc/model.rst). Its SNDR rows and its
agreement with the transistors are in the electrical characteristics.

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
