"""adc bench (command): the whole converter in one run a corner from a power-down release, at a looser
relative tolerance (converter.RELTOL, doc/cpu.rst). The input is held at +0.30 V from the release;
stages 1 and 2's step levels and the major carries' code levels follow, at typical an over-range sequence,
and then the 64-step staircase, one conversion a step at the centre of a code. Stages 1 to 3's residues and
digits are read at the next stage's sampling instant, and DOUT at every period from the release on.

Prints stair_err_lsb (the staircase's worst step after an endpoint fit), stair_worst_step, power_mw (the
macro's VDD power plus the bias input's over the staircase's conversions), gain1 and gain2, step_err_lsb
(the worst DAC step of stages 1 and 2, input-referred), carry_err_lsb (the worst carry level's error of the
input as stages 1 and 2 decode it, after the endpoint fit through the end transitions' levels) and
carry_code_err_lsb (the carry levels' codes against their ideal codes, no fit). At typical the model runs
on the same stimulus with the committed parameters of model/params/tt.params (which the model bench holds
to its block benches at typical: row params_match_typ), noise off, and the bench prints agree_lsb (the
staircase's codes), release_agree_lsb (the codes from the release to the first level), over_agree_lsb (the
over-range sequence), decoded_err_mv (stages 1 and 2's decoded input at every step and carry read), and
the same four for the ideal parameters of tests/cases/ideal.params under names ending in _ideal.

With the parameter stair_only = 1 (SIGNOFF_STAIR_ONLY, set by a row's `at`) the run holds the release level
and then goes straight to the staircase, and prints only the staircase's figures and power_mw: the row that
sets it judges the staircase alone, at a corner where the step levels need not decode.
"""
import os
from pathlib import Path

from converter import RELTOL, LATENCY, READ_BEFORE, ROOT, T, BenchError, env, main, outputs, probes, run, supply
from meas.agreement import figures, stair_gap
from meas.codes import bit, codes_at
from meas.power import supply_power_mw
from meas.staircase import centre_volts, endpoint_errors, step_codes, worst
from meas.transfer import (LSB, carry_code_errors, carry_errors, carry_levels, decoded_input, digit, stage_levels,
                           stage_steps)
from meas.wave import crossing, value_at

RELEASE = 1e-9               # power-down released 1 ns after the rising clock edge at 0
FIRST = 6                    # first level's sample period: 300 ns after the release, past the bias
RELEASE_LEVEL = 0.30         # held from the release on: stage 1's digit is +1
OVER = [0.62, 0.20, -0.62, -0.20, 0.75, -0.05, -0.75, 0.35]   # over-range at both ends between in-range levels
RESIDUE_READ = 0.5e-9        # a residue is read this far before the next stage's early phase falls
IDEAL = ROOT / "tests/cases/ideal.params"


def plan(typical, stair_only=False):
    """The input level of every period of the run from the release on, and the sample periods of each part,
    in the part's own order (steps and carries rising); with stair_only, the release level and the staircase
    alone."""
    stair = [centre_volts(c) for c in step_codes()]
    # stage 2's levels: its inner ones through stage 1's zero digit, its outer ones through stage 1's
    # outer digits, where stage 2's input is 2 * (x -+ Vref / 2)
    inner = [x / 2 for x in stage_levels()[1:3]]
    outer = [x / 2 + (0.25 if x > 0 else -0.25) for x in (stage_levels()[0], stage_levels()[3])]
    steps = stage_levels() + [outer[0], *inner, outer[1]]
    carries = [x for x, _ in carry_levels()]
    # the steps go from the release level down, then stage 2's upward, then the carries downward, so that no
    # measured level follows a jump of more than a third of full scale; the staircase's codes do not depend
    # on what came before its first step
    parts = [("release", [RELEASE_LEVEL] * FIRST, None)]
    if not stair_only:
        parts += [("steps", steps, [3, 2, 1, 0, 4, 5, 6, 7]),
                  ("carries", carries, list(range(len(carries) - 1, -1, -1)))]
        if typical:
            parts.append(("over", OVER, None))
    parts.append(("stair", stair, None))
    levels, spans = [], {}
    for name, part, order in parts:
        order = order or list(range(len(part)))
        periods = [0] * len(part)
        for k, index in enumerate(order):
            periods[index] = len(levels) + k
        levels += [part[index] for index in order]
        spans[name] = periods
    return levels, spans


def stimulus(levels):
    """Input changes, power-down, read instants and stop: each level moves in 5 ns into phi2 of the period
    before its sample, long after the sampling edge."""
    vin = [(0.0, levels[0])] + [((p - 0.5) * T + 5e-9, x) for p, x in enumerate(levels) if p]
    reads = [(p + LATENCY) * T - READ_BEFORE for p in range(len(levels))]
    return vin, [(0.0, 1), (RELEASE, 0)], reads, reads[-1] + READ_BEFORE


def stage_reads(folder, periods, vdd):
    """Stages 1 to 3's (digit, residue) of each period's sample, read just before the next stage's
    early phase falls (stage 2 samples stage 1 at the end of phi2, stage 3 samples stage 2 at the end of
    phi1 one half period later, stage 4 samples stage 3 at the end of the next phi2). The clock generator starts its phases at the first rising edge after
    the release, so period 0 takes no sample and has no reads (None)."""
    t, cols = probes(folder)
    out = [None]
    for p in periods[1:]:
        row = []
        for stage, phase, start in ((1, "p2e", (p + 0.5) * T + 5e-9), (2, "p1e", (p + 1) * T + 5e-9),
                                    (3, "p2e", (p + 1.5) * T + 5e-9)):
            at = crossing(t, cols[phase], vdd / 2, False, start) - RESIDUE_READ
            if not start < at < start + T / 2:
                raise BenchError(f"stage {stage}'s read of period {p} at {at:g} s is outside its phase")
            hi, lo = (bit(value_at(t, cols[f"d{stage}{side}"], at), vdd, f"d{stage}{side} at {at:g} s")
                      for side in "hl")
            row.append((digit(hi, lo), value_at(t, cols[f"r{stage}"], at)))
        out.append(row)
    return out


