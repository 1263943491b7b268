# WEIPA — 8-bit, 20 MS/s switched-opamp pipelined ADC hard macro (SKY130)

WEIPA converts a multiplexed image-sensor column at 20 MS/s to 8 bits. It is six 1.5-bit stages and a 2-bit
flash, with one defining technique: the **switching opamp**. Each stage's two-stage Miller opamp draws current
only while it amplifies, and its output stage is split into branches whose power switches are the next
stage's sampling switches (after "A 10-Bit 300-MS/s Pipelined ADC With Digital Calibration and Digital Bias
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

Leaf cells are xschem schematics (`xschem/`, written from the device tables in `xschem/src/` by
`tools/mksch.py`, each device with the reason for its size); the pipeline above them is hand-written SPICE
(`spice/`); the controller is synthesisable SystemVerilog (`rtl/`) and runs beside the transistors in ngspice
through d_cosim with Verilator. Benches are plain ngspice decks or small commands (`benches/`), measurement
code is in `meas/`, notes and the design-review table in `doc/`.

## Blocks

| cell | what it is | notes |
|---|---|---|
| weipa_ota_a / weipa_ota_b | switching two-stage Miller opamp: folded-cascode PMOS-lvt first stage, NMOS common-source output joined through per-branch lvt power switches (six branches a side), Cc + Rz on its own branch, switched-capacitor CMFB refreshed from VREFP/VREFN | doc/ota.rst, doc/stb.rst |
| weipa_mdac_a / weipa_mdac_b | Cf = 4 / 2 units, Cs_a = Cs_b = Cf/2 of 62.5 fF MIM units with dummies; summing-node reset to VCMI; lvt reference switches by the digit | doc/bias_sampler_mdac.rst |
| weipa_sampler | bootstrapped NMOS switches, one boost circuit and three switches a side | doc/bias_sampler_mdac.rst |
| weipa_cmp_q / weipa_cmp_h | StrongARM latch with a quarter- / half-width reference pair, SR latch cleared by PD | doc/cmp_clkgen.rst |
| weipa_clkgen | non-overlapping phases, early phases, latch clocks, logic clock; PD holds every clock low | doc/cmp_clkgen.rst |
| weipa_bias | cascoded mirror tree from IBIAS, one branch an opamp, VCMI; PD opens the input | doc/bias_sampler_mdac.rst |
| weipa_stage_a/b, weipa_flash, weipa_core | the pipeline, hand-written SPICE | spice/ |
| weipa_ctrl | digit alignment, redundancy correction, clamp, PD synchroniser, VALID after 12 clocks | rtl/, doc/logic_flow.rst |

The design review's findings and where each is tested: doc/design_review.rst. Failures met on the way and
their fixes: the notes named above and doc/integration.rst. CPU budget: doc/cpu.rst.

## Results

<!-- results:begin -->
(no run recorded yet)
<!-- results:end -->

## Set-up and use

Two commands, on a fresh machine of this project's kind (the EDA tools come with the machine image; these
install the Debian and PyPI packages the project uses, build every netlist and the controller's library):

```
make signoff     # the main job: builds everything, then `signoff run` on each configuration in signoff/
make test        # builds everything and passes the tests (pytest)
```

`.ci/run` runs both and prints `signoff/pending`. While designing, one bench at one corner:
`signoff sim signoff/weipa.toml BENCH --corner tt`.

This project needs the sign-off tool **`signoff`** (on the machine image). Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
with its figure and reason; parts not built yet stand there too.
