Controller: logic benches and stock flow
========================================

The controller ``weipa_ctrl`` (rtl/weipa_ctrl.sv; WEIPA architecture, Controller) has two command
benches that no analog corner bears on: ``logic`` (``benches/logic.sh``: the reset test in Icarus, then
the self-checking bench around the model in Verilator) and ``flow`` (``benches/flow.sh``: the stock
OpenROAD flow on sky130hd). Both work in ``$SIGNOFF_DIR`` when it is set, else in a fresh temporary
folder, and write nothing into the project. The self-checking bench, its checks, results and planted
fault (``ctrl_valid_early``) are described with the model in doc/model.rst.

Reset test in Icarus
--------------------
Test: tests/logic/weipa_ctrl_reset_tb.sv. The controller starts with every register unknown: nothing in
it has an initial value. The test drives the digit inputs to known levels from t = 0 (legal thermometer
pairs from a fixed-start 16-bit LFSR, changing a quarter period after each clock edge) and runs CLK at
20 MHz. PD is low for 3 clocks (registers unknown, not counted), rises 13 ns after a rising edge, stays
high for 5 clocks and falls 37 ns after a rising edge, so both its edges fall between clock edges. From
the first clock edge that PD has been high over, through the release and 24 clocks after it (VALID rises
2 + 12 rising edges after the release), DOUT[7:0] and VALID are looked at 1 ns after every rising and
falling clock edge: 58 looks. Each bit that is X or Z adds one to ``x_outputs``.

Icarus 13 could not read the first form of the RTL: it rejected ``'{default: '0}`` as a syntax error
and crashed on an assignment pattern into an unpacked array (both tried on this machine). The RTL's
alignment registers are now plain shift registers written as concatenations, and Icarus
(``iverilog -g2012``, ``vvp``) compiles ``rtl/weipa_ctrl.sv`` itself.

Results (``bash benches/logic_reset.sh``, 0.1 s)::

    looked at DOUT and VALID after 58 clock edges; VALID ended at 1, DOUT at 151
    x_outputs = 0

Deliberate fault: tests/faults/ctrl_no_reset.patch (``patch -p1`` from the project's root) removes
``dout <= '0`` from the reset branch of the controller's last register block. The same bench on the patched copy prints::

    x_outputs = 88

that is 8 DOUT bits at each of the 11 clock edges with PD high. The first rising edge after the release
loads a known sum.

Stock flow on sky130hd
----------------------
Sources: flow/config.mk (flow variables), flow/weipa_ctrl.sdc (constraints), flow/run.sh (runs
``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`` with NUM_CORES=2 in the work folder, then
OpenSTA inside ``openroad`` on the routed design). The flow's ``make lvs`` is not used.

* Synthesis: Yosys's slang front end (``SYNTH_HDL_FRONTEND = slang``, the RTL needs it), ``SYNTH_ARGS =
  -noabc`` (with ABC, sky130hd adders become ripple chains), the typical library.
* Corners for repair and timing: ``CORNERS = slow fast``; slow = sky130_fd_sc_hd ss, 1.60 V, 100 C; fast =
  ff, 1.95 V, -40 C. Together they bracket the converter's 1.62-1.98 V and -20..85 C with margin.
* Floorplan: a fixed 120 x 120 um die (core 100 x 100 um) leaves room for the platform's power straps;
  placement density 0.45; hold repaired with a 0.1 ns margin; ``OR_SEED = 1``.
* Clock: 50 ns on ``clk`` (20 MS/s), 0.25 ns uncertainty (setup and hold), 1 ns transition. Registers sit
  on both edges, so the falling-edge captures and their crossings to the rising-edge domain get 25 ns.
* Digits ``dhi``, ``dlo``, ``flash``: input delay 10 ns max, 1 ns min after CLK rise (each comparator
  latches about half a period before the edge that samples it), driven by an inv_2. DOUT and VALID: 10 ns
  output delay, 0 ns min, 20 fF load.
* PD: a false path, because it is asynchronous by design. It clears every register at once, and its
  release reaches only reset pins. The synchroniser's second flop holds 0 at its input while it leaves
  reset. The first flop may go metastable, and the second one resolves it. Data registers that leave reset
  in different clocks are flushed long before VALID rises 14 edges later.
* Derate: ``set_timing_derate -early 0.95`` and ``-late 1.05`` in the SDC. OpenSTA takes one of
  -early/-late per command. The flow carries the derate into every stage's SDC, so repair already sees it.

Figures. ``violations`` is the routing DRC count that the detailed router leaves after its last pass
(``detailedroute__route__drc_errors`` in its metrics) plus the nets that fail ``check_antennas`` on
6_final.odb. Each slack is the worse of ``report_worst_slack -max`` and ``-min``. For that, ``openroad``
loads 6_final.odb, one corner's Liberty, the project's SDC with propagated clocks and the flow's RCX
parasitics (6_final.spef): one corner at a time, as sign-off loads them. ``check_setup -verbose`` and
``report_check_types`` (slew, capacitance, fanout violators) print nothing at either corner.

Results (``bash benches/flow.sh``: flow 84 s, whole bench 86 s wall, two cores)::

    routing DRC violations 0, antenna nets 0
    violations = 0
    slack_slow_ns = 0.5983
    slack_fast_ns = 0.1074

Both slacks are hold slacks. The worst hold path is the VALID counter's own register through its enable
multiplexer, and at the fast corner it sits at the 0.1 ns repair margin. The worst setup slack is
14.57 ns (slow) and 14.76 ns (fast): a digit input that has 10 ns of input delay and is captured at the
falling edge. Three runs of the flow gave the same figures.

Design size: 54 flip-flops (6 on the falling edge), 309 cells including 133 tap cells and 50 buffers
from timing repair; 2,699 um2 of cells in a 14,400 um2 die.
