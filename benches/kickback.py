"""kickback bench (command, make kickback; no row): stage 1 as the stage1 bench drives and loads it (its
circuit, without its input sources and analysis), on the input pins through 200 ohm a side, clocked as in
the converter, over two samples at each of a sequence of differential input levels, from in range to twice
full scale. Writes kickback.txt (one row a level) in its folder and prints, over the in-range levels:

  charge_p_pc_mean, charge_n_pc_mean    charge that each pin's source gives over one clock, mean (pC)
  charge_p_pc_worst, charge_n_pc_worst  the same, largest in magnitude (pC)
  kick_mv, kick_diff_mv                 the largest step of a pin, and of the pins' difference, within
                                        KICK_WINDOW after the comparators' latch clock rises (mV)

and, over every level, the absolute input range: range_diff_v, the largest level of the sequence at which,
for that level and every smaller one of either sign, no stage-1 plate or opamp output goes beyond the rails
by more than RAIL_MARGIN and no stage-1 MOSFET's gate-source, gate-drain or drain-source voltage exceeds
VDD, with range_low_v and range_high_v, its single-ended levels. Each level's own figures are printed
under names ending in its level (p060 is +0.6 V, m100 is -1.0 V).
"""
import os
import re
from pathlib import Path

import numpy as np

from converter import ROOT, T, VCM, BenchError, env, held_levels, main, pwl, simulate
from meas.kickback import charge_per_clock, excursion, kick, mosfets, subcircuits, terminal_stress
from meas.wave import MeasureError, crossing

HARNESS = ROOT / "benches/stage1.sp"
LEVELS = [0.0, 0.25, -0.25, 0.45, -0.45, 0.6, -0.6, 0.75, -0.75, 1.0, -1.0]
IN_RANGE = 0.5
SAMPLES = 2                  # samples a level: the first after the step, the second steady
FIRST = 5                    # first sample's period, after the bias has settled (as the stage1 bench)
STEP_AFTER = T / 2 + 5e-9    # the input moves 5 ns into phi2 of the period before a level's first sample
KICK_WINDOW = 2e-9
RAIL_MARGIN = 0.3
STOP = (FIRST + SAMPLES * len(LEVELS)) * T + T / 2
# stage 1's plates and opamp outputs: its ports, and the Cs halves' top plates inside it
PLATE_PORTS = ["cfp", "cfn", "xp", "xn", "ofbp", "ofbn", "ocfp", "ocfn", "ocap", "ocan", "ocbp", "ocbn"]
INNER_PLATES = ["cap", "can", "cbp", "cbn"]
CHANNEL = ["gs", "gd", "ds"]
JUNCTION = ["gb", "db", "sb"]


def tag(level):
    return f"{'p' if level >= 0 else 'm'}{round(abs(level) * 100):03d}"


def harness():
    """The stage1 bench's circuit lines, without its input sources, input parameters and analysis."""
    text = HARNESS.read_text()
    if "\n.control" not in text:
        raise BenchError(f"{HARNESS} has no .control section")
    title, body = text.split("\n.control")[0].split("\n", 1)
    lines, skip, removed = [], False, []
    for line in body.split("\n"):
        if line.startswith("+") and skip:
            continue
        skip = bool(re.match(r"(vinp|vinn) inps|(vinp|vinn) inns|\.param vina", line))
        if skip:
            removed.append(line.split()[0])
            continue
        lines.append(re.sub(r"^\.include (\S+)", lambda m: f'.include "{HARNESS.parent / m[1]}"', line))
    if sorted(removed) != [".param", "vinn", "vinp"]:
        raise BenchError(f"{HARNESS}: expected the input sources vinp, vinn and .param vina, found {removed}")
    return lines


def stage1_ports(lines):
    """{port of weipa_stage1: the bench's node} from the xs1 instance line."""
    joined = "\n".join(lines).replace("\n+", " ")
    found = re.search(r"(?m)^xs1 (.*) weipa_stage1\s*$", joined)
    if not found:
        raise BenchError(f"{HARNESS} has no instance xs1 of weipa_stage1")
    return found[1].lower().split()


def level_windows():
    """(level, window start, window end, sample periods) a level, from its input step to the next."""
    starts = [(FIRST + SAMPLES * j - 1) * T + STEP_AFTER for j in range(len(LEVELS))]
    ends = starts[1:] + [STOP]
    return [(v, a, b, [FIRST + SAMPLES * j + k for k in range(SAMPLES)])
            for j, (v, a, b) in enumerate(zip(LEVELS, starts, ends))]


