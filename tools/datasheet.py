#!/usr/bin/env python3
"""Write the datasheet's generated part from a sign-off run: doc/datasheet_tables.rst (included by
doc/datasheet.rst) and the plots doc/datasheet_*.png.

Usage: python3 tools/datasheet.py RUN_FOLDER --stage1 STAGE1_RUN_FOLDER [--run "name of the run"]
RUN_FOLDER is the run of signoff/weipa.toml (build/signoff/weipa), STAGE1_RUN_FOLDER that of
signoff/weipa_stage1.toml. Every figure it writes names the run. A plot whose data is missing stops the
generator with an error after everything else is written.
"""
import argparse
import csv
import datetime
import json
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyBboxPatch  # noqa: E402

import converter  # noqa: E402
import wake  # noqa: E402
from meas.codes import code_at  # noqa: E402
from meas.wave import MeasureError, read_wrdata  # noqa: E402
from signoff_run import AGREEMENT, PARAMETERS, RunError, drawn_benches, table_rows  # noqa: E402

GENERATOR = "tools/datasheet.py"
STAIRCASE_CORNERS = ["tt", "ss", "ff"]


class DatasheetError(RunError):
    pass


# reading the run

def read_rows(*names):
    """Rows, corners by name, and the benches that no corner bears on (their rows sit at tt)."""
    rows, corners, flat = [], {}, set()
    for name in names:
        config = tomllib.loads((ROOT / name).read_text())
        rows += config.get("spec", [])
        corners.update({c["name"]: c for c in config.get("corner", [])})
        for bench in config.get("bench", []):
            if "no_corners" in bench:
                flat.add(bench["name"])
    return rows, corners, flat


