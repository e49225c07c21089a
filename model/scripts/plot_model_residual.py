#!/usr/bin/env python3
"""Generates doc/plots/model_residual.png, the residual offset over the model converters of make model-residual.

Usage: python3 model/scripts/plot_model_residual.py OUT.png CORNER=RESIDUALS ...
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_residual  # noqa: E402

BIN_MV = 0.1
STYLES = ["-", "--", ":"]


def main(argv):
    if len(argv) < 2 or not all("=" in argument for argument in argv[1:]):
        print(__doc__, file=sys.stderr)
        return 2
    out, runs = argv[0], [argument.split("=", 1) for argument in argv[1:]]

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    edges = [BIN_MV * (index - 30) for index in range(61)]
    for (corner, path), style in zip(runs, STYLES * len(runs)):
        try:
            rows = model_residual.read_residuals(path)
        except model_residual.ResidualError as error:
            print(f"plot_model_residual: {error}", file=sys.stderr)
            return 2
        figures = model_residual.statistics(rows)
        values = [row["residual_v"] * 1e3 for row in rows]
        axes.hist(values, bins=edges, histtype="step", linestyle=style, linewidth=1.0,
                  label=f"{corner}: {len(rows)} slices, worst {figures['residual_worst_mv']:+.2f} mV")
    limit = model_residual.LIMIT_MV
    for position in (-limit, limit):
        axes.axvline(position, color="tab:red", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_xlim(edges[0], edges[-1])
    axes.set_xlabel("residual offset after calibration (mV)")
    axes.set_ylabel(f"slices per {BIN_MV} mV")
    axes.set_title("model with the measured trim unit spread, limit of residual_offset in red", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
