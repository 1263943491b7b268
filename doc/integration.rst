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

The bench's IBIAS mirror
  The benches take their supplies, the IBIAS mirror, the references, the clock, power-down and the inputs
  from one include file, benches/setup.inc (used by stb.sp, stb_stage1.sp, stage1.sp, cmp_trip_cm.sp,
  model_noise.sp and ota_tran.sp). Its mirror is a pfet_01v8 pair of W=8 L=2, as in bias.sp, the model's
  stage deck and the converter benches; stb.sp, stb_stage1.sp, cmp_trip_cm.sp, model_noise.sp and bias.sp
  had W=4 L=1. Both have the same W/L and so the same overdrive, but the IBIAS pin sits at 1.17-1.19 V,
  which leaves the output 0.43 V at 1.62 V. There W=4 L=1 is at the edge of saturation and delivers
  19.14-19.22 uA over -20 to 85 C, W=8 L=2 19.51-19.60 uA; over 1.62-1.98 V the two spread by 0.56 and
  0.34 uA. W=8 L=2 also has four times the gate area, so half the mismatch sigma under the kit's mismatch
  switch. (DC runs of the mirror into the weipa_bias schematic under the sign-off's tt header, working
  tree of commit 1fbee42.) The stb and stage1 benches before and after, ``signoff sim signoff/weipa.toml
  BENCH --corner tt`` (stage1 with ``--samples 0``; schematic, stage 1 extracted), on the committed decks
  of 1fbee42 and on the working tree with the include:

  ====================================================  ==============  ==============
  figure                                                before          after
  ====================================================  ==============  ==============
  stb: worst phase margin, -20 C / 85 C / 1.98 V        56.37 / 57.06   56.24 / 57.00
                                                        / 56.54 deg     / 56.48 deg
  stb: op_err_mv_1, -20 C / 85 C / 1.98 V               -3.14 / 0.74    -3.03 / 0.79
                                                        / -3.26 mV      / -3.19 mV
  stage1: gain, gain_settled at 27 C                    1.9984, 1.9990  1.9984, 1.9987
  stage1: settle_err_pct at 27 C / -20 C                0.02593 /       0.01284 /
                                                        0.1109 %        0.1110 %
  stage1: branch_mv at -20 C                            0.00380         0.00380
  ====================================================  ==============  ==============

  The stage1 deck had W=8 L=2 already, so its circuit is unchanged: the new netlist order moved
  gain_settled by 0.015 %, and the committed deck run outside the sign-off with the cells in another order
  read 0.0335 %, so settle_err_pct carries about 0.02 % of numerical scatter against its 0.1 % limit. At
  tt, -20 C it stands above 0.1 % before and after; the row itself is at ss, 1.62 V, -20 C (0.07601 % in
  the CI run of 59e7123). In the other decks stb_stage1's phase margin went from 59.99 and 58.88 deg (-20
  and 85 C) to 59.85 and 58.84 deg, the bias bench's settle_ns from 143.6 to 141.6 ns (-20 C) and its
  pin current from 19.51 to 19.76 uA, model_noise.sp's vn_b_out_uv from 1020.0 to 1018.6 uV, and
  ota_tran.sp read the same i_amp_ua (373.0).

Decoupling simulated as one unit capacitor
  Cause: the reference and VCM decoupling in weipa_core and in the benches' harnesses was written as one
  sky130_fd_pr__cap_mim_m3_1 instance with MF=20 (MF=8 on VCM). The kit's subcircuit takes MF for layout
  and LVS only, so ngspice simulated a single 16 x 16 um unit of 0.52 pF on each reference where 10.4 pF
  were meant (a DC-free transient of one instance with MF=20 against one with m=20, tt). Every converter
  figure up to commit fc929fa was simulated with 0.52 pF on each reference; the 50 ohm source then
  recovers the reference within about 25 ps of each kick, so the codes were not visibly affected. Fix:
  the count is m= (m copies share one mismatch draw, which a decoupling capacitor does not need), in
  weipa_core.spice, stb_harness.inc, stage1.sp, ota_tran.sp, stb.sp, stb_stage1.sp, cmp_trip_cm.sp and
  model_noise.sp. The figures from the CI run after the fix are the README's.
