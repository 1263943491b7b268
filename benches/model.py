"""model bench (command): the model's parameters from block benches at this corner, then the model on a
coherent near-Nyquist tone. Prints sndr_db and the fitted parameters.

Block benches: the pipeline from a power-down release through over-range samples, a tracking ramp and
four samples that every stage amplifies (benches/model_stages.sp: each stage loaded by the next stage,
stage 6 by the flash), the comparators' trip points at the opamps' switched common mode (the cmp_trip
decks) and the opamps' noise in their amplification phase (benches/model_noise.sp).
"""
import subprocess
from pathlib import Path

import numpy as np

from converter import ROOT, T, BenchError, env, main, need, run_deck
from meas.settling import fit, gain_offset
from meas.sndr import coherent_cycles, sndr_db, spectrum_dbfs
from meas.codes import bit
from meas.params import drift, read_params
from meas.tracking import lag
from meas.transfer import digit
from meas.wave import crossing, read_wrdata, value_at

MODEL = ROOT / "build/model/weipa_model_run"
VREF = 0.5
# model_stages.sp's samples by period: the first two after the release (the clock generator starts its phases at
# the first rising edge after the release, so period 0 takes no sample), the over-range pair, the tracking
# ramp's and the four that the settling fit takes
RELEASE_SAMPLES = {1: 0.30, 2: 0.30}
SWING = {3: 0.95, 5: -0.95}
RAMP = (4, 4e-9, 16e-9, 0.30)     # sample 4's level is reached by a ramp inside its own tracking phase
SAMPLES = {7: 0.025, 8: -0.025, 9: 0.4875, 10: -0.4875}
SWING_MARGIN = 0.05          # a stage is at its swing where its target lies this far beyond its output
STAGES = range(1, 7)
GUESS = {"rho": 0.4, "kappa": 0.8, "ton": 3e-9, "sr": 2e8, "wn": 6e8, "zeta": 0.7}
READ_BEFORE = 0.5e-9         # a residue is read this far before its sampling phase falls
CLOSE_AFTER = 1.0e-9         # the fit starts this long after the amplification phase rises, past its kick
LATENCY = 5                  # the code of the sample held in period k is on the codes file's line k + 5
RECORD = 4096
TONE_DBFS = -1.0
SEED = 1
RELEASE_AT = 1.5e-9          # model_stages.sp's PD falls from 1 to 2 ns
WAVES = (["clk", "p1", "p2", "p1e", "p2e", "l1", "source", "plate"] + [f"r{j}" for j in STAGES]
         + [f"d{j}{side}" for j in STAGES for side in "hl"])


def stage_windows(folder):
    """Each stage's amplification window of every sample of model_stages.sp: by stage and sample, (t from
    the edge, residue, the plate's voltage at the edge, read value, digit), and the mean delay from a clock
    edge to the next stage's sampling instant."""
    times, cols = read_wrdata(folder / "stages.txt", WAVES)
    t = np.array(times)
    vdd = float(env("SIGNOFF_VDD"))
    windows = {j: {} for j in STAGES}
    delays = []
    for k in list(RELEASE_SAMPLES) + list(SWING) + [RAMP[0]] + list(SAMPLES):
        for j in STAGES:
            # stage j of sample k amplifies from (k + 0.5 + (j - 1) / 2) T: odd stages after CLK falls in
            # phi2, even stages after it rises in phi1; the next stage samples until that phase's early fall
            nominal = (k + 0.5 + (j - 1) / 2) * T
            rising = j % 2 == 0
            phase = "p1" if rising else "p2"
            start = crossing(times, cols["clk"], vdd / 2, rising, nominal - 2e-9)
            closed = crossing(times, cols[phase], vdd / 2, True, start) + CLOSE_AFTER
            read = crossing(times, cols[phase + "e"], vdd / 2, False, start + 5e-9) - READ_BEFORE
            if not start < closed < read < start + T:
                raise BenchError(f"{folder}: stage {j}'s window {start:g}..{read:g} s is not a half period")
            inside = (t >= closed) & (t <= read)
            hi, lo = (bit(value_at(times, cols[f"d{j}{side}"], read), vdd, f"d{j}{side} at {read:g} s")
                      for side in "hl")
            windows[j][k] = (t[inside] - start, np.array(cols[f"r{j}"])[inside], value_at(times, cols[f"r{j}"], start),
                             value_at(times, cols[f"r{j}"], read), digit(hi, lo))
            if k in SAMPLES:
                delays.append(read - start - T / 2)
    return times, cols, windows, float(np.mean(delays))


