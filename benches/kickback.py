"""kickback bench (command, make kickback; no row): stage 1 as the stage1 bench drives and loads it (its
circuit, without its input sources and analysis), on the input pins through 200 ohm a side, clocked as in
the converter, over two samples at each of a sequence of differential input levels, from in range to twice
full scale. Writes kickback.txt (one row a level) in its folder and prints, over the in-range levels:

  charge_p_pc_mean, charge_n_pc_mean    charge that each pin's source gives over one clock, mean (pC)
  charge_p_pc_worst, charge_n_pc_worst  the same, largest in magnitude (pC)
  kick_mv, kick_diff_mv                 the largest step of a pin, and of the pins' difference, from
                                        the comparators' latch clock's rise to the samplers' opening (P1
                                        falls, 0.4-0.5 ns later) (mV)
  release_kick_mv                       the largest step of a pin within RELEASE_WINDOW after P1 falls,
                                        where the bootstrapped switches give back their channel charge (mV)

and, over every level, the absolute input range: range_diff_v, the largest level of the sequence at which,
for that level and every smaller one of either sign, no stage-1 plate or opamp output goes beyond the rails
by more than RAIL_MARGIN and the input drives no stage-1 MOSFET's gate-source, gate-drain or drain-source
voltage past VDD, with range_low_v and range_high_v, its single-ended levels, and in_range_ok (1 where
every level inside full scale meets this). The devices' worst pair (stress_v) is judged against VDD or,
where it exceeds VDD at zero input already, against its zero-input figure plus ADDED; added_v is its
value where it fails. strict_levels counts the levels, smallest first, at which every device, the
comparators' too, stays within VDD and the plates within RAIL_MARGIN of the rails. The comparators' latch
devices are printed apart (latch_v), and the bulk pairs (junction_v) are printed and not judged, because
the bootstrapped switches' gates sit VDD above the input by design. Each level's own figures are printed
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
LEVELS = [0.0, 0.25, -0.25, 0.45, -0.45, 0.6, -0.6, 0.75, -0.75, 1.0, -1.0]    # zero first: the stress reference
IN_RANGE = 0.5
SAMPLES = 2                  # samples a level: the first after the step, the second steady
FIRST = 5                    # first sample's period, after the bias has settled (as the stage1 bench)
STEP_AFTER = T / 2 + 5e-9    # the input moves 5 ns into phi2 of the period before a level's first sample
RELEASE_WINDOW = 2e-9
RAIL_MARGIN = 0.3
ADDED = 0.05                 # the overshoots that every level shows scatter by up to 0.03 V from level to level
STOP = (FIRST + SAMPLES * len(LEVELS)) * T + T / 2
# stage 1's plates and opamp outputs: its ports, and the Cs halves' top plates inside it
PLATE_PORTS = ["cfp", "cfn", "xp", "xn", "ofbp", "ofbn", "ocfp", "ocfn", "ocap", "ocan", "ocbp", "ocbn"]
INNER_PLATES = ["cap", "can", "cbp", "cbn"]
CHANNEL = ["gs", "gd", "ds"]
JUNCTION = ["gb", "db", "sb"]
LATCH = re.compile(r"xc(hi|lo)[._]")     # a comparator's internal node, drawn or in the schematic


def tag(level):
    return f"{'p' if level >= 0 else 'm'}{round(abs(level) * 100):03d}"


def harness():
    """The stage1 bench's circuit lines, without its differential input source vid, its input parameters
    and its analysis."""
    text = HARNESS.read_text()
    if "\n.control" not in text:
        raise BenchError(f"{HARNESS} has no .control section")
    title, body = text.split("\n.control")[0].split("\n", 1)
    lines, skip, removed = [], False, []
    for line in body.split("\n"):
        if line.startswith("+") and skip:
            continue
        skip = bool(re.match(r"vid vid 0 |\.param vina", line))
        if skip:
            removed.append(line.split()[0])
            continue
        lines.append(re.sub(r"^\.include (\S+)", lambda m: f'.include "{HARNESS.parent / m[1]}"', line))
    if sorted(removed) != [".param", "vid"]:
        raise BenchError(f"{HARNESS}: expected the input source vid and .param vina, found {removed}")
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
    netlist = "\n".join([Path(env("SIGNOFF_NETLIST")).read_text()]
                        + [(ROOT / f"spice/{name}.spice").read_text() for name in ("weipa_stage_a", "weipa_stage1")])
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
    saved = sorted((used - {"0"}) | {"vinp", "vinn", "l1", "p1"})
    latches = [d for d in devices if any(LATCH.search(n) for n in d[1])]
    others = [d for d in devices if d not in latches]
    if not latches or not others:
        raise BenchError(f"{len(latches)} comparator devices and {len(others)} others in stage 1")

    steps = held_levels([(0.0, LEVELS[0])] + [(a, v) for v, a, _, _ in level_windows()[1:]])
    deck = [
        "* kickback: stage 1 on its input pins over in-range and over-range levels",
        f'.include "{env("SIGNOFF_HEADER")}"',
        f'.include "{env("SIGNOFF_NETLIST")}"',
        *circuit,
        "* the differential input, which the bench set-up's einp and einn put on the pins through 200 ohm a side",
        f"vid vid 0 {pwl(steps)}",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "save " + " ".join(saved) + " einp#branch einn#branch",
        f"tran 0.05n {STOP:.4e} 0 0.1n",
        "wrdata waves.txt " + " ".join(f"v({n})" for n in saved) + " i(einp) i(einn)",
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
    # current into each pin source's + terminal, so the charge that the pin takes from it is its negative
    supply = {"p": -table[:, -2], "n": -table[:, -1]}

    rows, passed, strict, figures, zero = [], [], [], [], None
    for level, start, end, periods in level_windows():
        inside = (t >= start) & (t <= end)
        charges = {side: charge_per_clock(t, supply[side], [n * T for n in periods], T) for side in "pn"}
        kicks, diff_kicks, release_kicks = [], [], []
        for n in periods:
            edge = crossing(t, waves["l1"], vdd / 2, True, n * T)
            opens = crossing(t, waves["p1"], vdd / 2, False, edge)
            if not edge < opens < edge + 2e-9 < n * T + T / 2 + 5e-9:
                raise BenchError(f"the latch clock rises at {edge:g} s and P1 falls at {opens:g} s in period {n}")
            kicks += [kick(t, waves[pin], edge, opens - edge) for pin in ("vinp", "vinn")]
            diff_kicks.append(kick(t, waves["vinp"] - waves["vinn"], edge, opens - edge))
            release_kicks += [kick(t, waves[pin], opens, RELEASE_WINDOW) for pin in ("vinp", "vinn")]
        low, high, outside = excursion([waves[n][inside] for n in plates], vdd)
        windowed = {n: w[inside] for n, w in waves.items()}
        channel, device, pair = terminal_stress(others, windowed, CHANNEL)
        zero = channel if zero is None else zero
        added = channel if channel > max(vdd, zero + ADDED) else 0.0
        latch, latch_device, latch_pair = terminal_stress(latches, windowed, CHANNEL)
        junction, junction_device, junction_pair = terminal_stress(devices, windowed, JUNCTION)
        ok = outside <= RAIL_MARGIN and added == 0.0
        passed.append((abs(level), ok))
        strict.append((abs(level), outside <= RAIL_MARGIN and max(channel, latch) <= vdd))
        rows.append((level, charges, kicks, diff_kicks, release_kicks, low, high, (channel, device, pair),
                     (latch, latch_device, latch_pair), (junction, junction_device, junction_pair), ok))
        name = tag(level)
        figures += [(f"charge_p_pc_{name}", max(charges["p"], key=abs) * 1e12),
                    (f"charge_n_pc_{name}", max(charges["n"], key=abs) * 1e12),
                    (f"kick_mv_{name}", max(abs(k) for k in kicks) * 1e3),
                    (f"release_kick_mv_{name}", max(abs(k) for k in release_kicks) * 1e3),
                    (f"plate_min_v_{name}", low), (f"plate_max_v_{name}", high),
                    (f"stress_v_{name}", channel), (f"latch_v_{name}", latch), (f"junction_v_{name}", junction),
                    (f"added_v_{name}", added)]

    with open(work / "kickback.txt", "w") as f:
        f.write(f"# kickback at {env('SIGNOFF_CORNER')}, {vdd} V, {env('SIGNOFF_TEMP')} C; charges in pC a clock,"
                f" kicks in mV\n")
        f.write("# level_v charge_p (each clock) charge_n (each clock) kick_mv kick_diff_mv release_kick_mv"
                " plate_min_v plate_max_v stress_v device pair latch_v device pair junction_v device pair within\n")
        for level, charges, kicks, diff_kicks, release_kicks, low, high, *stresses, ok in rows:
            f.write(" ".join([f"{level:+.2f}", *(f"{q * 1e12:+.4f}" for q in charges["p"] + charges["n"]),
                              *(f"{max(abs(k) for k in ks) * 1e3:.2f}" for ks in (kicks, diff_kicks, release_kicks)),
                              f"{low:.3f}", f"{high:.3f}",
                              *(f"{v:.3f} {d} {p}" for v, d, p in stresses), "yes" if ok else "no"]) + "\n")

    in_range = [r for r in rows if abs(r[0]) <= IN_RANGE]
    for side in "pn":
        charges = [q for r in in_range for q in r[1][side]]
        yield f"charge_{side}_pc_mean", float(np.mean(charges)) * 1e12
        yield f"charge_{side}_pc_worst", max(charges, key=abs) * 1e12
    yield "kick_mv", max(abs(k) for r in in_range for k in r[2]) * 1e3
    yield "kick_diff_mv", max(abs(k) for r in in_range for k in r[3]) * 1e3
    yield "release_kick_mv", max(abs(k) for r in in_range for k in r[4]) * 1e3
    yield "latch_v", max(r[8][0] for r in rows)
    largest = 0.0
    for magnitude in sorted({m for m, _ in passed}):
        if all(ok for m, ok in passed if m <= magnitude):
            largest = magnitude
    yield "strict_levels", next((k for k, (_, ok) in enumerate(sorted(strict)) if not ok), len(strict))
    yield "in_range_ok", int(all(ok for m, ok in passed if m <= IN_RANGE))
    yield "range_diff_v", largest
    yield "range_low_v", VCM - largest / 2
    yield "range_high_v", VCM + largest / 2
    yield from figures


if __name__ == "__main__":
    main(body)
