#!/usr/bin/env python3
"""Plot the switch on-resistances from a run of the ron bench (doc/ron_ss.png).

Usage: python3 tools/plot_ron.py RUN_FOLDER OUT.png "CORNER WORDS"
RUN_FOLDER is the ron bench's run folder (it holds ron_rst.txt, ron_refp.txt, ron_refn.txt and
ron_samp.txt, written by benches/ron.sp). Made by 'make ron-plot' (matplotlib from PyPI).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def table(path, cols):
    rows = [list(map(float, line.split())) for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows or any(len(r) != 2 * cols for r in rows):
        sys.exit(f"plot_ron: {path} is not a {cols}-vector wrdata table")
    return [r[0] for r in rows], [[r[2 * k + 1] for r in rows] for k in range(cols)]


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    run, out, corner = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    fig, axes = plt.subplots(1, 4, figsize=(11, 2.8), dpi=90)
    panels = [("ron_rst.txt", "summing-node reset (nfet)", "VCMI (V)", ["stage a", "stage b"]),
              ("ron_refp.txt", "VREFP switch (pfet lvt)", "VREFP (V)", ["stage a", "stage b"]),
              ("ron_refn.txt", "VREFN switch (nfet lvt)", "VREFN (V)", ["stage a", "stage b"]),
              ("ron_samp.txt", "bootstrapped sampler", "VIN (V)", ["onto Cf", "onto Cs"])]
    for ax, (name, title, xlabel, labels) in zip(axes, panels):
        x, ys = table(run / name, 2)
        if name == "ron_samp.txt":  # a transient: VIN ramps 0.6 -> 1.2 V from 50 ns to 1050 ns
            keep = [k for k, t in enumerate(x) if 60e-9 <= t <= 1050e-9]
            x = [0.6 + 0.6 * (x[k] - 50e-9) / 1e-6 for k in keep]
            ys = [[y[k] for k in keep] for y in ys]
        for y, label in zip(ys, labels):
            ax.plot(x, y, label=label)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel(xlabel, fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    axes[0].set_ylabel("Ron (ohm)", fontsize=8)
    fig.suptitle(f"Switch on-resistance at {corner} (schematic, benches/ron.sp)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
