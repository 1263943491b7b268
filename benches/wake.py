"""wake bench (command): the whole converter runs a few clocks, enters power-down for more than 1 us, and
is released 1 ns after a rising clock edge (the edge just missed: review R10) at a fixed input that uses
stage 1's DAC (WEIPA architecture, "Benches and configurations"). Prints:
  pd_ua            supply current in power-down, the macro's VDD plus the bias input, averaged over the
                   last 200 ns of power-down (review R5: from the transient, not an operating point)
  valid_clocks     rising clock edges after the release up to and including the one that raises VALID
  first_err_lsb    the first VALID code against the settled code for the same input, in LSB
"""
import os
from pathlib import Path

from converter import READ_BEFORE, T, BenchError, deck, env, main, outputs, run_all, supply
from meas.codes import codes_at
from meas.wave import average

START_RELEASE = 2 * T + 1e-9      # the first release from the power-down that defines the initial state
PD_AT = 8 * T + 13e-9             # power-down asserted asynchronously, 13 ns into a period
RELEASE = 30 * T + 1e-9           # 1.1 us later, 1 ns after a rising edge
SETTLED_READS = 4                 # codes read after the first valid one, to find the settled code
VIN = 0.30                        # differential volts: stage 1's digit is +1 (threshold +125 mV)


def body():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(env("SIGNOFF_VDD"))
    last_edge = 30 + 14 + 2 + SETTLED_READS + 4
    stop = last_edge * T
    text = deck("wake", [(0.0, VIN)], [(0.0, 1), (START_RELEASE, 0), (PD_AT, 1), (RELEASE, 0)], stop)
    (folder,) = run_all([(work / "run", text)], 1)
    t, cols = outputs(folder)
    ts, cs = supply(folder)
    total = [a + b for a, b in zip(cs["ivdd"], cs["ibias"])]
    pd_ua = average(ts, total, RELEASE - 200e-9, RELEASE - 1e-9) * 1e6
    # VALID must be low through power-down and rise after the release
    valid = cols["valid"]
    rise = next((k for k in range(1, len(t)) if t[k] > RELEASE and valid[k - 1] < vdd / 2 <= valid[k]), None)
    if rise is None:
        raise BenchError("VALID never rose after the release")
    if any(v > vdd / 2 for tk, v in zip(t, valid) if PD_AT + 5e-9 < tk < RELEASE):
        raise BenchError("VALID was high during power-down")
    t_valid = t[rise]
    first_edge = int(RELEASE // T) + 1
    edges = [n for n in range(first_edge, last_edge + 1) if n * T < t_valid]
    valid_clocks = len(edges)
    # the first valid code is read before the edge after the one that raised VALID
    n_first = edges[-1] + 1 if edges else first_edge
    reads = [(n_first + k) * T - READ_BEFORE for k in range(SETTLED_READS + 1)]
    found = codes_at(t, cols, reads, vdd)
    later = sorted(found[1:])
    settled = later[len(later) // 2]
    yield "pd_ua", pd_ua
    yield "valid_clocks", valid_clocks
    yield "first_err_lsb", abs(found[0] - settled)
    yield "settled_code", settled


if __name__ == "__main__":
    main(body)
