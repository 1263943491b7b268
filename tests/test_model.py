"""Short tests of the real-number model: the stage equation against values worked out by hand for each
settling branch (Icarus), the noise, the parameter and stimulus files (garbled input must fail), and the
Verilator binary of `make model` against Icarus on the same run."""
import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / line for line in (ROOT / "model/weipa_model.f").read_text().split()]
MODEL_RUN = ROOT / "build/model/weipa_model_run"

# common to every stage case: t = T/2 + t_sample - ton = 25 - 5 = 20 ns
BASE = dict(x=0.1, period=50e-9, vref=0.5, t_sample=0.0, gain=2.0, vos=0.0, rho=0.5, kappa=0.0, previous=0.0, ton=5e-9,
            sr=1e12, wn=1e11, zeta=0.7, vn=0.0, os_hi=0.0, os_lo=0.0, pd=0, swing_hi=10.0, swing_lo=-10.0,
            released=-1.0, bias_delay=0.0, bias_tau=1e-15)


def compile_icarus(out, top, files):
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(out), *map(str, files)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="module")
def stage_bench(tmp_path_factory):
    return compile_icarus(tmp_path_factory.mktemp("stage") / "stage.vvp", "weipa_model_stage_tb",
                          [ROOT / "model/weipa_model_noise.sv", ROOT / "model/weipa_model_stage.sv",
                           ROOT / "tests/model/weipa_model_stage_tb.sv"])


@pytest.fixture(scope="module")
def run_icarus(tmp_path_factory):
    return compile_icarus(tmp_path_factory.mktemp("run") / "run.vvp", "model_run",
                          SOURCES + [ROOT / "benches/model_run.sv"])