def read_values(spec):
    path = spec / "values.csv"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run signoff first")
    values = {}
    with open(path) as f:
        for line in csv.DictReader(f):
            try:
                value = float(line["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise DatasheetError(f"{path}: unreadable line {line}") from error
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return values


def read_table(spec, rows):
    """The sign-off's own table, by row name."""
    return {name: cells for name, _, cells in table_rows(spec, rows)[1]}


def read_pending():
    pending = {}
    for line in (ROOT / "signoff/pending").read_text().split("\n"):
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def read_report(folder):
    path = folder / "report.json"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run signoff first")
    return json.loads(path.read_text())


def read_columns(path, count):
    """Rows of `count` numbers from a text table; '#' lines are comments."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    rows = []
    for n, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            row = [float(w) for w in words]
        except ValueError as error:
            raise DatasheetError(f"{path}:{n}: not a number: {error}") from error
        if len(row) != count:
            raise DatasheetError(f"{path}:{n}: {len(row)} columns, expected {count}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return list(zip(*rows))


# the characteristics tables

def number(value):
    return f"{value:.5g}"


def conditions(row, corners, flat):
    if row["figure"].split(".")[0] in flat:
        return "no analog corner"
    names = row.get("corners") or list(corners)
    parts = [", ".join(names)]
    at = row.get("at", {})
    if "vdd" in at:
        vdd = at["vdd"] if isinstance(at["vdd"], list) else [at["vdd"]]
        parts.append(" and ".join(f"{v:g}" for v in vdd) + " V")
    if "temp" in at:
        temp = at["temp"] if isinstance(at["temp"], list) else [at["temp"]]
        parts.append(" and ".join(f"{t:g}" for t in temp) + " C")
    if row.get("samples"):
        parts.append(f"{row['samples']} mismatch samples")
    return "; ".join(parts)


def source(row, found, drawn):
    bench, _, figure = row["figure"].partition(".")
    if row["figure"] in PARAMETERS:
        return "committed model parameters against block benches on the schematic, first stage extracted"
    if bench == "model":
        return "model; parameters from block benches on the schematic, first stage extracted"
    if row["figure"] in AGREEMENT:
        return "model (committed typical parameters) against schematic, first stage extracted"
    if bench == "logic":
        return "RTL around the model (Verilator)" if figure == "failures" else "RTL (Icarus)"
    if bench == "flow":
        return "routed controller (OpenROAD)"
    kinds = sorted({netlist for _, _, netlist in found}) or ["schematic"]
    text = ", ".join("extracted first stage" if k == "layout" else k for k in kinds)
    if bench in drawn and "schematic" in kinds:
        text += ", first stage extracted"
    return text


def worst_at(row, cells, flat):
    if row["figure"].split(".")[0] in flat:
        return "-"
    return cells.get("Where") or "-"


def parameter(row):
    about = row.get("about", row["name"])
    about = re.sub(r"\s*\((transistors|model)[^()]*\)$", "", about)
    return about[0].upper() + about[1:]


def characteristics(rows, corners, flat, values, table, drawn, pending, report):
    """List-table lines of the rows, and the reasons of the rows not measured."""
    items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 14 8 8 8 6 12 12 14 8", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Limit", "     - Worst at", "     - Source", "     - Status"]
    missing = []
    for row in rows:
        name, found = row["name"], values.get(row["name"], [])
        cells = table.get(name)
        if cells is None:
            raise DatasheetError(f"the sign-off's table has no row {name}")
        if found:
            numbers = [v for _, v, _ in found]
            typical = [v for where, v, _ in found if where.split()[0] == "tt"]
            least, most = number(min(numbers)), number(max(numbers))
            typ = number(statistics.median(typical)) if typical else "-"
            status = cells.get("Status", "").replace(" on the schematic", "")
        else:
            least = typ = most = "not measured"
            status = "not measured"
            same = [r["name"] for r in rows if r["figure"] == row["figure"]]
            reason = next((pending[f"weipa:spec:{n}"] for n in [name, *same] if f"weipa:spec:{n}" in pending),
                          items.get(name, {}).get("text", "no value in this run"))
            missing.append((name, reason))
        lines += [f"   * - {parameter(row)}", f"     - {conditions(row, corners, flat)}", f"     - {least}",
                  f"     - {typ}", f"     - {most}", f"     - {row.get('unit', '') or '-'}",
                  f"     - {cells.get('Limit', '-')}", f"     - {worst_at(row, cells, flat)}",
                  f"     - {source(row, found, drawn)}", f"     - {status}"]
    return lines, missing


def area_lines(stage1_report):
    area = stage1_report.get("figures", {}).get("weipa_stage1.area_um2")
    wiring = stage1_report.get("figures", {}).get("weipa_stage1.wiring_fF")
    if area is None or wiring is None:
        raise DatasheetError("the first stage's run has no weipa_stage1.area_um2 or wiring_fF figure")
    return [".. list-table::", "   :header-rows: 1", "   :widths: 50 15 10 25", "",
            "   * - Item", "     - Value", "     - Unit", "     - Source",
            "   * - First stage as drawn (two samplers, opamp 1, capacitor array, two comparators)",
            f"     - {area:,.0f}", "     - um2", "     - layout",
            "   * - Extracted wiring capacitance of the first stage", f"     - {wiring:,.0f}", "     - fF",
            "     - extracted first stage",
            "   * - Whole macro", "     - not measured", "     - um2",
            "     - the rest of the macro is not drawn"]


# plots

def plot_staircase(spec, corners, out):
    fig, axes = plt.subplots(len(STAIRCASE_CORNERS), 1, figsize=(7, 4.6), sharex=True)
    for ax, corner in zip(axes, STAIRCASE_CORNERS):
        step, ideal, measured, error = read_columns(spec / "adc" / corner / "staircase.txt", 4)
        ax.plot(step, error, "o-", ms=3, lw=0.8, color="tab:blue")
        limit = 1.0 if corner == "tt" else 1.5
        for sign in (1, -1):
            ax.axhline(sign * limit, color="tab:red", lw=0.8, ls="--")
        ax.set_ylim(-2, 2)
        ax.set_ylabel("error (LSB)")
        setting = corners[corner]
        ax.text(0.01, 0.62, f"{corner}, {setting['vdd']:g} V, {setting['temp']:g} C", transform=ax.transAxes,
                fontsize=8, bbox={"fc": "white", "ec": "none", "pad": 1})
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("staircase step")
    axes[0].set_title("staircase error after an endpoint fit (dashed: limit)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def spectrum_folders(rows, corners):
    row = next(r for r in rows if r["name"] == "sndr")
    temps = row.get("at", {}).get("temp", [])
    return [(f"{corner}_temp_{t:g}", f"{corner}, {corners[corner]['vdd']:g} V, {t:g} C")
            for corner in row["corners"] for t in temps]


def plot_spectrum(spec, rows, corners, values, out):
    folders = spectrum_folders(rows, corners)
    found = {where: value for where, value, _ in values.get("sndr", [])}
    data = []
    for folder, label in folders:
        path = spec / "model" / folder / "spectrum.txt"
        if not path.exists():
            raise DatasheetError(f"{path} is missing: the model bench has not written its spectrum, so "
                                 f"{out.name} can't be drawn")
        data.append((read_columns(path, 3), folder, label))
    fig, axes = plt.subplots(len(data), 1, figsize=(7, 2.3 * len(data)), sharex=True, squeeze=False)
    for ax, ((_, freq, dbfs), folder, label) in zip(axes[:, 0], data):
        # bin 0 is the mid-scale offset of the codes, not part of the signal
        ax.plot([f / 1e6 for f in freq[1:]], dbfs[1:], lw=0.6, color="tab:blue")
        where = folder.replace("_temp_", " temp=")
        sndr = f", SNDR {found[where]:.1f} dB" if where in found else ""
        ax.text(0.01, 0.85, f"{label}{sndr}", transform=ax.transAxes, fontsize=9)
        ax.set_ylim(-120, 5)
        ax.set_ylabel("dBFS")
        ax.grid(alpha=0.3)
    axes[-1, 0].set_xlabel("frequency (MHz)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def plot_wake(spec, corners, out):
    path = spec / "wake" / "tt" / "run" / "outputs.txt"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: the wake bench's run at tt is not in this run folder")
    vdd = corners["tt"]["vdd"]
    try:
        times, cols = read_wrdata(path, converter.OUTPUTS)
        edges = [n * converter.T - converter.READ_BEFORE for n in range(1, int(times[-1] / converter.T) + 1)]
        reads = [(t, *code_at(times, cols, t, vdd)) for t in edges]
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from error
    pd = [(0.0, 1), (wake.RELEASE_LONG, 0), (wake.PD_AT, 1), (wake.RELEASE_SHORT, 0), (times[-1], 0)]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for flag, style, label in ((1, "o", "VALID high"), (0, "x", "VALID low")):
        points = [(t * 1e6, code) for t, code, valid in reads if valid == flag]
        if points:
            top.plot(*zip(*points), style, ms=3.5, label=label)
    top.set_ylabel("DOUT (code)")
    top.set_ylim(-10, 265)
    top.legend(fontsize=8, loc="center right")
    top.set_title("wake-up at tt, 1.8 V, 27 C: DOUT read before each rising CLK edge", fontsize=10)
    bottom.plot([t * 1e6 for t in times], cols["valid"], lw=0.9, label="VALID")
    steps = [(a[0] * 1e6, b[0] * 1e6, a[1]) for a, b in zip(pd, pd[1:])]
    for start, stop, level in steps:
        if level:
            for ax in (top, bottom):
                ax.axvspan(start, stop, color="0.85", lw=0)
    bottom.plot([], [], color="0.85", lw=6, label="PD high")
    bottom.set_ylabel("VALID (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8, loc="center right")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def plot_blocks(out):
    fig, ax = plt.subplots(figsize=(9, 3.8))
    ax.set_xlim(0, 18)
    ax.set_ylim(0.2, 7.4)
    ax.axis("off")

    def box(x, y, w, h, text, size=8, color="#e8eef7"):
        ax.add_patch(FancyBboxPatch((x, y), w, h, boxstyle="round,pad=0.05", fc=color, ec="0.2", lw=0.8))
        ax.text(x + w / 2, y + h / 2, text, ha="center", va="center", fontsize=size)

    def wire(*points, label=None, at=None):
        xs, ys = zip(*points)
        ax.plot(xs[:-1], ys[:-1], color="0.2", lw=0.8)
        ax.annotate("", points[-1], points[-2], arrowprops={"arrowstyle": "-|>", "lw": 0.8, "color": "0.2"})
        if label:
            ax.text(*at, label, fontsize=7, va="center")

    # signal path
    y, h = 3.2, 1.1
    box(1.2, y, 1.6, h, "input\nsampler\n(bootstrapped)", 7)
    wire((0.1, y + h / 2), (1.2, y + h / 2), label="VINP\nVINN", at=(0.1, y + h / 2 + 0.4))
    xs = [3.3 + 1.75 * k for k in range(6)]
    for k, x in enumerate(xs):
        box(x, y, 1.35, h, f"stage {k + 1}\n1.5 bit", 8, "#dbe8d4")
    box(13.8, y, 1.35, h, "flash\n2 bit", 8, "#dbe8d4")
    wire((2.8, y + h / 2), (3.3, y + h / 2))
    for x in xs:
        wire((x + 1.35, y + h / 2), (x + 1.75, y + h / 2))

    # digits and controller
    box(3.3, 0.5, 11.85, 1.0, "controller weipa_ctrl: alignment, redundancy correction, clamp, "
        "PD synchroniser, VALID", 8, "#f3e6d0")
    for x in [*xs, 13.8]:
        wire((x + 0.675, y), (x + 0.675, 1.5))
    ax.text(xs[0] + 0.75, 2.35, "digits", fontsize=7, va="center")
    wire((15.15, 0.75), (17.9, 0.75), label="DOUT[7:0], VALID", at=(15.5, 0.5))

    # bias, clock and power-down
    box(3.3, 5.5, 4.6, 1.0, "bias tree: cascoded mirrors\nfrom IBIAS, VCMI", 7, "#efe0ef")
    box(9.3, 5.5, 4.6, 1.0, "clock generator: φ1, φ2, early phases,\nlatch clocks, logic clock", 7, "#efe0ef")
    wire((0.1, 6.0), (3.3, 6.0), label="IBIAS", at=(0.3, 6.2))
    wire((0.1, 7.0), (11.6, 7.0), (11.6, 6.5), label="CLK", at=(0.3, 7.2))
    wire((6.6, 5.5), (6.6, y + h), label="bias lines to every stage", at=(6.7, 4.55))
    wire((12.6, 5.5), (12.6, y + h), label="phases to every stage", at=(12.7, 4.55))
    wire((13.9, 5.8), (16.6, 5.8), (16.6, 1.05), (15.15, 1.05), label="logic clock", at=(14.1, 6.05))
    ax.plot([0.1, 16.0], [4.9, 4.9], color="0.2", lw=0.8)
    ax.text(0.3, 5.1, "PD", fontsize=7, va="center")
    wire((4.0, 4.9), (4.0, 5.5))
    wire((10.0, 4.9), (10.0, 5.5))
    wire((16.0, 4.9), (16.0, 1.3), (15.15, 1.3))
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


# the generated file

def figure(name, caption):
    return [f".. figure:: {name}", "   :width: 90%", "", f"   {caption}", ""]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("folder", help="run folder of signoff/weipa.toml")
    ap.add_argument("--stage1", required=True, help="run folder of signoff/weipa_stage1.toml")
    ap.add_argument("--run", default=None, help="the run's name as the tables print it")
    ap.add_argument("--out", default=str(ROOT / "doc"))
    args = ap.parse_args()
    folder, stage1, out = Path(args.folder), Path(args.stage1), Path(args.out)
    spec, spec1 = folder / "spec", stage1 / "spec"
    run = args.run or f"`signoff run` into {folder}, {datetime.date.today().isoformat()}"

    rows, corners, flat = read_rows("signoff/weipa.limits.toml", "signoff/weipa.toml")
    rows1, _, _ = read_rows("signoff/weipa_stage1.limits.toml", "signoff/weipa_stage1.toml")
    locked = {r["name"] for r in tomllib.loads((ROOT / "signoff/weipa.limits.toml").read_text()).get("spec", [])}
    report, report1 = read_report(folder), read_report(stage1)
    values, values1 = read_values(spec), read_values(spec1)
    table, table1 = read_table(spec, rows), read_table(spec1, rows1)
    pending, drawn = read_pending(), drawn_benches(spec)

    spec_rows = [r for r in rows if r["name"] in locked]
    own_rows = [r for r in rows if r["name"] not in locked]
    main_lines, missing = characteristics(spec_rows, corners, flat, values, table, drawn, pending, report)
    stage1_lines, missing1 = characteristics(rows1, corners, set(), values1, table1, set(), pending, report1)
    own_lines, missing2 = characteristics(own_rows, corners, flat, values, table, drawn, pending, report)

    text = [f".. generated by {GENERATOR} from the sign-off run below; do not edit by hand", "",
            "Electrical characteristics", "--------------------------", "",
            f"Run: {run}; verdict SIGNOFF {report.get('verdict', '?')} for the converter and SIGNOFF "
            f"{report1.get('verdict', '?')} for the drawn first stage. Min and Max are over every corner, "
            "temperature, supply and mismatch sample at which the row was run; Typ is the value at tt, the "
            "median where tt was run more than once (temperatures, samples, several opamps). Worst at names "
            "the run whose figure lies nearest its limit.", "",
            *main_lines, "", "The first stage as drawn, in its own configuration (same run):", "",
            *stage1_lines, ""]
    if missing or missing1:
        text += ["Rows not measured in this run:", ""]
        text += [f"* ``{name}``: {reason}" for name, reason in missing + missing1] + [""]
    text += ["Design checks", "-------------", "",
             "The project's own rows, from the cases of the WEIPA design review and the crossed corners, "
             "in the same run:", "", *own_lines, ""]
    if missing2:
        text += ["Rows not measured in this run:", ""]
        text += [f"* ``{name}``: {reason}" for name, reason in missing2] + [""]
    text += ["Area", "----", "", f"From the first stage's run ({run}):", "", *area_lines(report1), "",
             "Typical performance curves", "--------------------------", ""]
    text += figure("datasheet_staircase.png",
                   f"Staircase error of every step at tt, ss and ff after an endpoint fit (schematic, first "
                   f"stage extracted; adc bench, run {run}).")
    text += figure("datasheet_spectrum.png",
                   f"Output spectrum of a near-Nyquist tone at ss, 1.62 V, -20 C and 85 C (model; model "
                   f"bench, run {run}).")
    text += figure("datasheet_wake.png",
                   f"Wake-up at tt from a long power-down and from one of 1 us, DOUT and VALID (schematic, "
                   f"first stage extracted; wake bench, run {run}).")
    out.mkdir(parents=True, exist_ok=True)
    (out / "datasheet_tables.rst").write_text("\n".join(text).rstrip() + "\n")

    failed = []
    plots = [("datasheet_staircase.png", lambda path: plot_staircase(spec, corners, path)),
             ("datasheet_spectrum.png", lambda path: plot_spectrum(spec, rows, corners, values, path)),
             ("datasheet_wake.png", lambda path: plot_wake(spec, corners, path)),
             ("datasheet_blocks.png", plot_blocks)]
    for name, draw in plots:
        try:
            draw(out / name)
        except DatasheetError as error:
            failed.append(f"{name}: {error}")
    if failed:
        sys.exit("datasheet: " + "\ndatasheet: ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"datasheet: {error}")
