"""model bench (command): the model's parameters from block benches at this corner, then the model on a
coherent near-Nyquist tone. Prints sndr_db and the fitted parameters.

Block benches: stages 1 to 3 amplifying four samples (benches/model_stages.sp), the comparators' trip
points at the opamps' switched common mode (the cmp_trip decks) and the opamps' noise in their
amplification phase (benches/model_noise.sp). Stages 4 to 6 are the cell of stage 3 and take its
parameters; stage 6's lighter load (the flash) is not simulated apart.
"""
import subprocess
from pathlib import Path

import numpy as np

from converter import ROOT, T, BenchError, env, main, need, run_deck
from meas.settling import fit, gain_offset
from meas.sndr import coherent_cycles, sndr_db, spectrum_dbfs
from meas.codes import bit
from meas.transfer import digit
from meas.wave import crossing, read_wrdata, value_at

MODEL = ROOT / "build/model/weipa_model_run"
VREF = 0.5
SAMPLES = {5: 0.025, 6: -0.025, 7: 0.4875, 8: -0.4875}   # model_stages.sp's inputs, by sample period
GUESS = {"rho": 0.4, "kappa": 0.8, "ton": 3e-9, "sr": 2e8, "wn": 6e8, "zeta": 0.7}
READ_BEFORE = 0.5e-9         # a residue is read this far before its sampling phase falls
CLOSE_AFTER = 1.0e-9         # the fit starts this long after the amplification phase rises, past its kick
LATENCY = 5                  # the code of the sample held in period k is on the codes file's line k + 5
RECORD = 4096
TONE_DBFS = -1.0
SEED = 1


def stage_windows(folder):
    """Each stage's amplification windows from model_stages.sp: [(t from the edge, residue, the plate's
    voltage at the edge)] by stage, each window's read value and digit, and the mean delay from a clock edge
    to the sampling instant."""
    names = ["clk", "p1", "p2", "p1e", "p2e", "r1", "r2", "r3", "d1h", "d1l", "d2h", "d2l", "d3h", "d3l"]
    times, cols = read_wrdata(folder / "stages.txt", names)
    t = np.array(times)
    vdd = float(env("SIGNOFF_VDD"))
    windows = {1: [], 2: [], 3: []}
    reads = {1: [], 2: [], 3: []}
    digits = {1: [], 2: [], 3: []}
    delays = []
    for k in SAMPLES:
        # stage 1 amplifies after CLK falls in period k, stage 2 after it rises at k+1, stage 3 after it falls
        plan = [(1, (k + 0.5) * T, False, "p2"), (2, (k + 1) * T, True, "p1"), (3, (k + 1.5) * T, False, "p2")]
        for stage, nominal, rising, phase in plan:
            start = crossing(times, cols["clk"], vdd / 2, rising, nominal - 2e-9)
            closed = crossing(times, cols[phase], vdd / 2, True, start) + CLOSE_AFTER
            read = crossing(times, cols[phase + "e"], vdd / 2, False, start + 5e-9) - READ_BEFORE
            if not start < closed < read < start + T:
                raise BenchError(f"{folder}: stage {stage}'s window {start:g}..{read:g} s is not a half period")
            # the plate holds the next stage's last output until the phase's switches close
            inside = (t >= closed) & (t <= read)
            previous = value_at(times, cols[f"r{stage}"], start)
            windows[stage].append((t[inside] - start, np.array(cols[f"r{stage}"])[inside], previous))
            reads[stage].append(value_at(times, cols[f"r{stage}"], read))
            # the digit latched as the window opened, still held by the comparators' SR latches
            hi, lo = (bit(value_at(times, cols[f"d{stage}{side}"], read), vdd, f"d{stage}{side} at {read:g} s")
                      for side in "hl")
            digits[stage].append(hi + lo - 1)
            delays.append(read - start - T / 2)
    return windows, reads, digits, float(np.mean(delays))


def stage_parameters(work):
    """Each stage's gain and offset from its settled outputs, and its settling fitted to its waveforms.

    The outputs are read at the next stage's sampling instant, where the 20 MS/s residue has settled to
    within 0.1 % (review R2), so they serve as the targets of the settling fit and the model settles to them.
    """
    run_deck(work / "stages", "model_stages.sp")
    windows, reads, digits, t_sample = stage_windows(work / "stages")
    params = {"t_sample": t_sample}
    inputs = {1: list(SAMPLES.values()), 2: reads[1], 3: reads[2]}
    figures = []
    for stage in (1, 2, 3):
        shapes = [(t, v, target, previous) for (t, v, previous), target in zip(windows[stage], reads[stage])]
        values, rms, converged = fit(shapes, GUESS)
        # samples 5 and 6, less their digits' reference steps (both digits are 0 in a sound converter)
        steps = [x - d * VREF / 2 for x, d in zip(inputs[stage][:2], digits[stage][:2])]
        gain, vos = gain_offset(steps, reads[stage][:2])
        values.update(gain=gain, vos=vos)
        for j in ([stage] if stage < 3 else [3, 4, 5, 6]):
            params.update({f"{name}{j}": value for name, value in values.items()})
        figures += [(f"fit_rms_mv_{stage}", 1000 * rms), (f"fit_converged_{stage}", int(converged))]
    return params, figures


