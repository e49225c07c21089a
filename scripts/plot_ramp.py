#!/usr/bin/env python3
"""Plot of one adc_ramp run: code against vin with the ideal transfer, and DNL by code.

Usage: python3 scripts/plot_ramp.py RUN_FOLDER OUT.png "caption"
RUN_FOLDER holds ramp.txt and ramp_params.txt of an adc_ramp or adc_vdd_ramp run.
The PNG files in doc/plots are written by this script.
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import adc_ramp  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, out, caption = argv
    params = adc_ramp.read_params(os.path.join(folder, "ramp_params.txt"))
    table = adc_ramp.read_table(os.path.join(folder, "ramp.txt"))
    result = adc_ramp.figures(table, params)
    vin = [value * 1e3 for value in result["vins"]]
    codes = result["codes"]
    refn, refp = result["refn_v"] * 1e3, result["refp_v"] * 1e3
    lsb = (refp - refn) / 16

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    left.step(vin, codes, where="post", label="measured code")
    ideal = [min(15, max(0, int((value - refn) // lsb))) for value in vin]
    left.step(vin, ideal, where="post", linestyle="--", label="ideal, from the pin voltages")
    left.set_xlabel("vin (mV)")
    left.set_ylabel("code")
    left.set_yticks(range(0, 16, 3))
    left.legend(fontsize=8)
    left.grid(alpha=0.3)
    right.bar(range(1, 15), result["dnl"])
    right.axhline(0.5, color="red", linewidth=0.8)
    right.axhline(-0.5, color="red", linewidth=0.8)
    right.set_xlabel("code")
    right.set_ylabel("DNL (LSB)")
    right.set_ylim(-0.6, 0.6)
    right.grid(alpha=0.3)
    figure.suptitle(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
