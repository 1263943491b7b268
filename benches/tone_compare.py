"""The tone bench's transistor codes against an ideal quantiser and the model on the same sine and the same
sampling instants (make tone-model). Reads the codes file that benches/tone.py wrote, runs the model's tone
top (benches/model_tone.sv) in Verilator and in Icarus with the parameter file as given (noise on) and with
its noise zeroed (noise off), and writes tone.txt to the output folder: the sine-fit SNDR of each, and each
record's codes.

    python3 benches/tone_compare.py CODES PARAMS OUT
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.sinefit import sine_fit  # noqa: E402
from meas.wave import MeasureError  # noqa: E402

VERILATOR = ROOT / "build/model/weipa_model_tone"
ICARUS = ROOT / "build/model/model_tone.vvp"
LATENCY = 5                 # the code of the sample taken in period k is on the model's line k + 5
EDGE_MID = 0.5e-9           # the deck's clock edges cross half VDD 0.5 ns after they start
NOISE = ["vn_s"] + [f"vn{j}" for j in range(1, 7)]
HEADER_KEYS = {"record": int, "cycles": int, "frequency_hz": float, "amplitude_v": float, "phase_deg": float,
               "period_s": float, "first": int}


class CompareError(Exception):
    pass


def read_codes(path):
    """(settings from the header, [(instant, code)]) of a codes file of the tone bench."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from error
    settings, rows = {}, []
    for n, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) > 1 and words[1] == "record":
                pairs = dict(zip(words[1::2], words[2::2]))
                try:
                    settings = {key: kind(pairs[key]) for key, kind in HEADER_KEYS.items()}
                except (KeyError, ValueError) as error:
                    raise CompareError(f"{path}:{n}: a garbled settings line ({error})") from error
            continue
        try:
            k, instant, code = int(words[0]), float(words[1]), int(words[2])
        except (ValueError, IndexError) as error:
            raise CompareError(f"{path}:{n}: expected 'sample instant code': {line!r}") from error
        if len(words) != 3 or k != len(rows) or not 0 <= code <= 255:
            raise CompareError(f"{path}:{n}: sample {k} out of order, or a code outside 0..255")
        rows.append((instant, code))
    if not settings:
        raise CompareError(f"{path}: no settings line")
    if len(rows) != settings["record"]:
        raise CompareError(f"{path}: {len(rows)} codes for a record of {settings['record']}")
    return settings, rows


def sine(settings, t):
    return settings["amplitude_v"] * np.sin(2 * math.pi * settings["frequency_hz"] * np.asarray(t)
                                            + math.radians(settings["phase_deg"]))


def ideal_codes(settings, instants):
    """An ideal 8-bit quantiser of the sine at each instant: code = 256 (vin + 0.5 V) / 1 V, clamped."""
    return np.clip(np.floor(256 * (sine(settings, instants) + 0.5)), 0, 255).astype(int)


def noise_off(params, path):
    """A copy of a parameter file with every noise parameter set to 0."""
    text = Path(params).read_text()
    for name in NOISE:
        text, count = re.subn(rf"(?m)^(\s*{name}\s+)\S+", r"\g<1>0", text)
        if count != 1:
            raise CompareError(f"{params}: {count} lines for {name}, expected one")
    Path(path).write_text(text)
    return path


def run_model(command, folder, params, settings):
    """The model's codes for the record's samples."""
    folder.mkdir(parents=True, exist_ok=True)
    periods = settings["first"] + settings["record"] + LATENCY + 1
    args = [f"+weipa_params={params}", f"+codes={folder / 'codes.txt'}", f"+periods={periods}",
            f"+frequency_hz={settings['frequency_hz']!r}", f"+amplitude_v={settings['amplitude_v']!r}",
            f"+phase_deg={settings['phase_deg']!r}"]
    done = subprocess.run(command + args, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout.upper() + done.stderr.upper():
        raise CompareError(f"{folder}: the model failed (exit {done.returncode}); see model.log")
    rows = {}
    for line in (folder / "codes.txt").read_text().split("\n"):
        if line.strip():
            n, code, valid = (int(word) for word in line.split())
            rows[n] = (code, valid)
    lines = [settings["first"] + k + LATENCY for k in range(settings["record"])]
    bad = [n for n in lines if n not in rows or not rows[n][1]]
    if bad:
        raise CompareError(f"{folder}: no valid code on lines {bad[:5]}")
    return [rows[n][0] for n in lines]


def both_simulators(folder, params, settings):
    for tool in (VERILATOR, ICARUS):
        if not tool.exists():
            raise CompareError(f"{tool} is missing: run 'make tone-model'")
    verilator = run_model([str(VERILATOR)], folder / "verilator", params, settings)
    icarus = run_model(["vvp", "-n", str(ICARUS)], folder / "icarus", params, settings)
    if verilator != icarus:
        first = next(k for k, (a, b) in enumerate(zip(verilator, icarus)) if a != b)
        raise CompareError(f"{folder}: Verilator and Icarus differ from sample {first} on")
    return verilator


def compare(codes_file, params, out):
    # the model runs in its own folder, so every path it is given is absolute
    out, params = Path(out).resolve(), Path(params).resolve()
    out.mkdir(parents=True, exist_ok=True)
    settings, rows = read_codes(codes_file)
    # model and quantiser sample at CLK's falling edge, where it crosses half VDD
    instants = [t + EDGE_MID for t, _ in rows]
    records = {
        "transistors": [code for _, code in rows],
        "ideal": list(ideal_codes(settings, instants)),
        "model_noise_off": both_simulators(out / "noise_off", noise_off(params, out / "noise_off.params"), settings),
        "model_noise_on": both_simulators(out / "noise_on", params, settings),
    }
    fits = {name: sine_fit(codes, settings["cycles"]) for name, codes in records.items()}
    omega = 2 * math.pi * settings["frequency_hz"]
    source = math.radians(settings["phase_deg"]) + omega * instants[0]
    with open(out / "tone.txt", "w") as f:
        f.write(f"# codes {codes_file}\n# params {params}\n")
        f.write(f"# record {settings['record']} cycles {settings['cycles']} frequency_hz {settings['frequency_hz']:.6e}"
                f" amplitude_v {settings['amplitude_v']:.6f}\n")
        f.write("# record sndr_db amplitude_codes offset_codes delay_ns residual_rms_codes\n")
        for name, fit in fits.items():
            delay = math.remainder(fit.phase - source, 2 * math.pi) / omega * 1e9
            f.write(f"# {name} {fit.sndr_db:.2f} {fit.amplitude:.3f} {fit.offset:.3f} {delay:+.3f}"
                    f" {fit.residual_rms:.4f}\n")
            yield name, fit, delay
        f.write("# sample instant_s " + " ".join(records) + "\n")
        for k, t in enumerate(instants):
            f.write(f"{k} {t:.6e} " + " ".join(str(records[name][k]) for name in records) + "\n")


def main():
    if len(sys.argv) != 4:
        print(__doc__.strip().split("\n\n")[-1], file=sys.stderr)
        sys.exit(2)
    try:
        for name, fit, delay in compare(*sys.argv[1:]):
            print(f"{name:16s} sndr_db = {fit.sndr_db:6.2f}  amplitude = {fit.amplitude:7.2f} codes"
                  f"  delay = {delay:+.2f} ns")
    except (CompareError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"tone comparison failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