def steps_of(levels, reads):
    """gain1, gain2 and the four steps' errors in LSB at the converter's input, from the step periods."""
    first = [(x, *reads[k][0]) for k, x in enumerate(levels[:4])]
    gain1, low1, high1 = stage_steps(first)
    # stage 2's input is stage 1's residue as read
    second = [(reads[k][0][1], *reads[k][1]) for k in range(4, 8)]
    gain2, low2, high2 = stage_steps(second)
    errors = {"step1_low": low1 / LSB, "step1_high": high1 / LSB,
              "step2_low": low2 / gain1 / LSB, "step2_high": high2 / gain1 / LSB}
    return gain1, gain2, errors


def agreement(work, params_file, levels, spans, measured, reads):
    """The model's figures against the transistors' on the same stimulus, noise off."""
    from model import quiet, run_model
    codes, stages = run_model(work, quiet(params_file, work / "quiet.params"), levels, with_stages=True)
    out = {"agree_lsb": stair_gap([measured[p] for p in spans["stair"]], [codes[p] for p in spans["stair"]])}
    out.update(figures(spans, measured, reads, codes, stages))
    return out


def stair_only_flag():
    """The stair_only parameter: absent or 0 for the whole run, 1 for the staircase alone."""
    value = os.environ.get("SIGNOFF_STAIR_ONLY", "0")
    try:
        flag = float(value)
    except ValueError:
        flag = None
    if flag not in (0, 1):
        raise BenchError(f"SIGNOFF_STAIR_ONLY is {value!r}, not 0 or 1")
    return flag == 1


def write_record(work, levels, spans, codes, reads, vdd):
    """record.txt: every period's part, input, code and stages 1 to 3's reads."""
    with open(work / "record.txt", "w") as f:
        f.write(f"# adc run at {env('SIGNOFF_CORNER')}, {vdd} V, {env('SIGNOFF_TEMP')} C, written by "
                "benches/adc.py: one line a period from the release; part, input in V, code, then stages 1, 2 "
                "and 3's digit and residue in V (period 0 takes no sample: its reads are written as 0)\n")
        for p in range(len(levels)):
            name = next(name for name, span in spans.items() if p in span)
            (d1, r1), (d2, r2), (d3, r3) = reads[p] or ((0, 0.0), (0, 0.0), (0, 0.0))
            f.write(f"{p} {name} {levels[p]:.6f} {codes[p]} {d1} {r1:.6f} {d2} {r2:.6f} {d3} {r3:.6f}\n")


def body():
    from converter import deck
    from model import existing_params
    work = Path(env("SIGNOFF_DIR"))
    typical = env("SIGNOFF_CORNER") == "tt"
    vdd = float(env("SIGNOFF_VDD"))
    stair_only = stair_only_flag()
    levels, spans = plan(typical, stair_only)
    vin, pd, read_at, stop = stimulus(levels)
    title = "adc: release level and staircase" if stair_only else "adc: release, step and carry levels, staircase"
    folder = run(work / "run", deck(title, vin, pd, stop, save_probes=True, options=RELTOL))
    t, cols = outputs(folder)
    codes = codes_at(t, cols, read_at, vdd, need_valid=False)
    reads = stage_reads(folder, range(len(levels)), vdd)

    stair = spans["stair"]
    ideal, measured = step_codes(), [codes[p] for p in stair]
    errors = endpoint_errors(ideal, measured)
    err, k = worst(errors)
    # the staircase, step by step, for the datasheet's plot (tools/datasheet.py)
    with open(work / "staircase.txt", "w") as f:
        f.write("# step ideal measured error_lsb\n")
        for n, (c, m, e) in enumerate(zip(ideal, measured, errors)):
            f.write(f"{n} {c} {m} {e:+.3f}\n")
    ts, current = supply(folder)
    power = supply_power_mw(ts, current, vdd, stair[0] * T, (stair[-1] + 1) * T)
    write_record(work, levels, spans, codes, reads, vdd)
    yield "stair_err_lsb", abs(err)
    yield "stair_worst_step", k
    yield "power_mw", power
    if stair_only:
        return

    gain1, gain2, step_errors = steps_of([levels[p] for p in spans["steps"]], [reads[p] for p in spans["steps"]])
    carry, _ = carry_errors([decoded_input(reads[p][:2])[1] for p in spans["carries"]])
    carry_codes = carry_code_errors([codes[p] for p in spans["carries"]])
    yield "gain1", gain1
    yield "gain2", gain2
    yield "step_err_lsb", max(abs(e) for e in step_errors.values())
    for name, value in step_errors.items():
        yield f"{name}_lsb", value
    yield "carry_err_lsb", abs(carry)
    yield "carry_code_err_lsb", max(abs(e) for e in carry_codes)

    if typical:
        params_file = existing_params()
        model_figures = agreement(work / "model", params_file, levels, spans, codes, reads)
        ideal_figures = agreement(work / "ideal", IDEAL, levels, spans, codes, reads)
        yield from model_figures.items()
        yield from ((f"{name}_ideal", value) for name, value in ideal_figures.items())


if __name__ == "__main__":
    main(body)
