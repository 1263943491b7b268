"""The whole-converter bench: weipa_core with the controller weipa_ctrl in d_cosim, fed by the bench set-up
of benches/setup.inc (inputs through 200 ohm a side, references and clock through 50 ohm, clock and
power-down with 1 ns edges, IBIAS from a PMOS mirror on its own supply). Shared by the adc and wake
command benches; each writes decks with this module and runs them under the sign-off's header and cells.

Clock: CLK rises at n*T (n = 0, 1, ...), high for T/2. A sample taken in the CLK-high half of period n
reaches DOUT at the controller's rising edge n+5 and is read just before CLK rises at (n+6)*T.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.power import SOURCES, macro_current  # noqa: E402
from meas.wave import MeasureError, read_wrdata  # noqa: E402

T = 50e-9                 # 20 MS/s
LATENCY = 6               # a sample of period n is read before CLK rises at (n + LATENCY) * T
READ_BEFORE = 2e-9        # read that far ahead of the rising edge
VCM = 0.9
BENCHES = ROOT / "benches"
COSIM = ROOT / "build/cosim/weipa_ctrl_cosim.so"
PIPELINE = ["spice/weipa_stage_a.spice", "spice/weipa_stage_b.spice", "spice/weipa_stage1.spice",
            "spice/weipa_flash.spice", "spice/weipa_core.spice"]
OUTPUTS = [f"d{k}" for k in range(8)] + ["valid"]


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return value


def pwl(points):
    """A PWL source body from (time, value) pairs, with 1 ns edges between held levels."""
    return "pwl(" + " ".join(f"{t:.4e} {v:.6f}" for t, v in points) + ")"


def held_levels(levels, edge=1e-9):
    """(start time, level) changes -> PWL points with an edge of `edge` seconds at each change."""
    points = [(0.0, levels[0][1])]
    for t, v in levels[1:]:
        points += [(t, points[-1][1]), (t + edge, v)]
    return points


# the core's digit outputs, in the controller's input order: stage upper bits, stage lower bits, flash
DIGITS = [f"d{j}h" for j in range(1, 7)] + [f"d{j}l" for j in range(1, 7)] + ["f0a", "f1a", "f2a"]


# stages 1 to 3's residues (differential, on the next stage's plates), their digits and the early phases
# that end the next stage's sampling
PROBES = {"r1": "v(xdut.s2fp)-v(xdut.s2fn)", "r2": "v(xdut.s3fp)-v(xdut.s3fn)", "r3": "v(xdut.s4fp)-v(xdut.s4fn)",
          "p1e": "v(xdut.p1e)", "p2e": "v(xdut.p2e)", "d1h": "v(d1h)", "d1l": "v(d1l)", "d2h": "v(d2h)",
          "d2l": "v(d2l)", "d3h": "v(d3h)", "d3l": "v(d3l)"}
PROBE_NODES = "xdut.s2fp xdut.s2fn xdut.s3fp xdut.s3fn xdut.s4fp xdut.s4fn xdut.p1e xdut.p2e d1h d1l d2h d2l d3h d3l"


# a relative tolerance of 5e-3 (ngspice's default 1e-3) takes 44 % less CPU and reads the same codes, power
# within 0.07 % and the same wake-up; it moves stage 1 and 2's residues by at most 0.05 and 0.10 mV at the
# input, and the adc run's step, carry and agreement figures by at most 0.04 LSB and 0.002 mV against reltol
# 2e-3 at tt (doc/cpu.rst): for every whole-converter run
RELTOL = "reltol=5e-3"


def pd_params(pd_levels):
    """setup.inc's power-down parameters from [(time, level)]: high from 0, released, and at most once
    asserted and released again; events not given stay after the run."""
    names = ["trelease", "tpd2", "trelease2"]
    if not pd_levels or pd_levels[0] != (0.0, 1) or len(pd_levels) > 4:
        raise BenchError(f"power-down {pd_levels}: expected high from 0, then at most three changes")
    out = []
    for k, (t, level) in enumerate(pd_levels[1:]):
        if level != k % 2:
            raise BenchError(f"power-down {pd_levels}: the changes must alternate from high")
        out.append(f"{names[k]}={t:.6e}")
    return ".param " + " ".join(out) if out else ""


def deck(title, vin_levels, pd_levels, stop, save_supply=True, save_digits=False, save_probes=False, options="",
         vin_source=None):
    """The bench deck text. vin_levels and pd_levels: [(time, value)] held from each time on; options are
    added to the deck's .options line; vin_source, where given, is the differential input's source body in
    place of vin_levels (a sin(), say)."""
    vdd = float(env("SIGNOFF_VDD"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing: run 'make cosim' first")
    ins = ["lclk_d", "pd_d"] + [f"dh{j}" for j in range(1, 7)] + [f"dl{j}" for j in range(1, 7)] + ["f0", "f1", "f2"]
    analog_in = ["lclk", "pd"] + DIGITS
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *[f'.include "{ROOT / p}"' for p in PIPELINE],
        f'.include "{BENCHES / "setup.inc"}"',
        pd_params(pd_levels),
        f"vvid vid 0 {vin_source or pwl(held_levels(vin_levels))}",
        "xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk pd d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l",
        "+ f0a f1a f2a lclk weipa_core",
        "* the controller weipa_ctrl in d_cosim; the bridges' thresholds sit at 45 % and 55 % of VDD",
        f".model a2d adc_bridge(in_low={0.45 * vdd:.3f} in_high={0.55 * vdd:.3f} rise_delay=1e-10 fall_delay=1e-10)",
        f".model d2a dac_bridge(out_low=0 out_high={vdd:.3f} t_rise=2e-10 t_fall=2e-10)",
        f'.model ctrl d_cosim simulation="{COSIM}"',
        f"abrin [{' '.join(analog_in)}] [{' '.join(ins)}] a2d",
        f"actrl [{' '.join(ins)}] [o0 o1 o2 o3 o4 o5 o6 o7 ov] ctrl",
        f"abrout [o0 o1 o2 o3 o4 o5 o6 o7 ov] [{' '.join(OUTPUTS)}] d2a",
        "* the comparators' outputs see the bridges' input load only: give them the controller's estimated pin load",
        *[f"cpin{n} {n} 0 5f" for n in DIGITS],
        "* KLU and a 1 ns step limit read the same codes as the default solver at 0.2 ns, in half the CPU",
        f".options klu {options}".rstrip(),
        ".control",
        "set num_threads=1",
        "save " + " ".join(OUTPUTS) + (" vvdd#branch vibias#branch" if save_supply else "")
        + (" " + " ".join(DIGITS) if save_digits else "") + (" " + PROBE_NODES if save_probes else ""),
        f"tran 1n {stop:.4e} 0 1n",
        "wrdata outputs.txt " + " ".join(f"v({n})" for n in OUTPUTS),
        "rusage totaltime",
    ]
    if save_digits:
        lines.append("wrdata digits.txt " + " ".join(f"v({n})" for n in DIGITS))
    if save_probes:
        lines.append("wrdata probes.txt " + " ".join(PROBES.values()))
    if save_supply:
        lines.append("wrdata supply.txt " + " ".join(f"i({name})" for name in SOURCES))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


FATAL = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|could not find a valid modelname|too (few|many) parameters")


def simulate(folder, text):
    """Run one deck in its own folder; its ngspice log, or BenchError on any ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "bench.sp", "-o", "ngspice.log"], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    bad = FATAL.search(log)
    if done.returncode or bad:
        raise BenchError(f"{folder}: ngspice failed (exit {done.returncode}): {bad[0] if bad else 'no log'}")
    return log


FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


def run_deck(folder, deck, params=""):
    """Run a deck of benches/ under the sign-off's header and cells in its own folder; its figures as a dict."""
    title, body = (BENCHES / deck).read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include (\S+)", lambda m: f'.include "{BENCHES / m[1]}"', body)
    text = "\n".join([title, f'.include "{env("SIGNOFF_HEADER")}"', f'.include "{env("SIGNOFF_NETLIST")}"',
                      params, body])
    log = simulate(folder, text)
    figures = {}
    for name, value in FIGURE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{folder}: {name} printed as {value!r}")
    return figures


def need(figures, names, folder):
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"{folder}: no value for {', '.join(missing)}")
    return [figures[n] for n in names]


def run(folder, text):
    """Run one converter deck; it must write its outputs."""
    simulate(folder, text)
    if not (folder / "outputs.txt").exists():
        raise BenchError(f"{folder}: ngspice wrote no outputs")
    return folder


def outputs(folder):
    return read_wrdata(folder / "outputs.txt", OUTPUTS)


def digits(folder):
    return read_wrdata(folder / "digits.txt", DIGITS)


def probes(folder):
    return read_wrdata(folder / "probes.txt", list(PROBES))


def supply(folder):
    """(times, current into the macro from VDD and the bias input)."""
    times, cols = read_wrdata(folder / "supply.txt", list(SOURCES))
    return times, macro_current(cols)


def main(body):
    """Run a bench body; print its figures; exit non-zero on any failure."""
    try:
        for name, value in body():
            print(f"{name} = {value:.6g}")
    except (BenchError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
