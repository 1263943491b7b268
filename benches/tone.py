"""tone bench (command, make tone; no row): a coherent near-Nyquist sine from continuous sin() sources
through 200 ohm a side into the whole converter, 128 samples after the release has settled. Writes the
codes with their sampling instants to codes.txt in its folder (read by benches/tone_compare.py) and
prints the codes' sine-fit SNDR (sndr_db), the fitted amplitude in codes (amplitude_codes) and the delay
of the effective sampling instant after CLK starts to fall (sample_delay_ns; CLK crosses half VDD 0.5 ns
later).

The converter deck is benches/converter.py's with its held input levels replaced by sin() sources.
"""
import math
import os
from pathlib import Path

from converter import LATENCY, READ_BEFORE, T, deck, env, main, outputs, run
from meas.codes import codes_at
from meas.sinefit import sine_fit

RECORD = 128
CYCLES = 63                  # odd, coprime to 128, just below Nyquist: 9.84 MHz
TONE_DBFS = -1.0
FULL_SCALE_PEAK = 0.5        # differential volts: code = 256 * (vin + 0.5 V) / 1 V
RELEASE = 1e-9               # power-down released 1 ns after the rising clock edge at 0
FIRST = 12                   # first sample's period: 600 ns after the release, every read with VALID high
PHASE_DEG = 30.0             # the sine's phase at t = 0

FREQUENCY = CYCLES / (RECORD * T)
AMPLITUDE = FULL_SCALE_PEAK * 10 ** (TONE_DBFS / 20)


def sample_instant(k):
    """The start of CLK's falling edge in the period of the record's sample k, where stage 1 stops tracking."""
    return (FIRST + k) * T + T / 2


def sine_deck(title, stop):
    """The converter deck with the differential input a continuous sin() source."""
    source = f"sin(0 {AMPLITUDE:.6f} {FREQUENCY:.6e} 0 0 {PHASE_DEG})"
    return deck(title, [(0.0, 0.0)], [(0.0, 1), (RELEASE, 0)], stop, vin_source=source)


def write_codes(path, codes, vdd):
    with open(path, "w") as f:
        f.write(f"# tone at {env('SIGNOFF_CORNER')}, {vdd} V, {env('SIGNOFF_TEMP')} C: transistors\n")
        f.write(f"# record {RECORD} cycles {CYCLES} frequency_hz {FREQUENCY:.9e} amplitude_v {AMPLITUDE:.9f}"
                f" phase_deg {PHASE_DEG} period_s {T:.6e} first {FIRST}\n")
        f.write("# sample clk_fall_s code\n")
        for k, code in enumerate(codes):
            f.write(f"{k} {sample_instant(k):.6e} {code}\n")


def body():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(env("SIGNOFF_VDD"))
    reads = [(FIRST + k + LATENCY) * T - READ_BEFORE for k in range(RECORD)]
    stop = reads[-1] + READ_BEFORE
    folder = run(work / "run", sine_deck("coherent near-Nyquist tone", stop))
    t, cols = outputs(folder)
    codes = codes_at(t, cols, reads, vdd)
    write_codes(work / "codes.txt", codes, vdd)
    fit = sine_fit(codes, CYCLES)
    # the code's phase at sample k against the source's phase at CLK's falling edge of that period
    source = math.radians(PHASE_DEG) + 2 * math.pi * FREQUENCY * sample_instant(0)
    lag = math.remainder(fit.phase - source, 2 * math.pi)
    yield "sndr_db", fit.sndr_db
    yield "amplitude_codes", fit.amplitude
    yield "sample_delay_ns", lag / (2 * math.pi * FREQUENCY) * 1e9
    yield "tone_hz", FREQUENCY


if __name__ == "__main__":
    main(body)
