Stage-1 gain and its settling (review R2)
=========================================

The bench ``stage1`` (``benches/stage1.sp``) runs the bias, the clock generator and the drawn first stage
(weipa_stage1: both bootstrapped samplers and stage 1), loaded by stage 2 and by stage 3's capacitors,
with the core's wire estimates on stage 1's branches and on stage 2. The input alternates between +60 mV
and -60 mV differential (digit 0 both ways), from PWL sources with 1 ns edges through 200 ohm a side. The
residue is read on stage 2's Cf plates 0.5 ns before P2E falls, the instant stage 2 samples it, and
gain = residue step / input step. In signoff/weipa.toml the drawn stage is its extracted layout.

The deck runs its circuit twice: at 20 MS/s, reading conversions 5 and 6, and then (``alterparam tclk``,
``reset``) with a 4x longer clock, reading two conversions, whose residue has settled fully. Power-down is
released 1 ns after the first clock edge; the step limit is 0.2 ns at 20 MS/s and 0.4 ns with the 4x clock,
and the deck uses KLU. A
mismatch sample (the kit's MC_MM_SWITCH set) runs at 20 MS/s alone and prints gain and branch_mv: only
the nominal runs' settled gain has rows, and the 4x run would almost double the CPU time of the
20-sample gain row and of the fault that reruns it.

==================  ==============================================================================
figure              meaning
==================  ==============================================================================
gain                closed-loop gain at 20 MS/s (row stage1_gain, 2 +/- 0.5 %)
gain_settled        the same with the 4x longer clock
settle_err_pct      100 * abs(gain - gain_settled) / gain_settled (rows review_r2_settle_tt and
                    review_r2_settle_ss, at most 0.1 %)
branch_mv           largest difference between stage 1's Cs_a/Cs_b branches and its Cf branch as stage
                    2 samples them, at 20 MS/s (row review_c1_branches, 1 mV)
==================  ==============================================================================

Results
-------
All figures are schematic simulations (no extraction), nominal devices, from
``signoff sim signoff/weipa.toml stage1 --corner tt --samples 0``.

=====================  ===============================  ======  ============  ==========  ======
condition              netlist and deck                 gain    gain_settled  settle_err  branch
                                                                              %           mV
=====================  ===============================  ======  ============  ==========  ======
tt, 1.8 V, -20 C       commit cf7edcf, former deck      2.0076                            0.70
tt, 1.8 V, 27 C        commit cf7edcf, former 4x deck           1.9935
tt, 1.8 V, 27 C        opamp rework, this deck          2.0051  2.0054        0.016       0.53
tt, 1.8 V, -20 C       opamp rework, this deck          2.0052  2.0069        0.085       0.67
=====================  ===============================  ======  ============  ==========  ======

"Opamp rework" is the opamp netlist of the drain-switched output stage as it stood during these runs
(WEIPA architecture, "Switching opamp", amended), not a finished design; the rows show that the deck
runs and what it prints. Run time on that netlist: 131 CPU-s a nominal run (75 CPU-s of it at 20 MS/s),
75 CPU-s a mismatch sample; the former 20 MS/s deck took 34 CPU-s on the netlist of commit cf7edcf.
Not run here: ss, and the stage1_gain row's mismatch samples.

With the residue read 0.5 ns before the edge and the committed cells, the clean-clone CI run of commit
59e7123 (``.ci/run``, schematic with the drawn stage extracted) gives gain 1.9954-1.9998 over the row's 20
samples, settle_err_pct 0.02593 % at tt and 0.07601 % at ss/1.62 V/-20 C, and branch_mv 0.011 mV (README,
results). ``signoff sim signoff/weipa.toml stage1 --corner tt --samples 0`` on the committed files of commit
1fbee42 reads the same 0.02593 % at tt (gain 1.9984, gain_settled 1.9990).

Failures met
------------
1. *Settled gain below 2 at tt.* With the first cut's branches the fully settled gain was 0.56 % low at
   tt (finite loop gain and parasitic capacitance at the summing node), and the 20 MS/s gain was lifted
   back by ringing (2.0036 against 1.9888): review R2's case of an overshoot that cancels a shortfall.
   Under mismatch the split branches spread the gain over 1.9875-2.0144 (note "Switching opamp: making
   the split output branches track"). The amended output stage answers both (WEIPA design review,
   S0).
2. *Settled gain moves with the time step.* On the reworked opamp at tt, 1.8 V, 27 C the 4x run's gain
   read 1.9901, 1.9918, 2.0013 and 1.9994 with step limits of 1, 0.4, 0.2 and 0.1 ns. The scatter (0.5 %)
   is five times the R2 limit. Cause: the residue was read at P2E's crossing, where stage 2's reset switch
   kicks the plates; how much of the kick the interpolated point caught depended on the step. Fix: read
   0.5 ns before the crossing. Scratch copies of the tt deck then gave 0.119983, 0.119979 and 0.119977 V
   at 0.4, 0.2 and 0.1 ns (0.005 %), against 0.11969 to 0.11999 V at the crossing. The first cut's 0.56 %
   (failure 1) was read at the crossing and may be partly this effect.
3. *Separate decks for the two clocks.* The 4x run was its own bench, run by hand, so review R2 had no
   row. Both runs are now in one deck and the difference is a figure with two rows.
