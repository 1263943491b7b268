#!/usr/bin/env python3
"""Plot opamp 1's supply current and its plates over two clocks from a run of the ota_tran bench.

Usage: python3 tools/plot_ota.py RUN_FOLDER OUT.png "CORNER WORDS"
Made by 'make ota-plot' (matplotlib from PyPI); RUN_FOLDER holds ota_tran.txt.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NAMES = ["p2", "iamp", "outp", "outn", "s1fp", "s1fn", "s2fp", "s2fn", "s2ap", "s2an", "s2bp", "s2bn"]
START, STOP = 400e-9, 500e-9


def load(path):
    rows = [list(map(float, line.split())) for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows or any(len(r) != 2 * len(NAMES) for r in rows):
        sys.exit(f"plot_ota: {path} is not a {len(NAMES)}-vector wrdata table")
    rows = [r for r in rows if START <= r[0] <= STOP]
    if not rows:
        sys.exit(f"plot_ota: {path} has no points between {START} and {STOP} s")
    return [r[0] * 1e9 for r in rows], {n: [r[2 * k + 1] for r in rows] for k, n in enumerate(NAMES)}


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    t, v = load(Path(sys.argv[1]) / "ota_tran.txt")
    fig, (top, mid, low) = plt.subplots(3, 1, figsize=(7, 6.4), dpi=90, sharex=True)
    top.plot(t, [i * 1e6 for i in v["iamp"]], color="k")
    top.set_ylabel("opamp 1 supply (uA)")
    top.fill_between(t, 0, [500 if p > 0.9 else 0 for p in v["p2"]], color="0.9", step="mid")
    top.set_ylim(-20, 520)
    mid.plot(t, v["outp"], label="OUTP")
    mid.plot(t, v["outn"], label="OUTN")
    mid.plot(t, v["s1fp"], "--", label="own Cf plate P")
    mid.set_ylabel("opamp node (V)")
    mid.legend(fontsize=7, loc="upper right")
    for name, label in (("s2fp", "next Cf P"), ("s2ap", "next Cs_a P"), ("s2bp", "next Cs_b P"),
                        ("s2fn", "next Cf N"), ("s2an", "next Cs_a N"), ("s2bn", "next Cs_b N")):
        low.plot(t, v[name], label=label)
    low.set_ylabel("next stage plates (V)")
    low.set_xlabel("time (ns); grey: opamp on (phi2)")
    low.legend(fontsize=7, ncol=2, loc="upper right")
    fig.suptitle(f"weipa_ota_a in stage 1, schematic, {sys.argv[3]}", fontsize=9)
    fig.tight_layout()
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
