"""wake bench (command): power-down and wake-up of the whole converter, at a fixed input that uses stage 1's
DAC, in one run that wakes up twice, at two clock phases:

  long   the run starts in power-down from the operating point computed with PD high: every node that
         floats in power-down sits where its leakage holds it after an arbitrarily long frame gap. PD is
         released 1 ns after a rising clock edge (the edge just missed), and the converter runs to VALID
         and its settled reads.
  short  PD is then asserted asynchronously, 13 ns into a period, for more than 1 us (capacitors still
         hold their running charge), and released 0.5 ns before a rising clock edge, so that the
         synchroniser's first flop races the edge.

Release times are those of PD's 50 % crossing against CLK's (both have 1 ns edges). The supply current of
each power-down is averaged over its last 200 ns of the transient (an operating point leaves the latches
undefined). Prints, each the worse of the two wake-ups:
  pd_ua            supply current in power-down, the macro's VDD plus the bias input
  valid_clocks     rising clock edges after the release up to and including the one that raises VALID
  first_err_lsb    the first VALID code against the settled code for the same input, in LSB
and the figures of each wake-up under names ending in _long (1 ns after an edge) and _short (0.5 ns
before an edge), and
  settled_code     the settled code after the short power-down
  pd_rail_mv       the farthest that any comparator latch output (the 15 digits) sits from its nearest
                   rail over the last 200 ns of either power-down
"""
import math
import os
from pathlib import Path

from converter import RELTOL, DIGITS, READ_BEFORE, T, BenchError, deck, digits, env, main, outputs, run, supply
from meas.codes import codes_at
from meas.wave import average

VIN = 0.30                        # differential volts: stage 1's digit is +1 (threshold +125 mV)
SETTLED_READS = 3                 # codes read after the first valid one, for a median
VALID_LIMIT = 16                  # clocks allowed for VALID: the wake_clocks row's limit
WINDOW = 4 * T                    # the last 200 ns of a power-down, up to the edge that its release follows
RELEASE_LONG = 6 * T + 1e-9       # 300 ns in power-down from the operating point
PD_AT = (6 + VALID_LIMIT + 1 + SETTLED_READS) * T + 13e-9   # after the long wake-up's last possible read
RELEASE_SHORT = 47 * T - 0.5e-9   # 1.04 us after PD_AT, 0.5 ns before a rising edge
STOP = (47 + VALID_LIMIT + 1 + SETTLED_READS) * T


def wake_up(t, cols, vdd, release, end):
    """(valid_clocks, first_err_lsb, settled code) of the wake-up released at `release`."""
    valid = cols["valid"]
    rise = next((k for k in range(1, len(t)) if release < t[k] < end and valid[k - 1] < vdd / 2 <= valid[k]), None)
    if rise is None:
        raise BenchError(f"VALID never rose after the release at {release:g} s")
    t_valid = t[rise]
    edges = [n for n in range(int(release // T) + 1, int(end // T) + 1) if n * T < t_valid]
    # the first valid code is read before the edge after the one that raised VALID
    first = edges[-1] + 1
    reads = [(first + k) * T - READ_BEFORE for k in range(SETTLED_READS + 1)]
    if reads[-1] > end:
        raise BenchError(f"the wake-up released at {release:g} s ends before its settled codes are read")
    found = codes_at(t, cols, reads, vdd)
    later = sorted(found[1:])
    settled = later[len(later) // 2]
    return len(edges), abs(found[0] - settled), settled


def body():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(env("SIGNOFF_VDD"))
    if RELEASE_SHORT - PD_AT < 1e-6:
        raise BenchError("the short power-down is under 1 us")
    text = deck("wake from a long and from a 1 us power-down", [(0.0, VIN)],
                [(0.0, 1), (RELEASE_LONG, 0), (PD_AT, 1), (RELEASE_SHORT, 0)], STOP, save_digits=True,
                options=RELTOL)
    folder = run(work / "run", text)
    t, cols = outputs(folder)
    ts, current = supply(folder)
    td, cd = digits(folder)
    found, rail = {}, 0.0
    for name, pd_from, release, end in (("long", 0.0, RELEASE_LONG, PD_AT), ("short", PD_AT, RELEASE_SHORT, STOP)):
        if any(v > vdd / 2 for tk, v in zip(t, cols["valid"]) if pd_from + 5e-9 < tk < release):
            raise BenchError(f"VALID was high during the {name} power-down")
        # whole clocks only, up to the last rising edge before the release: each clock edge moves charge
        # through the pin capacitances into VDD and back, so a window holding one edge more of one kind
        # than of the other reads that charge as current
        edge = math.floor(release / T) * T
        pd_ua = average(ts, current, edge - WINDOW, edge) * 1e6
        for node in DIGITS:
            levels = [v for tk, v in zip(td, cd[node]) if edge - WINDOW <= tk <= edge]
            if not levels:
                raise BenchError(f"no points of {node} in the last 200 ns of the {name} power-down")
            rail = max(rail, max(min(abs(v), abs(vdd - v)) for v in levels))
        found[name] = (pd_ua, *wake_up(t, cols, vdd, release, end))
    (pd_l, clk_l, err_l, _), (pd_s, clk_s, err_s, code_s) = found["long"], found["short"]
    yield "pd_ua", max(pd_l, pd_s)
    yield "valid_clocks", max(clk_l, clk_s)
    yield "first_err_lsb", max(err_l, err_s)
    yield "pd_ua_long", pd_l
    yield "pd_ua_short", pd_s
    yield "valid_clocks_long", clk_l
    yield "valid_clocks_short", clk_s
    yield "first_err_lsb_long", err_l
    yield "first_err_lsb_short", err_s
    yield "settled_code", code_s
    yield "pd_rail_mv", rail * 1e3


if __name__ == "__main__":
    main(body)