def stage(bench, decisions=1, **changes):
    args = dict(BASE, **changes)
    args.setdefault("xc", args["x"])
    result = subprocess.run(["vvp", "-n", str(bench), *[f"+{k}={v!r}" for k, v in args.items()],
                             f"+decisions={decisions}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in result.stdout.splitlines()]
    rows = [row for row in rows if len(row) == 3 and row[0] in "01"]
    assert len(rows) == decisions, result.stdout
    return [(int(hi), int(lo), float(v)) for hi, lo, v in rows]


# --- the stage equation, by branch ---
# x = 0.1: d = 0, target = 0.2, v0 = rho * target = 0.1, e0 = 0.1 (rho = 0.5)
E = math.exp
WD_T = 1.5 * math.sqrt(0.9375)     # wd * 15 ns
HAND = {
    # slewing all the way: elin = 2 * 0.5 * 2e6 / 1e8 = 0.02, ts = 0.08 / 2e6 = 40 ns > 20 ns;
    # v = v0 + sr * t = 0.1 + 2e6 * 20e-9
    "slewing": (dict(sr=2e6, wn=1e8, zeta=0.5), 0.14),
    "slewing_negative": (dict(x=-0.1, sr=2e6, wn=1e8, zeta=0.5), -0.14),
    # the next stage's plate at -0.2 V pulls the start down: v0 = 0.5 * 0.2 + 0.5 * -0.2 = 0, then v = sr * t
    "slewing_from_plate": (dict(kappa=0.5, previous=-0.2, sr=2e6, wn=1e8, zeta=0.5), 0.04),
    # elin = 2 * 0.25 * 1e7 / 1e8 = 0.05, ts = 0.05 / 1e7 = 5 ns, then 15 ns from e = 0.05, de = -1e7:
    # wd = 1e8 * sqrt(1 - 0.0625); e = exp(-0.375) * (0.05 cos(wd t) + (-1e7 + 1.25e6) / wd sin(wd t))
    "slew_underdamped": (dict(sr=1e7, wn=1e8, zeta=0.25),
                         0.2 - E(-0.375) * (0.05 * math.cos(WD_T)
                                            - 8.75e6 / (1e8 * math.sqrt(0.9375)) * math.sin(WD_T))),
    "slew_underdamped_negative": (dict(x=-0.1, sr=1e7, wn=1e8, zeta=0.25), -0.2576148305352238),
    # no slewing (elin = 1.2e4); wn t = 2, wd t = 1.6: e = 0.1 exp(-1.2) (cos 1.6 + 0.75 sin 1.6)
    "underdamped": (dict(wn=1e8, zeta=0.6), 0.2 - 0.1 * E(-1.2) * (math.cos(1.6) + 0.75 * math.sin(1.6))),
    # e = 0.1 exp(-2) (1 + 2)
    "critical": (dict(wn=1e8, zeta=1.0), 0.2 - 0.3 * E(-2.0)),
    # s1 = -0.5 wn, s2 = -2 wn, A = 4/3 e, B = -1/3 e
    "overdamped": (dict(wn=1e8, zeta=1.25), 0.2 - 0.1 * (4 / 3 * E(-1.0) - 1 / 3 * E(-4.0))),
    # rho = 0, x = 0.12: e0 = 0.24, elin = 0.2, ts = 4 ns; then 16 ns from e = 0.2, de = -1e7:
    # e = exp(-1.6) (0.2 + (-1e7 + 2e7) 16e-9)
    "slew_critical": (dict(x=0.12, rho=0.0, sr=1e7, wn=1e8, zeta=1.0), 0.24 - 0.36 * E(-1.6)),
    # rho = 0, x = 0.15 under a raised upper threshold (d = 0): e0 = 0.3, elin = 0.25, ts = 5 ns; then
    # 15 ns from e = 0.25, de = -1e7: A = (-1e7 + 2e8 * 0.25) / 1.5e8 = 0.2667, B = 0.25 - A
    "slew_overdamped": (dict(x=0.15, rho=0.0, os_hi=0.1, sr=1e7, wn=1e8, zeta=1.25),
                        0.3 - (0.4 / 1.5 * E(-0.75) + (0.25 - 0.4 / 1.5) * E(-3.0))),
    "slew_overdamped_negative": (dict(x=-0.15, rho=0.0, os_lo=-0.1, sr=1e7, wn=1e8, zeta=1.25),
                                 -0.3 + (0.4 / 1.5 * E(-0.75) + (0.25 - 0.4 / 1.5) * E(-3.0))),
    # read before the opamp turns on: t = 25 - 30 ns < 0, v = v0
    "before_turn_on": (dict(ton=30e-9), 0.1),
    # half of the period, not the whole: T = 100 ns gives t = 45 ns, e = 0.1 exp(-4.5) (1 + 4.5)
    "half_period": (dict(period=100e-9, wn=1e8, zeta=1.0), 0.2 - 0.55 * E(-4.5)),
    # t_sample adds: t = 22 ns, e = 0.1 exp(-2.2) (1 + 2.2)
    "t_sample": (dict(t_sample=2e-9, wn=1e8, zeta=1.0), 0.2 - 0.32 * E(-2.2)),
}


@pytest.mark.parametrize("case", sorted(HAND))
def test_stage_settling_known_answer(stage_bench, case):
    changes, expected = HAND[case]
    (_, _, v), = stage(stage_bench, **changes)
    assert v == pytest.approx(expected, abs=1e-9)


def test_hand_values_are_distinct():
    # each branch's answer differs from its neighbours' by far more than the tolerance
    values = sorted(v for _, v in HAND.values())
    assert all(b - a > 1e-4 or b == a for a, b in zip(values, values[1:]))


# settled stages (no slewing, exp(-1400) = 0): v = G (x - d vref / 2 - vos) exactly
@pytest.mark.parametrize("changes, hi, lo, expected", [
    (dict(x=0.13, vos=0.002), 1, 1, 2 * (0.13 - 0.25 - 0.002)),
    (dict(x=0.13, vos=0.002, os_hi=0.01), 0, 1, 2 * (0.13 - 0.002)),
    (dict(x=-0.2, vos=0.002), 0, 0, 2 * (-0.2 + 0.25 - 0.002)),
    (dict(x=-0.2, vos=0.002, os_lo=-0.1), 0, 1, 2 * (-0.2 - 0.002)),
    (dict(x=0.1, gain=1.9), 0, 1, 0.19),
    (dict(x=0.1, gain=1.9, rho=0.0, vos=-0.001), 0, 1, 1.9 * 0.101),
])
def test_stage_digit_offsets_and_gain(stage_bench, changes, hi, lo, expected):
    (h, l, v), = stage(stage_bench, **changes)
    assert (h, l) == (hi, lo)
    assert v == pytest.approx(expected, abs=1e-12)


# swing: the output is held inside swing_lo..swing_hi, either end
@pytest.mark.parametrize("changes, expected", [
    (dict(x=0.55, swing_hi=0.55), 0.55),
    (dict(x=-0.55, swing_lo=-0.52), -0.52),
    (dict(x=0.55, swing_lo=-0.52), 0.6),
    (dict(x=-0.55, swing_hi=0.55), -0.6),
])
def test_stage_swing_limits(stage_bench, changes, expected):
    (_, _, v), = stage(stage_bench, **changes)
    assert v == pytest.approx(expected, abs=1e-12)


def test_stage_comparators_see_their_own_input(stage_bench):
    # the residue follows x, the digit follows xc: x = 0.1 with xc above +Vref/4 gives d = +1
    (h, l, v), = stage(stage_bench, x=0.1, xc=0.2)
    assert (h, l) == (1, 1)
    assert v == pytest.approx(2 * (0.1 - 0.25), abs=1e-12)


# the bias after a release: the decision is 10 ns into the bench, t = 20 ns, so the current is taken at
# 20 ns; released at 0 with bias_delay 10 ns and bias_tau 10 ns gives drive 1 - exp(-1), sr and wn scaled
def test_stage_bias_settling_after_release(stage_bench):
    drive = 1 - math.exp(-1.0)
    sr, wn = 2e6 * drive, 1e8 * math.sqrt(drive)
    # slewing all the way at the reduced rate: v = v0 + sr t, from v0 = 0.1
    (_, _, v), = stage(stage_bench, sr=2e6, wn=1e8, zeta=0.5, released=0.0, bias_delay=10e-9, bias_tau=10e-9)
    assert v == pytest.approx(0.1 + sr * 20e-9, abs=1e-9)
    # no current yet: the output stays at its start
    (_, _, v), = stage(stage_bench, released=0.0, bias_delay=25e-9, bias_tau=10e-9)
    assert v == pytest.approx(0.1, abs=1e-12)
    # critically damped at the reduced bandwidth: e = 0.1 exp(-wn t) (1 + wn t)
    (_, _, v), = stage(stage_bench, wn=1e8, zeta=1.0, released=0.0, bias_delay=10e-9, bias_tau=10e-9)
    assert v == pytest.approx(0.2 - 0.1 * math.exp(-wn * 20e-9) * (1 + wn * 20e-9), abs=1e-9)


def test_stage_power_down_clears_and_holds(stage_bench):
    (h, l, v), = stage(stage_bench, x=0.3, pd=1)
    assert (h, l, v) == (0, 0, 0.0)


def test_stage_noise_is_output_referred_times_gain(stage_bench):
    # vn = 1 mV at G = 2: v - target has rms 2 mV (not 1 or 4) and zero mean
    rows = stage(stage_bench, decisions=4000, vn=1e-3)
    errors = [v - 0.2 for _, _, v in rows]
    mean = sum(errors) / len(errors)
    rms = math.sqrt(sum((e - mean) ** 2 for e in errors) / (len(errors) - 1))
    assert rms == pytest.approx(2e-3, rel=0.05)
    assert abs(mean) < 4 * 2e-3 / math.sqrt(len(errors))
    assert len(set(errors)) == len(errors)


# --- the run top and the parameter file ---

def ideal_stimulus(path):
    lines = ["0.1 1"] * 3 + [f"{(c + 0.5) / 256 - 0.5:.9f} 0" for c in range(256)] + ["0.1 0"] * 8
    path.write_text("\n".join(lines) + "\n")


def tone_stimulus(path, periods=600):
    tone = [0.49 * math.sin(2 * math.pi * 293 * n / 600 + 0.3) for n in range(periods)]
    lines = ["0 1"] * 3 + [f"{x:.9f} 0" for x in tone]
    path.write_text("# input V, PD\n" + "\n".join(lines) + "\n")


def run(command, params, stimulus, codes, extra=()):
    return subprocess.run([*command, f"+weipa_params={params}", f"+stimulus={stimulus}", f"+codes={codes}",
                           *extra], capture_output=True, text=True)


def read_codes(path):
    return [tuple(int(w) for w in line.split()) for line in path.read_text().splitlines()]


def test_run_ideal_ramp_latency_five(run_icarus, tmp_path):
    # input of period k (held at its falling edge) is on DOUT after rising edge k + 5, read in period k + 5;
    # the clock generator starts at the first rising edge after the release (1 ns into period 3), so the
    # first sample is period 4's
    ideal_stimulus(tmp_path / "s.txt")
    result = run(["vvp", "-n", str(run_icarus)], ROOT / "tests/cases/ideal.params", tmp_path / "s.txt",
                 tmp_path / "c.txt")
    assert result.returncode == 0, result.stdout
    codes = read_codes(tmp_path / "c.txt")
    assert [n for n, _, _ in codes] == list(range(267))
    assert [dout for _, dout, _ in codes[9:8 + 256]] == list(range(1, 256))
    # PD released 1 ns into period 3: VALID from the 14th rising edge after it (edge 17), read in period 17
    assert [valid for _, _, valid in codes[:19]] == [0] * 17 + [1, 1]


def test_verilator_binary_matches_icarus(run_icarus, tmp_path):
    assert MODEL_RUN.exists(), "build/model/weipa_model_run is missing: make model"
    tone_stimulus(tmp_path / "s.txt")
    params = ROOT / "tests/cases/rough.params"
    icarus = run(["vvp", "-n", str(run_icarus)], params, tmp_path / "s.txt", tmp_path / "i.txt")
    verilator = run([str(MODEL_RUN)], params, tmp_path / "s.txt", tmp_path / "v.txt")
    assert icarus.returncode == 0 and verilator.returncode == 0, icarus.stdout + verilator.stdout
    assert (tmp_path / "i.txt").read_text() == (tmp_path / "v.txt").read_text()
    # the rough converter's noise moves codes: a second seed gives other codes
    other = tmp_path / "other.params"
    other.write_text(params.read_text().replace("seed      20261", "seed      20262"))
    run([str(MODEL_RUN)], other, tmp_path / "s.txt", tmp_path / "o.txt")
    assert (tmp_path / "o.txt").read_text() != (tmp_path / "v.txt").read_text()


def test_period_plusarg(run_icarus, tmp_path):
    # at T = 500 ns the rough converter settles further, so its codes move
    tone_stimulus(tmp_path / "s.txt", periods=100)
    params = ROOT / "tests/cases/rough.params"
    assert run([str(MODEL_RUN)], params, tmp_path / "s.txt", tmp_path / "a.txt").returncode == 0
    assert run([str(MODEL_RUN)], params, tmp_path / "s.txt", tmp_path / "b.txt",
               ["+period_ns=500"]).returncode == 0
    assert (tmp_path / "a.txt").read_text() != (tmp_path / "b.txt").read_text()


GOOD = (ROOT / "tests/cases/ideal.params").read_text()


@pytest.mark.parametrize("text, message", [
    (GOOD + "gain7 2\n", "unknown parameter gain7"),
    (GOOD.replace("wn3       1e11", ""), "no value for wn3"),
    (GOOD.replace("wn3       1e11", "wn3 1.5x"), "wn3 has no valid value"),
    (GOOD.replace("wn3       1e11", "wn3 abc"), "wn3 has no valid value"),
    (GOOD.replace("wn3       1e11", "wn3"), "expected a name and one value"),
    (GOOD.replace("wn3       1e11", "wn3 1e11 2e11"), "expected a name and one value"),
    (GOOD.replace("seed      1", "seed 1.5"), "seed has no valid value"),
    (GOOD + "seed 1\n", "seed given twice"),
    (GOOD.replace("zeta2     0.7", "zeta2     0"), "stage 2 needs"),
])
@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_bad_parameter_file_fails(run_icarus, tmp_path, text, message, simulator):
    assert MODEL_RUN.exists(), "build/model/weipa_model_run is missing: make model"
    (tmp_path / "p.txt").write_text(text)
    ideal_stimulus(tmp_path / "s.txt")
    command = ["vvp", "-n", str(run_icarus)] if simulator == "icarus" else [str(MODEL_RUN)]
    result = run(command, tmp_path / "p.txt", tmp_path / "s.txt", tmp_path / "c.txt")
    assert result.returncode != 0 and message in result.stdout + result.stderr


def test_missing_parameter_file_fails(tmp_path):
    assert MODEL_RUN.exists(), "build/model/weipa_model_run is missing: make model"
    ideal_stimulus(tmp_path / "s.txt")
    result = run([str(MODEL_RUN)], tmp_path / "none.txt", tmp_path / "s.txt", tmp_path / "c.txt")
    assert result.returncode != 0 and "cannot open the parameter file" in result.stdout + result.stderr


@pytest.mark.parametrize("line", ["0.1", "0.1 2", "x 0", "0.1 0 7", "0.1e 1"])
def test_garbled_stimulus_fails(tmp_path, line):
    assert MODEL_RUN.exists(), "build/model/weipa_model_run is missing: make model"
    (tmp_path / "s.txt").write_text("0.1 1\n" + line + "\n0.1 0\n")
    result = run([str(MODEL_RUN)], ROOT / "tests/cases/ideal.params", tmp_path / "s.txt", tmp_path / "c.txt")
    assert result.returncode != 0 and "line 2" in result.stdout + result.stderr


def test_empty_stimulus_fails(tmp_path):
    assert MODEL_RUN.exists(), "build/model/weipa_model_run is missing: make model"
    (tmp_path / "s.txt").write_text("# nothing\n")
    result = run([str(MODEL_RUN)], ROOT / "tests/cases/ideal.params", tmp_path / "s.txt", tmp_path / "c.txt")
    assert result.returncode != 0
