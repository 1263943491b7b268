#!/usr/bin/env python3
"""Write the README's results table from a sign-off run (build/signoff/weipa/spec/table.md and values.csv).

Usage: python3 tools/results_table.py [RUN_FOLDER] [--run "name of the run"]
The table between the README's results markers is replaced; every row names the run that made it and
the netlist its figures come from (schematic, extracted, or configured for the logic and flow benches).
"""
import argparse
import csv
import json
import datetime
import sys
import tomllib
from pathlib import Path

from signoff_run import AGREEMENT, PARAMETERS, RunError, drawn_benches, table_rows

ROOT = Path(__file__).resolve().parent.parent


def stage1_lines(folder):
    """The drawn first stage's table, area and wiring from its own configuration's run."""
    table, report = folder / "spec" / "table.md", folder / "report.json"
    if not table.exists() or not report.exists():
        sys.exit(f"results_table: {table} or {report} is missing: run signoff on signoff/weipa_stage1.toml first")
    result = json.loads(report.read_text())
    figures = result.get("figures", {})
    area, wiring = figures.get("weipa_stage1.area_um2"), figures.get("weipa_stage1.wiring_fF")
    if area is None or wiring is None:
        sys.exit(f"results_table: {report} has no area or wiring figure of weipa_stage1")
    verdict = result.get("verdict", "?")
    return [f"Drawn first stage (`signoff run signoff/weipa_stage1.toml`, same run, verdict {verdict}): DRC and LVS as",
            f"judged there, area {area:,.0f} um2, extracted wiring capacitance {wiring:,.0f} fF.", "",
            *table.read_text().strip().split("\n")]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("folder", nargs="?", default=str(ROOT / "build/signoff/weipa"))
    ap.add_argument("--run", default=None)
    ap.add_argument("--stage1", default=None, help="run folder of signoff/weipa_stage1.toml")
    args = ap.parse_args()
    spec = Path(args.folder) / "spec"
    table, values = spec / "table.md", spec / "values.csv"
    if not table.exists() or not values.exists():
        sys.exit(f"results_table: {table} or {values} is missing: run signoff first")
    kinds = {}
    with open(values) as f:
        for row in csv.DictReader(f):
            kinds.setdefault(row["row"], set()).add(row["netlist"])
    rows = []
    for name in ("signoff/weipa.limits.toml", "signoff/weipa.toml"):
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    try:
        heads, found = table_rows(spec, rows)
    except RunError as error:
        sys.exit(f"results_table: {error}")
    figure = {row["name"]: row.get("figure", "") for row in rows}
    bench = {name: f.split(".")[0] for name, f in figure.items()}
    drawn = drawn_benches(spec)
    run = args.run or f"`signoff run signoff/weipa.toml`, {datetime.date.today().isoformat()}"
    out = [f"Run: {run}. Netlist: `schematic` = transistor-level leaf cells from their xschem schematics;",
           "`model` = the real-number model, its parameters from block benches at the same corner (the agreement rows:",
           "the committed typical parameter file, which params_match_typ holds to the block benches);",
           "`stage 1 extracted` = the bench's first stage is the drawn weipa_stage1 from its extracted layout (C only),",
           "the rest of the converter schematics; `layout` = the drawn cell alone; `configured` = the logic and flow",
           "benches' own netlists; `not measured` rows are pending.",
           "", heads[0].rstrip("|") + "| Row name | Netlist |", heads[1].rstrip("|") + "|---|---|"]
    for name, line, _ in found:
        netlist = ", ".join(sorted(kinds.get(name, []))) or "-"
        if bench.get(name) in drawn and netlist != "-":
            netlist += ", stage 1 extracted"
        # the model's figures: its parameters come from block benches on the netlist named
        if netlist != "-" and figure.get(name) in PARAMETERS:
            netlist = f"committed model parameters against block benches on: {netlist}"
        elif netlist != "-" and bench.get(name) == "model":
            netlist = f"model (block benches: {netlist})"
        elif netlist != "-" and figure.get(name) in AGREEMENT:
            netlist = f"model (committed typical parameters) against {netlist}"
        out.append(line.rstrip("|") + f"| {name} | {netlist} |")
    if args.stage1:
        out += ["", *stage1_lines(Path(args.stage1))]
    readme = ROOT / "README.md"
    text = readme.read_text()
    begin, end = "<!-- results:begin -->", "<!-- results:end -->"
    if begin not in text or end not in text:
        sys.exit("results_table: the README has no results markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    generated = "<!-- written by tools/results_table.py from the sign-off run's table; do not edit by hand -->"
    readme.write_text(head + begin + "\n" + generated + "\n" + "\n".join(out) + "\n" + end + tail)


if __name__ == "__main__":
    main()