def body():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(env("SIGNOFF_VDD"))
    # the stage's schematic after the sign-off's cells, as ngspice reads them: the first definition wins
    netlist = Path(env("SIGNOFF_NETLIST")).read_text() + "\n" + (ROOT / "spice/weipa_stage1.spice").read_text()
    circuit = harness()
    nodes = stage1_ports(circuit)
    try:
        devices = mosfets(netlist, "weipa_stage1", "xs1", nodes)
        ports = dict(zip(subcircuits(netlist)["weipa_stage1"][0], nodes))
    except MeasureError as error:
        raise BenchError(str(error))
    plates = [ports[p] for p in PLATE_PORTS] + [f"xs1.{p}" for p in INNER_PLATES]
    used = {n for _, terminals in devices for n in terminals}
    missing = [p for p in plates if p not in used]
    if missing:
        raise BenchError(f"no stage-1 device reaches the plates {missing}")
    saved = sorted((used - {"0"}) | {"vinp", "vinn", "l1"})

    steps = held_levels([(0.0, LEVELS[0])] + [(a, v) for v, a, _, _ in level_windows()[1:]])
    vp = [(t, VCM + v / 2) for t, v in steps]
    vn = [(t, VCM - v / 2) for t, v in steps]
    deck = [
        "* kickback: stage 1 on its input pins over in-range and over-range levels",
        f'.include "{env("SIGNOFF_HEADER")}"',
        f'.include "{env("SIGNOFF_NETLIST")}"',
        *circuit,
        "* inputs: ideal sources into the stage1 bench's 200 ohm a side",
        f"vsp inps 0 {pwl(vp)}",
        f"vsn inns 0 {pwl(vn)}",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "save " + " ".join(saved) + " vsp#branch vsn#branch",
        f"tran 0.05n {STOP:.4e} 0 0.1n",
        "wrdata waves.txt " + " ".join(f"v({n})" for n in saved) + " i(vsp) i(vsn)",
        "rusage totaltime",
        ".endc",
        ".end",
    ]
    folder = work / "run"
    simulate(folder, "\n".join(deck) + "\n")
    table = np.loadtxt(folder / "waves.txt")
    if table.ndim != 2 or table.shape[1] != len(saved) + 3:
        raise BenchError(f"waves.txt has {table.shape} values, expected {len(saved) + 3} columns")
    t = table[:, 0]
    waves = {n: table[:, k + 1] for k, n in enumerate(saved)}
    waves["0"] = np.zeros_like(t)
    # current into the source's + terminal, so the charge a pin takes from its source is its negative
    supply = {"p": -table[:, -2], "n": -table[:, -1]}

    rows, passed, figures = [], [], []
    for level, start, end, periods in level_windows():
        inside = (t >= start) & (t <= end)
        charges = {side: charge_per_clock(t, supply[side], [n * T for n in periods], T) for side in "pn"}
        kicks, diff_kicks = [], []
        for n in periods:
            edge = crossing(t, waves["l1"], vdd / 2, True, n * T)
            if edge > n * T + T / 2 + 5e-9:
                raise BenchError(f"the latch clock rises at {edge:g} s, outside the sampling phase of period {n}")
            kicks += [kick(t, waves[pin], edge, KICK_WINDOW) for pin in ("vinp", "vinn")]
            diff_kicks.append(kick(t, waves["vinp"] - waves["vinn"], edge, KICK_WINDOW))
        low, high, outside = excursion([waves[n][inside] for n in plates], vdd)
        windowed = {n: w[inside] for n, w in waves.items()}
        channel, device, pair = terminal_stress(devices, windowed, CHANNEL)
        junction, junction_device, junction_pair = terminal_stress(devices, windowed, JUNCTION)
        ok = outside <= RAIL_MARGIN and channel <= vdd
        passed.append((abs(level), ok))
        rows.append((level, charges, kicks, diff_kicks, low, high, channel, device, pair, junction,
                     junction_device, junction_pair, ok))
        name = tag(level)
        figures += [(f"charge_p_pc_{name}", max(charges["p"], key=abs) * 1e12),
                    (f"charge_n_pc_{name}", max(charges["n"], key=abs) * 1e12),
                    (f"kick_mv_{name}", max(abs(k) for k in kicks) * 1e3),
                    (f"plate_min_v_{name}", low), (f"plate_max_v_{name}", high),
                    (f"stress_v_{name}", channel), (f"junction_v_{name}", junction)]

    with open(work / "kickback.txt", "w") as f:
        f.write(f"# kickback at {env('SIGNOFF_CORNER')}, {vdd} V, {env('SIGNOFF_TEMP')} C; charges in pC a clock,"
                f" kicks in mV\n")
        f.write("# level_v charge_p charge_n kick_max kick_diff plate_min_v plate_max_v channel_v device pair"
                " junction_v device pair within\n")
        for (level, charges, kicks, diff_kicks, low, high, channel, device, pair, junction, jd, jp, ok) in rows:
            f.write(f"{level:+.2f} {' '.join(f'{q * 1e12:+.4f}' for q in charges['p'])}"
                    f" {' '.join(f'{q * 1e12:+.4f}' for q in charges['n'])}"
                    f" {max(abs(k) for k in kicks) * 1e3:.2f} {max(abs(k) for k in diff_kicks) * 1e3:.2f}"
                    f" {low:.3f} {high:.3f} {channel:.3f} {device} {pair} {junction:.3f} {jd} {jp}"
                    f" {'yes' if ok else 'no'}\n")

    in_range = [r for r in rows if abs(r[0]) <= IN_RANGE]
    for side in "pn":
        charges = [q for r in in_range for q in r[1][side]]
        yield f"charge_{side}_pc_mean", float(np.mean(charges)) * 1e12
        yield f"charge_{side}_pc_worst", max(charges, key=abs) * 1e12
    yield "kick_mv", max(abs(k) for r in in_range for k in r[2]) * 1e3
    yield "kick_diff_mv", max(abs(k) for r in in_range for k in r[3]) * 1e3
    largest = 0.0
    for magnitude in sorted({m for m, _ in passed}):
        if all(ok for m, ok in passed if m <= magnitude):
            largest = magnitude
    yield "in_range_ok", int(all(ok for m, ok in passed if m <= IN_RANGE))
    yield "range_diff_v", largest
    yield "range_low_v", VCM - largest / 2
    yield "range_high_v", VCM + largest / 2
    yield from figures


if __name__ == "__main__":
    main(body)