def front_end(times, cols):
    """The sampler's tracking lag behind the source, its sampling instant and stage 1's latch instant,
    both after CLK falls."""
    vdd = float(env("SIGNOFF_VDD"))
    k, ramp_from, ramp_to, _ = RAMP
    tau = lag(times, cols["source"], cols["plate"], k * T + ramp_from + 2e-9, k * T + ramp_to - 2e-9)
    holds, latches = [], []
    for k in SAMPLES:
        fall = crossing(times, cols["clk"], vdd / 2, False, (k + 0.5) * T - 2e-9)
        holds.append(crossing(times, cols["p1e"], vdd / 2, False, fall - 5e-9) - fall)
        latches.append(crossing(times, cols["l1"], vdd / 2, True, fall - 5e-9) - fall)
    return {"tau_s": tau, "t_hold": float(np.mean(holds)), "t_latch": float(np.mean(latches))}


def stage_parameters(work):
    """Each stage's gain and offset from its settled outputs, its settling fitted to its waveforms, and the
    swing it reaches at the over-range samples.

    The outputs are read at the next stage's sampling instant, where the 20 MS/s residue has settled to
    within 0.1 % (the stage1 bench's settling rows), so they serve as the targets of the settling fit and the model settles to them.
    """
    run_deck(work / "stages", "model_stages.sp")
    times, cols, windows, t_sample = stage_windows(work / "stages")
    params = {"t_sample": t_sample}
    params.update(front_end(times, cols))
    figures = []
    for j in STAGES:
        fitted = [windows[j][k] for k in SAMPLES]
        values, rms, converged = fit([(t, v, read, previous) for t, v, previous, read, _ in fitted], GUESS)
        # the stage's input: the sample's level for stage 1, the stage before's read for the others
        inputs = list(SAMPLES.values()) if j == 1 else [windows[j - 1][k][3] for k in SAMPLES]
        # the four samples less their digits' reference steps, spanning the residue's range
        steps = [x - w[4] * VREF / 2 for x, w in zip(inputs, fitted)]
        gain, vos = gain_offset(steps, [w[3] for w in fitted])
        values.update(gain=gain, vos=vos)
        params.update({f"{name}{j}": value for name, value in values.items()})
        # at the over-range samples stages 2 to 6 sit at their swing, their targets far beyond it
        swing = []
        for k in SWING:
            x = SWING[k] if j == 1 else windows[j - 1][k][3]
            _, _, _, read, d = windows[j][k]
            target = gain * (x - d * VREF / 2 - vos)
            if j > 1 and not abs(target) > abs(read) + SWING_MARGIN:
                raise BenchError(f"stage {j} is not at its swing at sample {k}: target {target:g} V, output {read:g} V")
            swing.append(read)
        params.update({f"swing_hi{j}": swing[0], f"swing_lo{j}": swing[1]})
        figures += [(f"swing_hi_v_{j}", swing[0]), (f"swing_lo_v_{j}", swing[1])]
        figures += [(f"fit_rms_mv_{j}", 1000 * rms), (f"fit_converged_{j}", int(converged))]
    # stage 1 stays inside its swing at every input the sampler takes: it takes the swing of stage 2, the
    # same opamp
    params.update(swing_hi1=params["swing_hi2"], swing_lo1=params["swing_lo2"])
    return params, figures, windows


def release_parameters(windows, params):
    """bias_delay and bias_tau: the opamps' current after a release, chosen on a grid so that the model's
    stages 1 and 2 reach the residues that the transistors reach at the release's samples."""
    from meas.settling import residue

    cases = []
    for j in (1, 2):
        g, vos = params[f"gain{j}"], params[f"vos{j}"]
        for k in RELEASE_SAMPLES:
            x = RELEASE_SAMPLES[k] if j == 1 else windows[1][k][3]
            _, _, previous, read, d = windows[j][k]
            edge = (k + 0.5 + (j - 1) / 2) * T
            cases.append((j, g * (x - d * VREF / 2 - vos), previous, read, edge))

    def error(delay, tau):
        out = []
        for j, target, previous, read, edge in cases:
            t_read = T / 2 + params["t_sample"]
            age = edge + (t_read - params[f"ton{j}"]) / 2 - RELEASE_AT - delay
            drive = 0.0 if age <= 0 else 1.0 - np.exp(-age / tau)
            start = params[f"rho{j}"] * target + params[f"kappa{j}"] * previous
            model = start if drive <= 0 else residue(
                [t_read], target, previous, params[f"rho{j}"], params[f"kappa{j}"], params[f"ton{j}"],
                params[f"sr{j}"] * drive, params[f"wn{j}"] * np.sqrt(drive), params[f"zeta{j}"])[0]
            out.append(model - read)
        return float(np.sqrt(np.mean(np.square(out))))

    grid = [(error(delay, tau), delay, tau) for delay in np.arange(0.0, 200e-9, 2.5e-9)
            for tau in (1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 40e-9, 80e-9)]
    rms, delay, tau = min(grid)
    return {"bias_delay": delay, "bias_tau": tau}, [("release_fit_rms_mv", 1000 * rms)]


