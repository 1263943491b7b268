Stage-1 gain and its settling (review R2)
=========================================

Bench ``stage1`` (benches/stage1.sp with benches/stage1_body.inc): bias, clock generator and both
bootstrapped samplers feed stage 1, loaded by stage 2 and stage 3's capacitors. The input alternates
+60 mV / -60 mV differential (digit 0 both ways) through 200 ohm a side; the residue is read on stage 2's
Cf plates as P2E falls, and gain = residue step / input step over four conversions. The bench also prints
branch_mv (review case C1): the largest difference between stage 1's Cs_a/Cs_b branches and its Cf branch
at the same instants.

``make stage1-4x`` runs the same circuit with a 4x longer clock (5 MS/s): its residue has settled fully, so
the difference is the settling error of the 20 MS/s phase.

All figures from the schematic (no extraction), nominal devices unless said:

=====================================  ==========  ===========  ========================================
condition                              gain        gain_4x      run
=====================================  ==========  ===========  ========================================
tt, 1.8 V, 27 C                        2.0036      1.9888       ``signoff sim ... stage1 --corner tt
                                                                --samples 0``; ``make stage1-4x``
ss, 1.62 V, -20 C                      2.0029                   ``signoff sim ... stage1 --corner ss``
ss, 1.62 V, -20 C, 10 mismatch seeds   1.960-2.057 (sigma 0.029) ``signoff sim ... stage1 --corner ss``
ss, 1.62 V, 85 C, 10 mismatch seeds    1.980-2.043 (sigma 0.019) (the row's samples, run at ss)
=====================================  ==========  ===========  ========================================

Reading: at 20 MS/s the residue is 0.74 % above the fully settled one (2.0036 against 1.9888): the
two-pole loop (phase margin 62-67 deg at tt, doc/stb.rst) still rings above its final value at the early
edge, as review R2 feared, and here it happens to offset the settled gain's 0.56 % shortfall (finite loop
gain and parasitic capacitance at the summing node). Neither is a margin to rely on. The spread under
mismatch is larger still: the split output branches (review case C1) differ by 14-42 mV under mismatch,
and the gain read on the Cf branch moves with them. The row stage1_gain is unmet and pending; the
attempts on it are recorded in doc/attempts_branches.rst.
