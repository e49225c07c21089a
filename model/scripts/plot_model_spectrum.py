#!/usr/bin/env python3
"""Generates doc/plots/model_spectrum.png, the model's long spectrum at tt, from a record of make model-spectrum.

Usage: python3 model/scripts/plot_model_spectrum.py RECORD OUT.png
"""

import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "meas"))
import sndr  # noqa: E402

CLOCK_MHZ = 100.0
# a full-scale sine of the window swings 8 codes either way
FULL_SCALE_CODES = sndr.FULL_SCALE_V / 0.0125


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    record, out = argv
    try:
        with open(record) as handle:
            header = handle.readline().split()
        samples = int(header[1]) if len(header) == 4 and header[1].isdigit() else sndr.SAMPLES
        cycles, codes = sndr.read_record(record, samples)
        pairs = sndr.one_sided(codes, cycles)
        value = sndr.sndr_db(codes, cycles)
        spur_bin, spur_dbc = sndr.largest_spur(codes, cycles)
    except (OSError, sndr.RecordError) as error:
        print(f"plot_model_spectrum: {error}", file=sys.stderr)
        return 2

    reference = (FULL_SCALE_CODES * samples) ** 2 / 2
    frequency = [(k + 1) * CLOCK_MHZ / samples for k in range(len(pairs))]
    level = [10 * math.log10(max(power, 1e-30) / reference) for power in pairs]

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(frequency, level, color="tab:blue", linewidth=0.4)
    axes.set_xlim(0, CLOCK_MHZ / 2)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"model at tt, {samples} samples, {cycles * CLOCK_MHZ / samples:.3f} MHz at -0.5 dBFS",
                   fontsize=9)
    axes.text(0.98, 0.95, f"SNDR {value:.2f} dB\nlargest spur {spur_dbc:.1f} dBc at "
              f"{spur_bin * CLOCK_MHZ / samples:.2f} MHz", transform=axes.transAxes, ha="right", va="top",
              fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