def comparator_offsets(work):
    names = ["cm_a", "cm_b"]
    cm_a, cm_b = need(run_deck(work / "cm", "cmp_trip_cm.sp"), names, work / "cm")
    # a ramp six times as steep as the cmp_trip bench's: the trip points to 12 mV (stages) and 24 mV (flash),
    # which is 0.1 LSB at the input for the flash and inside the stages' redundancy
    trips = run_deck(work / "trip", "cmp_trip.sp",
                     f".param cma={cm_a:.6f} cmb={cm_b:.6f} hs=0.06 hf=0.12 tr0=0.1u tr1=0.6u")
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
    """Every parameter of the model at this corner, from its three block benches run one after another (the
    sign-off runs as many benches at once as there are cores, so a bench starts one ngspice run at a time)."""
    work.mkdir(parents=True, exist_ok=True)
    params, figures, windows = stage_parameters(work)
    params.update(comparator_offsets(work))
    params.update(noise(work))
    release, release_figures = release_parameters(windows, params)
    params.update(release)
    figures += release_figures
    params.update(seed=SEED)
    write_params(work / "model.params", params,
                 f"model parameters at {env('SIGNOFF_CORNER')}, {env('SIGNOFF_VDD')} V, {env('SIGNOFF_TEMP')} C")
    return work / "model.params", params, figures


def write_params(path, params, *header):
    with open(path, "w") as f:
        f.writelines(f"# {line}\n" for line in header)
        f.writelines(f"{name} {value:.9g}\n" for name, value in params.items())


def committed_params():
    """The committed parameter file of this corner and temperature under model/params/."""
    corner, temp = env("SIGNOFF_CORNER"), float(env("SIGNOFF_TEMP"))
    name = corner if corner in ("tt", "ff") else f"{corner}_{'m' if temp < 0 else ''}{abs(temp):g}"
    return ROOT / "model/params" / f"{name}.params"


def existing_params():
    """committed_params(), which must exist."""
    path = committed_params()
    if not path.exists():
        raise BenchError(f"{path} is missing: run 'make params'")
    return path


def params_drift(params):
    """How far this run's parameters lie from the committed file's, in tolerances (meas.params)."""
    return drift(read_params(existing_params()), {name: float(value) for name, value in params.items()})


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
    the code of each period's sample; with_stages, also stages 1 to 3's ((digit, residue), (digit,
    residue), (digit, residue)) for each period's sample."""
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
            if len(words) != 10:
                raise BenchError(f"{folder}: garbled stages line {line!r}")
            stages[int(words[0])] = [(digit(int(words[3 * k + 1]), int(words[3 * k + 2])), float(words[3 * k + 3]))
                                     for k in range(3)]
    missing = [k for k in range(len(levels) + 1) if k not in stages]
    if missing:
        raise BenchError(f"{folder}: the model wrote no stage values for periods {missing[:5]}")
    return codes, [(stages[k][0], stages[k + 1][1], stages[k + 1][2]) for k in range(len(levels))]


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
    worst_ratio, worst_name = params_drift(params)
    yield "sndr_db", sndr
    yield "params_drift", worst_ratio
    print(f"# the committed parameters' worst drift is in {worst_name}")
    yield "tone_hz", cycles / (RECORD * T)
    for name in ("gain1", "gain2", "gain3", "gain6", "vos1", "ton1", "sr1", "wn1", "zeta1", "rho1", "kappa1",
                 "t_sample", "tau_s", "t_hold", "t_latch", "bias_delay", "bias_tau", "swing_hi1", "swing_lo1",
                 "swing_hi6", "swing_lo6", "vn_s", "vn1", "vn3"):
        yield name, params[name]
    yield from figures


if __name__ == "__main__":
    main(body)
