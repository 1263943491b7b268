WEIPA model with the macro's pins
=================================

``weipa_model_macro`` (``model/weipa_model_macro.sv``) is the real-number model of the converter (WEIPA
real-number model) with the pins of the hard macro, for the sensor chip's own simulations. The analog pins
are ``real`` ports. The model converts VINP - VINN against VREFP - VREFN, and the controller RTL drives
DOUT and VALID as it does on the macro. The wrapper also checks the pins against the macro's operating
conditions. Times are in ns (timescale 1 ns / 1 ps).

Ports
-----

============  ===  ===========  ==================================================================
pin           dir  type         meaning
============  ===  ===========  ==================================================================
VINP, VINN    in   real         differential input in V, full scale +/-0.5 V differential
VREFP, VREFN  in   real         references in V
VCM           in   real         common-mode reference in V, checked only
IBIAS         in   real         bias current into the macro in A (not uA), checked only
CLK           in   logic        conversion clock, 20 MHz, 50 % duty cycle
PD            in   logic        power-down, 1 = down, asynchronous to CLK
DOUT          out  logic [7:0]  output code
VALID         out  logic        the controller's VALID
============  ===  ===========  ==================================================================

Parameters
----------

========================  =======  ==============================================================
parameter                 default  meaning
========================  =======  ==============================================================
PARAMS                    ``""``   parameter file of the corner, or empty for the file named by
                                   ``+weipa_params=FILE``
SEED                      1        noise seed of this instance; -1 keeps the file's own seed
RECOVERY                  5.0      ns after an excursion in which no sample's conversion may start
VREFP_MIN to IBIAS_MAX    (table)  operating conditions (below)
========================  =======  ==============================================================

Each instance draws its own noise from SEED. Two instances with the same seed and the same input give the
same codes, and two seeds give different codes wherever the noise is large enough to move them. In
Icarus 13, PARAMS must be given a string literal or an untyped parameter. A ``parameter string`` of the
enclosing module cannot be passed on, and Icarus reports "Unable to bind variable".

Operating conditions
--------------------

The parameter defaults are the macro's operating conditions.

===========================  =====  =====  ====  ==========================
quantity                     min    max    unit  parameters
===========================  =====  =====  ====  ==========================
VREFP                        1.10   1.20   V     VREFP_MIN, VREFP_MAX
VREFN                        0.60   0.70   V     VREFN_MIN, VREFN_MAX
VCM                          0.85   0.95   V     VCM_MIN, VCM_MAX
input common mode            0.85   0.95   V     INPUT_CM_MIN, INPUT_CM_MAX
IBIAS                        18     22     uA    IBIAS_MIN, IBIAS_MAX
===========================  =====  =====  ====  ==========================

The input common mode is (VINP + VINN) / 2. VREFP must also stay above VREFN. A differential input beyond
full scale is not an excursion, because the converter clamps the code to 0 or 255.

Operation
---------

While PD is low and every pin is inside its operating conditions, the sample held at CLK's fall in period
n is on DOUT from rising edge n + 5, and VALID rises at the 14th rising edge after PD falls. While PD is
high, DOUT and VALID are 0 and no pin is checked. References and bias can therefore be applied after
time 0, or removed between frames, without an error. Checking starts at the first rising CLK edge and is
repeated at every clock edge. Pins that a bench sets at time 0, in any order, raise nothing, and a pin
tied outside its range is still reported.

Excursions
----------

The conversion of sample n starts with its sampling phase at rising edge n and ends when the flash decides
on it, at CLK's fall after rising edge n + 3. If a pin leaves its operating conditions while PD is low, at
any time from RECOVERY before that start to that decision, the sample's code is X on DOUT for the period
in which it is shown. The codes of other samples, and VALID, are not changed. RECOVERY covers the
references' settling on the macro's own decoupling (10 pF behind the bench's 50 ohm source, a 0.5 ns time
constant).

An excursion also reports one $error when it starts, with the pin and its value. The references (VREFP,
VREFN and their order), VCM, the input common mode and IBIAS are each tracked separately, so swapped
references are one excursion of the references. Icarus shows the X and goes on after the error. Verilator
is two-state and shows a marked code as 0, which leaves the $error as the only sign there. Verilator also
stops at the first $error unless the run is given ``+verilator+error+limit+N``. Icarus, and Verilator below
that limit, exit with status 0 after such errors, and a regression must search the log for them.

No transistor run removed IBIAS while the converter was running. The bias is characterised only from a PD
release, so the RECOVERY after IBIAS returns is not a measured figure. IBIAS should be changed only while
PD is high.

Parameter files
---------------

The parameter files of the corners are written by ``make params`` from the block benches at each corner.
The first lines of each file name its corner and the run that wrote it.

==========================  ========  ======  ======  ===================================
file                        process   VDD     temp    use
==========================  ========  ======  ======  ===================================
model/params/tt.params      typical   1.8 V   27 C    typical corner
model/params/ss_m20.params  slow      1.62 V  -20 C   slow corner, cold
model/params/ss_85.params   slow      1.62 V  85 C    slow corner, hot
model/params/ff.params      fast      1.98 V  85 C    fast corner
tests/cases/ideal.params    ideal     -       -       functional runs: exact codes, no noise
==========================  ========  ======  ======  ===================================

A chip simulation at a corner uses that corner's file, and both slow files where the slow corner is
simulated over temperature.

Running the model
-----------------

The source list ``model/weipa_model.f`` holds the model, the controller RTL and this wrapper, with paths
relative to the top of the repository. From there, a bench ``my_bench.sv`` (top module ``my_bench``) runs
in Icarus with::

    iverilog -g2012 -f model/weipa_model.f my_bench.sv && vvp a.out

and in Verilator 5.046 with::

    verilator --binary --timing --no-sched-zero-delay -O2 -j 2 --top-module my_bench -f model/weipa_model.f my_bench.sv && obj_dir/Vmy_bench +verilator+error+limit+100

``tests/model/weipa_model_macro_example.sv`` is such a bench. ``tests/test_model_macro.py`` builds it with
these two commands and builds the wrapper's self-checking bench (``tests/model/weipa_model_macro_tb.sv``)
in both simulators.
