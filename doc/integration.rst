Whole-converter integration: failures met and their fixes
=========================================================

Short notes on what failed while the pipeline SPICE (``spice/``), the controller and the converter benches
were first put together, with cause and fix. Block-level notes are in doc/ota.rst, doc/cmp_clkgen.rst,
doc/bias_sampler_mdac.rst, doc/stb.rst and doc/logic_flow.rst.

Controller never left reset in d_cosim
  Cause: the Verilator shim that ``ngspice vlnggen`` builds maps the instance's k-th node to bit
  (width - 1 - k) of the vector port; the first wrapper took node k as bit k, so the clock and PD landed
  on digit bits. Fix: rtl/weipa_ctrl_cosim.sv reverses both vectors (doc/tools.rst).

Supply current file with one column
  Cause: ``wrdata supply.txt -i(vvdd) -i(vibias)`` is read by ngspice as one expression, the difference of
  the two currents. The measurement code refused the file (two columns where four were expected), so the
  bench failed instead of printing a wrong power. Fix: each current is a vector of its own (``let``) before
  ``wrdata``.

Stage-1 gain read as 1.00
  Cause: the stage1 deck summed sgn*residue over four conversions, which is twice the residue step, and
  divided by four. Fix: divide by two; the first tt run then read 2.0036.

Stage-1 residue measure found no vector
  Cause: ``meas ... find v(s2fp,s2fn)`` inside ``.control`` is not a vector there. Fix: the difference is a
  ``let`` vector first.

Stage-1 bench took about 9 min a run
  Cause: the deck ran the 20 MS/s and the 5 MS/s (4x phase) transients one after the other, and the gain
  row runs 20 times (10 mismatch samples at two temperatures). Fix: a mismatch sample runs at 20 MS/s
  alone, and only the nominal runs add the 4x clock (now in the same deck, benches/stage1.sp).

The staircase's worst step and the endpoint fit
  Seen: in a 64-step run at tt (scratch, with a stand-in clock source before the clock generator existed)
  every step was exact except the two top steps, one code high; the endpoint line through the last step
  then put every middle step near -1 LSB (worst -0.96 LSB). With the clock generator the tt run read
  0 LSB. It shows how little margin the +/-1 LSB row leaves once one end step moves: an input-referred
  error of about 2 mV at one end is enough.

The staircase's first step at ff
  Seen: in the clean-clone CI runs of the first output stage, at ff (1.98 V, 85 C) the first step (ideal code
  2, -0.490 V) read 3 while every other step was exact, and the endpoint fit spread that code over the line
  (stair_err_lsb 0.988). That input puts stage 1's residue at -0.48 V, each side 0.24 V from the common
  mode, where one of the first output stage's branch switches carried the stage's current near saturation
  and moved the plates off the feedback branch (WEIPA design review, S0). Fix: the re-planned output stage,
  whose split gates carry no DC current. The CI run of commit 05db069 reads every step at its ideal code at
  ff as at tt and ss. The old netlist was not rerun to isolate the step's error further.
