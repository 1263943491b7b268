# WEIPA — 8-bit, 20 MS/s switched-opamp pipelined ADC hard macro (SKY130)

WEIPA converts a multiplexed image-sensor column at 20 MS/s to 8 bits. It is six 1.5-bit stages and a 2-bit
flash, with one defining technique: the **switching opamp**. Each stage's two-stage Miller opamp draws current
only while it amplifies, and its output, split after one output node a side by transmission gates that carry
only their plates' charge, drives the next stage's capacitors directly: the gates are that stage's sampling
switches (after "A 10-Bit 300-MS/s Pipelined ADC With Digital Calibration and Digital Bias
Generation", Fang and Wu, Sections III and VI). The macro powers down between frames (pin PD) and flags valid
codes a fixed count of clocks after wake-up (VALID).

```
 VINP/VINN ─► sampler ─► stage 1 ─► stage 2 ─► stage 3 ─► … ─► stage 6 ─► flash (2 b)
   (bootstrapped)     │ ota_a      │ ota_a      │ ota_b            │ ota_b      │ 3 × cmp_h
                      │ mdac_a     │ mdac_a     │ mdac_b           │ mdac_b     │
                      │ 2 × cmp_q  │ 2 × cmp_q  │ 2 × cmp_q        │ 2 × cmp_q  │
                      └────────────┴─── digits (hi, lo) per stage ─┴────────────┴──► weipa_ctrl ─► DOUT[7:0], VALID
 IBIAS ─► weipa_bias (cascoded mirror tree, VCMI, off in PD)     CLK ─► weipa_clkgen (φ1, φ2, early, latch, PD-safe)
```

Leaf cells are hand-drawn xschem schematics (`xschem/`, each device with the reason for its size beside
it); the pipeline above them is hand-written SPICE
(`spice/`); the controller is synthesisable SystemVerilog (`rtl/`) and runs beside the transistors in ngspice
through d_cosim with Verilator. The real-number model (`model/`) takes its parameters from block benches at
each corner. Benches are plain ngspice decks or small commands (`benches/`), measurement code is in `meas/`,
notes and the design-review table in `doc/`.

## Blocks

| cell | what it is | notes |
|---|---|---|
| weipa_ota_a / weipa_ota_b | switching two-stage Miller opamp: folded-cascode PMOS-lvt first stage; NMOS common-source and PMOS source each reaching one output node a side through a drain power switch; outputs split by identical lvt transmission-gate units per branch (FB, CF, CA, CB, CM); Cc + Rz to the output node; switched-capacitor CMFB refreshed from VREFP/VREFN | doc/ota.rst, doc/stb.rst, doc/ota_switching.png |
| weipa_mdac_a / weipa_mdac_b | Cf = 4 / 2 units, Cs_a = Cs_b = Cf/2 of 62.5 fF MIM units with dummies; summing-node reset to VCMI; lvt reference switches by the digit | doc/bias_sampler_mdac.rst |
| weipa_sampler | bootstrapped NMOS switches, one boost circuit and three switches a side | doc/bias_sampler_mdac.rst |
| weipa_cmp_q / weipa_cmp_h | StrongARM latch with a quarter- / half-width reference pair, SR latch cleared by PD | doc/cmp_clkgen.rst |
| weipa_clkgen | non-overlapping phases, early phases, latch clocks, logic clock; PD holds every clock low | doc/cmp_clkgen.rst |
| weipa_bias | cascoded mirror tree from IBIAS, one branch an opamp, VCMI; PD opens the input | doc/bias_sampler_mdac.rst |
| weipa_stage1 | the first stage as drawn: two samplers, ota_a, mdac_a, two cmp_q, one Magic Tcl script (layout/weipa_stage1.tcl); DRC and LVS clean, extracted (C) in every bench that uses stage 1 | doc/layout.rst, doc/layout_stage1.png |
| weipa_stage_a/b, weipa_flash, weipa_core | the pipeline, hand-written SPICE; the estimated wire loads live in weipa_core | spice/ |
| weipa_ctrl | digit alignment, redundancy correction, clamp, PD synchroniser, VALID after 12 clocks | rtl/, doc/logic_flow.rst |
| weipa_model, weipa_model_macro | real-number SystemVerilog model of the converter for the sensor chip's simulations: sampler, six stages (slewing and second-order settling from the charge-shared start), flash, noise estimates, weipa_ctrl as back end; weipa_model_macro wraps it with the macro's pins and checks the operating conditions; parameters from block benches at the corner, one file a corner in model/params/ | model/, doc/model.rst, doc/model_macro.rst |

The datasheet: doc/datasheet.rst. The design review's findings and where each is tested: doc/design_review.rst. Failures met on the way and
their fixes: the notes named above and doc/integration.rst. CPU budget: doc/cpu.rst. Crossed corners (outside
CI, `make crossed`): doc/corners.rst. Further notes:

- doc/model_macro.rst: the model with the macro's pins, its operating-condition checks and how to run it
- doc/tone.rst: a near-Nyquist tone on transistors against the model and an ideal quantiser
- doc/kickback.rst: the input's charge per sample and its absolute input range
- doc/stage1_trip.rst: stage 1's comparator trip points in the converter, their cause and fix

## Results

<!-- results:begin -->
<!-- written by tools/results_table.py from the sign-off run's table; do not edit by hand -->
Run: `.ci/run` in a clean clone of commit 3f45407 (`signoff run` on signoff/weipa.toml and signoff/weipa_stage1.toml), 2026-12-21. Netlist: `schematic` = transistor-level leaf cells from their xschem schematics;
`model` = the real-number model, its parameters from block benches at the same corner (the agreement rows:
the committed typical parameter file, which params_match_typ holds to the block benches);
`stage 1 extracted` = the bench's first stage is the drawn weipa_stage1 from its extracted layout (C only),
the rest of the converter schematics; `layout` = the drawn cell alone; `configured` = the logic and flow
benches' own netlists; `not measured` rows are pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Row name | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| worst step of the 64-step staircase against the ideal code, after an endpoint fit (transistors, first stage extracted) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic | staircase_typ | schematic, stage 1 extracted |
| worst step of the 64-step staircase against the ideal code, after an endpoint fit (transistors) | at most 1.5 | 0 | LSB | tt | 0 | 0 | met on the schematic | staircase | schematic, stage 1 extracted |
| first-stage closed-loop gain, within 0.5 % of 2 (transistors) | at least 1.99, at most 2.01 | 1.9952 |  | tt temp=-20 vdd=1.62 sample 2 | 1.9952 | 1.9994 | met on the schematic | stage1_gain | schematic, stage 1 extracted |
| active supply power including the bias input, at 20 MS/s (transistors) | at most 5 | 1.8046 | mW | tt | 1.8046 | 1.8046 | met on the schematic | power | schematic, stage 1 extracted |
| power-down supply current including the bias input (transistors) | at most 10 | 1.2217 | uA | ff | 0.024781 | 1.2217 | met on the schematic | pd_current | schematic, stage 1 extracted |
| stretch: power-down current at fast, 85 C (transistors) | at most 2 | 1.2217 | uA | ff | 1.2217 | 1.2217 | met on the schematic (stretch) | pd_current_stretch | schematic, stage 1 extracted |
| clocks from power-down release to the first valid-flagged code (transistors) | at most 16 | 14 | clocks | tt | 14 | 14 | met on the schematic | wake_clocks | schematic, stage 1 extracted |
| first valid-flagged code against the settled code for the same input (transistors) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic | wake_error | schematic, stage 1 extracted |
| bias tree settles within 1 % after power-down release, inside 10 clocks (transistors) | at most 500 | 164.84 | ns | ss temp=-20 | 115.51 | 164.84 | met on the schematic | bias_startup | schematic |
| each opamp's phase margin in its amplification-phase feedback, with its real load (transistors; first stage extracted once drawn) | at least 50 | 56.239 | deg | tt temp=-20 | 56.239 | 69.741 | met on the schematic | phase_margin | schematic, stage 1 extracted |
| SNDR with a near-Nyquist tone (model, parameters from block benches at the same corner) | at least 44 | 48.164 | dB | ss temp=85 | 48.164 | 48.247 | met on the schematic | sndr | model (block benches: schematic, stage 1 extracted) |
| stretch: SNDR with a near-Nyquist tone (model) | at least 47 | 48.164 | dB | ss temp=85 | 48.164 | 48.247 | met on the schematic (stretch) | sndr_stretch | model (block benches: schematic, stage 1 extracted) |
| model code against transistor code on every staircase step | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic | model_agreement | model (committed typical parameters) against schematic, stage 1 extracted |
| failed checks of the controller's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | logic_bench | configured |
| unknown controller outputs after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | logic_reset | configured |
| routing DRC and antenna violations of the controller after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met | flow_violations | configured |
| worst setup or hold slack of the routed controller at the slow corner, 5 % derate | at least 0 | 0.6055 | ns | tt | 0.6055 | 0.6055 | met | flow_slack_slow | configured |
| worst setup or hold slack of the routed controller at the fast corner, 5 % derate | at least 0 | 0.1046 | ns | tt | 0.1046 | 0.1046 | met | flow_slack_fast | configured |
| the committed model parameter file against the parameters of this run's block benches, in tolerances by kind (gain 0.1 %, offsets 0.5 mV, swing 5 mV, times 0.05 ns, settling shape of stages 1 and 2 5 % or 0.1, that of stages 3 to 6 not held) | at most 1 | 2.0339e-06 |  | tt | 2.0339e-06 | 2.0339e-06 | met on the schematic | params_match_typ | committed model parameters against block benches on: schematic, stage 1 extracted |
| worst step of the 64-step staircase against the ideal code, after an endpoint fit, at fast, 1.98 V, -20 C (transistors, first stage extracted) | at most 1.5 | 0 | LSB | ff stair_only=1 temp=-20 | 0 | 0 | met on the schematic | staircase_ff_cold | schematic, stage 1 extracted |
| the stage comparator's upper trip point at +Vref/4 = 125 mV, within 20 mV, at the driving opamp's switched common mode (transistors) | at least 105, at most 145 | 112 | mV | ff | 112 | 127.21 | met on the schematic | review_r4_hi | schematic |
| the stage comparator's lower trip point at -Vref/4 = -125 mV, within 20 mV, at the driving opamp's switched common mode (transistors) | at least -145, at most -105 | -113.67 | mV | ff | -126.59 | -113.67 | met on the schematic | review_r4_lo | schematic |
| the non-overlap gap between the clock phases is at least 0.5 ns (transistors) | at least 0.5 | 0.6895 | ns | ff | 0.6895 | 1.192 | met on the schematic | review_nonoverlap | schematic |
| the non-overlap gap between the clock phases is at most 1.5 ns (transistors) | at most 1.5 | 1.2654 | ns | ss | 0.7061 | 1.2654 | met on the schematic | review_nonoverlap_max | schematic |
| the bootstrapped switch onto stage 1's Cf stays under 150 ohm over the input range (transistors) | at most 150 | 58.076 | ohm | ss | 52.44 | 58.076 | met on the schematic | review_r1_sampler_cf | schematic |
| the bootstrapped switches onto stage 1's Cs halves stay under 150 ohm over the input range (transistors) | at most 150 | 116.94 | ohm | ss | 105.33 | 116.94 | met on the schematic | review_r1_sampler_cs | schematic |
| the stability bench's DC point of opamp 1 lies within 10 mV of the transient's end of amplification (transistors) | at least -10, at most 10 | -3.0727 | mV | tt temp=-20 | -3.0727 | 2.9893 | met on the schematic | review_r6_op | schematic, stage 1 extracted |
| crossed corner: the bootstrapped switches onto stage 1's Cs halves stay under 150 ohm at slow, 1.62 V, 85 C (transistors) | at most 150 | 149.78 | ohm | ss temp=85 | 149.78 | 149.78 | met on the schematic | crossed_r1_sampler_cs_hot | schematic |
| crossed corner: the stability bench's DC point of opamp 1 within 10 mV of the switched run at slow, 1.98 V, -20 C (transistors) | at least -10, at most 10 | -9.2476 | mV | ss vdd=1.98 | -9.2476 | -9.2476 | met on the schematic | crossed_r6_op_hiv | schematic, stage 1 extracted |
| stage 1's split output branches agree within 1 mV when stage 2 samples them (transistors) | at most 1 | 0.010018 | mV | ss temp=-20 | 0.010018 | 0.010018 | met on the schematic | review_c1_branches | schematic, stage 1 extracted |
| first-stage closed-loop gain within 0.5 % of 2 at typical without mismatch (transistors, first stage extracted) | at least 1.99, at most 2.01 | 1.9985 |  | tt | 1.9985 | 1.9985 | met on the schematic | stage1_gain_typ | schematic, stage 1 extracted |
| stage 1's 20 MS/s gain within 0.1 % of its fully settled gain (transistors) | at most 0.1 | 0.025429 | % | tt | 0.025429 | 0.025429 | met on the schematic | review_r2_settle_tt | schematic, stage 1 extracted |
| stage 1's 20 MS/s gain within 0.1 % of its fully settled gain (transistors) | at most 0.1 | 0.053888 | % | ss temp=-20 | 0.053888 | 0.053888 | met on the schematic | review_r2_settle_ss | schematic, stage 1 extracted |
| SNDR with a near-Nyquist tone at slow, 1.62 V, -20 C (model, parameters from block benches at the same corner) | at least 44 | 48.247 | dB | ss temp=-20 | 48.247 | 48.247 | met on the schematic | sndr_cold | model (block benches: schematic, stage 1 extracted) |
| stages 1 and 2's DAC steps from their residues on either side of each decision point: the worst step's error referred to the input (transistors) | at most 0.25 | 0.092393 | LSB | ss | 0.074767 | 0.092393 | met on the schematic | step_error | schematic, stage 1 extracted |
| the major carries (63/64, 127/128, 191/192): the input as stages 1 and 2 decode it at levels a quarter LSB either side, after the endpoint fit through the end transitions' levels (transistors) | at most 0.5 | 0.13479 | LSB | ss | 0.05743 | 0.13479 | met on the schematic | carry_error | schematic, stage 1 extracted |
| the input as stages 1 and 2 decode it (d * Vref / 2 + r / 2 through each), model against transistors at every step and carry read; ideal parameters score 0.41 mV | at most 0.35 | 0.20727 | mV | tt | 0.20727 | 0.20727 | met on the schematic | decoded_agreement | model (committed typical parameters) against schematic, stage 1 extracted |
| over-range inputs (+-0.62 and +-0.75 V) alternating with in-range levels: the codes, and stages 1 to 3's residues referred to the input, model against transistors; ideal parameters score 24.6 LSB | at most 1 | 0.28162 | LSB | tt | 0.28162 | 0.28162 | met on the schematic | over_agreement | model (committed typical parameters) against schematic, stage 1 extracted |
| the codes from the power-down release to the first level, model against transistors, two codes still settling agreeing; ideal parameters score 3 LSB | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic | release_agreement | model (committed typical parameters) against schematic, stage 1 extracted |
| the committed model parameter file against the parameters of this run's block benches, in tolerances by kind (gain 0.1 %, offsets 0.5 mV, swing 5 mV, times 0.05 ns, settling shape of stages 1 and 2 5 % or 0.1, that of stages 3 to 6 not held) | at most 1 | 2.2671e-06 |  | ss temp=-20 | 2.0705e-06 | 2.2671e-06 | met on the schematic | params_match | committed model parameters against block benches on: schematic, stage 1 extracted |

Drawn first stage (`signoff run signoff/weipa_stage1.toml`, same run, verdict PASS): DRC and LVS as
judged there, area 58,734 um2, extracted wiring capacitance 2,798 fF.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stage 1's opamp phase margin in its amplification-phase feedback, differential and common-mode loops, with its extracted load | at least 50 | 56.873 | deg | ff temp=85 | 56.873 | 64.679 | met |
<!-- results:end -->

Verdict of that run: **SIGNOFF PASS** for signoff/weipa.toml and for the drawn first stage
(signoff/weipa_stage1.toml). Every row is met: the transistor rows at tt, ss and ff with the first stage drawn
and extracted in every bench that uses it (stage1, stb, adc, wake, and the model's block benches); the
staircase at fast, 1.98 V, -20 C at 0 LSB (row staircase_ff_cold); below one LSB on transistors, stages 1 and
2's worst DAC step 0.092 LSB and the worst major carry 0.135 LSB (both at ss, against 0.25 and 0.5); the
model's SNDR at ss at both temperature ends (48.25 and 48.16 dB; stretch 47 dB met); the model with the
committed typical parameters against the transistors at tt, noise off: 0 LSB on every staircase step,
0.207 mV on the decoded stage values, 0.28 LSB over the over-range sequence and 0 LSB from the release; the
committed parameter files off the block benches at tt and at ss at both temperatures by at most 2.3e-6 of
their tolerances; and the controller's self-checking bench (0 failures of 1679 checks). The planted faults
are caught: two in circuits (the capacitor-ratio slip on stage1_gain_typ, gain 2.663, and on the model's SNDR
at its cold end, 40.2 dB; the quarter Miller capacitor on the drawn stage's margin), one in the layout and
two in the logic. The drawn first stage is 58,734 um2; the rest of the macro is not drawn, so no whole-macro
area exists (signoff/pending). CI took 3024 s (50:24) of wall time and 240.3 CPU-minutes in this clean clone
on 8 cores, over the 30-minute aim and the 200 CPU-minute bound (signoff/pending, row ci_wall; doc/cpu.rst).
The datasheet (doc/datasheet.rst) comes from the same run. Records too long for CI and review R8:
doc/model.rst; the tone on transistors: doc/tone.rst; the input's charge per sample: doc/kickback.rst;
crossed corners: doc/corners.rst.

## Set-up and use

Two commands, on a fresh machine of this project's kind (the EDA tools come with the machine image; these
install the Debian and PyPI packages the project uses, build every netlist and the controller's library):

```
make signoff     # the main job: builds everything, then `signoff run` on each configuration in signoff/
make test        # builds everything and passes the tests (pytest)
```

`.ci/run` runs both and prints `signoff/pending`. While designing, one bench at one corner:
`signoff sim signoff/weipa.toml BENCH --corner tt`.
Records too long for CI are make targets whose results are written down in doc/:

- `make model-long`: the model's fine ramp and long spectrum, and review R8 against the transistors (doc/model.rst)
- `make crossed`: each block's shortest bench at the crossed corners (doc/corners.rst)
- `make tone`: a near-Nyquist tone on the whole converter at ss, 1.62 V, -20 C, against the model and an ideal
  quantiser; `make tone-model` reruns the comparison on the saved codes (doc/tone.rst)
- `make kickback`: stage 1 on its input pins at ff and tt, the charge per sample and the absolute input range
  (doc/kickback.rst)

`make params` writes the model's parameter files (model/params/) from the block benches at each corner.
`make datasheet RUN="..."` writes the datasheet's tables and plots from a sign-off run.

This project needs the sign-off tool **`signoff`** (on the machine image). Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
with its figure and reason; parts not built yet stand there too.

## Using the model

The sensor chip simulates with `weipa_model_macro`, which has the macro's pins. From the top of this
repository a bench `my_bench.sv` around it runs in Icarus with

```
iverilog -g2012 -f model/weipa_model.f my_bench.sv && vvp a.out
```

The parameter files of the corners (tt, ss at -20 C and 85 C, ff) are under model/params/, and an instance
reads one through its PARAMS parameter or the plusarg `+weipa_params=FILE`. The Verilator command, the pin
table and the operating-condition checks are in doc/model_macro.rst, and the datasheet's section
"Real-number model" gives what the model holds and what it leaves out.
