#!/usr/bin/env python3
"""Plot of the trim's temperature split: each planted share's offset change with the 27 C code held,
and the fraction of it the trim carries against the Id/gm law.

Usage: python3 scripts/plot_trim_split.py RECORD OUT.png "caption"
RECORD is the record of make review-trim-split (doc/review/review-trim-split.txt).
doc/plots/trim_drift.png is written by this script.
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_split  # noqa: E402

LABELS = {
    "pair_vth": "pair threshold +15 mV",
    "load_vth": "outp loads threshold +15 mV",
    "latch_vth": "latch threshold +15 mV",
    "pair_width": "pair width +5 %",
}
TEMPS = (-40, 27, 125)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    record, out, caption = argv
    try:
        with open(record) as handle:
            cases, operating = trim_split.read_record(handle.read())
        rows = trim_split.split(cases, operating)
    except (OSError, trim_split.SplitError) as error:
        print(f"plot_trim_split: {error}", file=sys.stderr)
        return 1
    base = cases["base"]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.3), dpi=80)
    colours = dict(zip(LABELS, ("tab:blue", "tab:orange", "tab:red", "tab:green")))
    markers = dict(zip(LABELS, ("o", "s", "^", "D")))
    for name, row in rows.items():
        changes = [row["change"]["m40"], 0.0, row["change"]["125"]]
        left.plot(TEMPS, changes, marker=markers[name], color=colours[name], label=LABELS[name])
    baseline = [base["offset_m40_mv"] - base["offset_27_mv"], 0.0, base["offset_125_mv"] - base["offset_27_mv"]]
    left.plot(TEMPS, baseline, marker=".", color="grey", linestyle=":", label="unplanted")
    left.axhline(0, color="black", linewidth=0.6)
    left.set_xlabel("temperature (C)")
    left.set_ylabel("offset change, 27 C code held (mV)")
    left.set_xticks(TEMPS)
    left.legend(fontsize=7, loc="lower center")
    left.grid(alpha=0.3)

    for name, row in rows.items():
        carried = [row["carried"]["m40"], 1.0, row["carried"]["125"]]
        right.plot(TEMPS, carried, marker=markers[name], linestyle="none", color=colours[name], fillstyle="none")
    for name, label, style in (("pair_vth", "pair Id/gm / 27 C", "--"), ("load_vth", "load Id/gm / 27 C", "-.")):
        law = rows[name]["law"]
        right.plot(TEMPS, [law["m40"], 1.0, law["125"]], color="black", linestyle=style, linewidth=0.8, label=label)
    right.axhline(1, color="black", linewidth=0.6)
    right.set_xlabel("temperature (C)")
    right.set_ylabel("fraction carried")
    right.set_xticks(TEMPS)
    right.legend(fontsize=7, loc="upper left")
    right.grid(alpha=0.3)

    figure.suptitle(caption, fontsize=9)
    figure.text(0.99, 0.01, f"scripts/plot_trim_split.py {os.path.basename(record)}", fontsize=6,
                color="grey", ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, metadata={"Software": "scripts/plot_trim_split.py", "Description": caption},
                   pil_kwargs={"optimize": True})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