def comparator_offsets(work):
    names = ["cm_a", "cm_b"]
    cm_a, cm_b = need(run_deck(work / "cm", "cmp_trip_cm.sp"), names, work / "cm")
    # a ramp six times as steep as the cmp_trip bench's: the trip points to 12 mV (stages) and 24 mV (flash),
    # which is 0.1 LSB at the input for the flash and inside the stages' redundancy
    trips = run_deck(work / "trip", "cmp_trip.sp", f".param cma={cm_a:.6f} cmb={cm_b:.6f} tr0=0.1u tr1=0.6u")
    hi_a, lo_a, hi_b, lo_b, fhi, fmid, flo = [v / 1000 for v in need(
        trips, ["hi_a", "lo_a", "hi_b", "lo_b", "fhi_mv", "fmid_mv", "flo_mv"], work / "trip")]
    params = {"os_f0": flo + VREF / 2, "os_f1": fmid, "os_f2": fhi - VREF / 2}
    for j in range(1, 7):
        hi, lo = (hi_a, lo_a) if j <= 2 else (hi_b, lo_b)
        params.update({f"os_hi{j}": hi - VREF / 4, f"os_lo{j}": lo + VREF / 4})
    return params


def noise(work):
    figures = run_deck(work / "noise", "model_noise.sp")
    vn_s, out_a, out_b = need(figures, ["vn_s_uv", "vn_a_out_uv", "vn_b_out_uv"], work / "noise")
    # the opamps' output noise on the next stage's plates, referred to the stage input by the gain of 2
    params = {"vn_s": vn_s * 1e-6}
    params.update({f"vn{j}": (out_a if j <= 2 else out_b) * 1e-6 / 2 for j in range(1, 7)})
    return params


def parameters(work):
    """Every parameter of the model at this corner, from its block benches run one after another."""
    work.mkdir(parents=True, exist_ok=True)
    params, figures = stage_parameters(work)
    params.update(comparator_offsets(work))
    params.update(noise(work))
    params.update(seed=SEED)
    with open(work / "model.params", "w") as f:
        f.write(f"# model parameters at {env('SIGNOFF_CORNER')}, {env('SIGNOFF_VDD')} V, {env('SIGNOFF_TEMP')} C\n")
        for name, value in params.items():
            f.write(f"{name} {value:.9g}\n")
    return work / "model.params", params, figures


NOISE = ["vn_s"] + [f"vn{j}" for j in range(1, 7)]


def quiet(params_file, out):
    """A copy of a parameter file with every noise estimate at 0, for comparisons with the transistors."""
    lines = []
    for line in Path(params_file).read_text().split("\n"):
        words = line.split()
        lines.append(f"{words[0]} 0" if words and words[0] in NOISE else line)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def run_model(folder, params_file, levels, with_stages=False):
    """Codes of the model for one held input level a period, released from power-down 1 ns into period 0:
    the code of each period's sample; with_stages, also stages 1 and 2's ((digit, residue), (digit,
    residue)) of each period's sample."""
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing: run 'make model' first")
    folder.mkdir(parents=True, exist_ok=True)
    periods = len(levels) + LATENCY + 1
    with open(folder / "stimulus.txt", "w") as f:
        for n in range(periods):
            f.write(f"{levels[min(n, len(levels) - 1)]:.9f} 0\n")
    extra = [f"+stages={folder / 'stages.txt'}"] if with_stages else []
    done = subprocess.run([str(MODEL), f"+weipa_params={params_file}", f"+stimulus={folder / 'stimulus.txt'}",
                           f"+codes={folder / 'codes.txt'}", *extra], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{folder}: the model failed (exit {done.returncode})")
    rows = {}
    for line in (folder / "codes.txt").read_text().split("\n"):
        if line.strip():
            n, code, _valid = (int(word) for word in line.split())
            rows[n] = code
    missing = [k + LATENCY for k in range(len(levels)) if k + LATENCY not in rows]
    if missing:
        raise BenchError(f"{folder}: the model wrote no code for periods {missing[:5]}")
    codes = [rows[k + LATENCY] for k in range(len(levels))]
    if not with_stages:
        return codes
    stages = {}
    for line in (folder / "stages.txt").read_text().split("\n"):
        words = line.split()
        if words:
            if len(words) != 7:
                raise BenchError(f"{folder}: garbled stages line {line!r}")
            stages[int(words[0])] = (digit(int(words[1]), int(words[2])), float(words[3]),
                                     digit(int(words[4]), int(words[5])), float(words[6]))
    missing = [k for k in range(len(levels) + 1) if k not in stages]
    if missing:
        raise BenchError(f"{folder}: the model wrote no stage values for periods {missing[:5]}")
    return codes, [((stages[k][0], stages[k][1]), (stages[k + 1][2], stages[k + 1][3])) for k in range(len(levels))]


def body():
    work = Path(env("SIGNOFF_DIR"))
    params_file, params, figures = parameters(work / "blocks")
    cycles = coherent_cycles(RECORD)
    amplitude = VREF * 10 ** (TONE_DBFS / 20)
    first = 16        # settled periods after the release before the record starts
    levels = [amplitude * np.sin(2 * np.pi * cycles * (k - first + 0.5) / RECORD) for k in range(first + RECORD)]
    codes = run_model(work / "tone", params_file, levels)[first:]
    sndr = sndr_db(codes, cycles)
    with open(work / "spectrum.txt", "w") as f:
        f.write(f"# model at {env('SIGNOFF_CORNER')}: {RECORD} samples, {cycles} cycles, {TONE_DBFS} dBFS\n")
        f.write("# bin frequency_hz dbfs\n")
        for k, level in enumerate(spectrum_dbfs(codes)):
            f.write(f"{k} {k / (RECORD * T):.6g} {level:.3f}\n")
    yield "sndr_db", sndr
    yield "tone_hz", cycles / (RECORD * T)
    for name in ("gain1", "gain2", "gain3", "vos1", "ton1", "sr1", "wn1", "zeta1", "rho1", "kappa1", "t_sample",
                 "vn_s", "vn1", "vn3"):
        yield name, params[name]
    yield from figures


if __name__ == "__main__":
    main(body)
