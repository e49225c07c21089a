#!/usr/bin/env python3
"""What the trim carries of each planted share over temperature, from the record of
make review-trim-split.

Usage: python3 scripts/trim_split.py doc/review/review-trim-split.txt
"""

import math
import random
import re
import sys

TAGS = ("27", "m40", "125")
ENDS = ("m40", "125")
DEGREES = {"27": 27, "m40": -40, "125": 125}
HOLD_FIGURES = [f"{kind}_{tag}_mv" for kind in ("offset", "reset_offset") for tag in TAGS]
OPERATING_FIGURES = ["pair_id_gm_mv_lo", "load_id_gm_mv_lo"]
BASE = "base"

# planted shift and the kit's sigma of the same quantity, in the planted unit
# pair: 5.456 mV um over sqrt(24 x 0.5) a device, sqrt(2) for the difference
# load: 5.856 mV um over sqrt(0.6 x 0.21) a unit and 89 units a side in conversion, sqrt(2) for the
#   difference of the two sides' mean shifts
# latch: 10.89 mV um over sqrt(10 x 0.5) a device, sqrt(2) for the difference
# the kit has no current-factor mismatch
# law: the Id/gm whose ratio to 27 C the carried fraction should follow, none for a share that
# follows the trim itself
CASES = {
    "pair_vth": {"planted": "xm1 threshold +15 mV", "shift": 15.0, "kit_sigma": 2.23, "law": "pair"},
    "load_vth": {"planted": "outp loads threshold +15 mV", "shift": 15.0, "kit_sigma": 2.47, "law": "load"},
    "latch_vth": {"planted": "xin1 threshold +15 mV", "shift": 15.0, "kit_sigma": 6.89, "law": "load"},
    "pair_width": {"planted": "xm1 width +5 %", "shift": 5.0, "kit_sigma": 0.0, "law": None},
}
LAWS = {"pair": "pair_id_gm_mv_lo", "load": "load_id_gm_mv_lo"}
SMALLEST_SIZE_MV = 0.5

SAMPLES = 16
SETS = 4000
SEED = 1


class SplitError(Exception):
    pass


def figures_of(text, where):
    figures = {}
    for item in text.split(","):
        name, equals, value = item.strip().partition("=")
        if not equals:
            raise SplitError(f"{where}: unreadable figure '{item.strip()}'")
        try:
            figures[name] = float(value)
        except ValueError:
            raise SplitError(f"{where}: unreadable value '{item.strip()}'")
    return figures


def read_record(text):
    """slice_hold figures by case and slice_op figures by temperature tag."""
    runs = {}
    operating = {}
    case = None
    for line in text.splitlines():
        match = re.match(r"^case (\S+)\s*$", line)
        if match:
            case = match.group(1)
            if case in runs:
                raise SplitError(f"case {case} has two slice_hold runs")
            continue
        match = re.match(r"^slice_hold (\S+): (.*)$", line)
        if match:
            if case is None:
                raise SplitError("a slice_hold run with no case before it")
            if match.group(1) != "tt":
                raise SplitError(f"case {case} ran at {match.group(1)}, not tt")
            figures = figures_of(match.group(2), f"case {case}")
            for name in HOLD_FIGURES:
                if name not in figures:
                    raise SplitError(f"case {case} lacks {name}")
            runs[case] = figures
            case = None
            continue
        match = re.match(r"^slice_op tt temp=(\S+): (.*)$", line)
        if match:
            try:
                degrees = float(match.group(1))
            except ValueError:
                raise SplitError(f"slice_op at an unreadable temperature '{match.group(1)}'")
            tags = [tag for tag, value in DEGREES.items() if value == degrees]
            if not tags:
                continue
            figures = figures_of(match.group(2), f"slice_op at {degrees:g} C")
            for name in OPERATING_FIGURES:
                if name not in figures:
                    raise SplitError(f"slice_op at {degrees:g} C lacks {name}")
            operating[tags[0]] = figures
    for name in [BASE, *CASES]:
        if name not in runs:
            raise SplitError(f"no slice_hold figures for case {name}")
    for tag in TAGS:
        if tag not in operating:
            raise SplitError(f"no slice_op figures at {DEGREES[tag]} C")
    return runs, operating


def read_sampled(text):
    """Worst offset_drift and offset_span of the mismatch samples, as signoff sim printed the rows."""
    worst_of = {}
    for line in text.splitlines():
        match = re.match(r"^row (offset_drift|offset_span_stretch), [^:]*: (\S+) mV", line)
        if match:
            try:
                worst_of[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SplitError(f"unreadable worst of row {match.group(1)}: '{match.group(2)}'")
    for name in ("offset_drift", "offset_span_stretch"):
        if name not in worst_of:
            raise SplitError(f"no {name} row of the mismatch samples")
    return worst_of


def split(runs, operating):
    """Each share against the unplanted copy: its size with the reset code held, its change with
    the 27 C code held, the fraction of it that the 27 C code still cancels at each end, the change
    per mV of its 27 C size, and the carried fraction its Id/gm law predicts."""
    base = runs[BASE]
    rows = {}
    for name, case in CASES.items():
        run = runs[name]
        size = {tag: run[f"reset_offset_{tag}_mv"] - base[f"reset_offset_{tag}_mv"] for tag in TAGS}
        if abs(size["27"]) < SMALLEST_SIZE_MV:
            raise SplitError(f"case {name} moves the threshold {size['27']:.3f} mV, too little to split")
        change = {tag: (run[f"offset_{tag}_mv"] - run["offset_27_mv"])
                  - (base[f"offset_{tag}_mv"] - base["offset_27_mv"]) for tag in ENDS}
        if case["law"] is None:
            law = {tag: 1.0 for tag in ENDS}
        else:
            figure = LAWS[case["law"]]
            law = {tag: operating[tag][figure] / operating["27"][figure] for tag in ENDS}
        rows[name] = {
            "size": size,
            "change": change,
            "carried": {tag: 1 - change[tag] / size[tag] for tag in ENDS},
            "left": {tag: change[tag] / size["27"] for tag in ENDS},
            "law": law,
        }
    return rows


def kit_draws(rows):
    """Input-referred sigma of each share under the kit's mismatch, scaled from its planted size,
    with its change per mV."""
    return [(CASES[name]["kit_sigma"] / CASES[name]["shift"] * abs(row["size"]["27"]), row["left"])
            for name, row in rows.items()]


def sigmas(draws):
    """Sigma of the summed changes at each end and of their difference, for independent shares."""
    result = {tag: math.sqrt(sum((sigma * left[tag]) ** 2 for sigma, left in draws)) for tag in ENDS}
    result["span"] = math.sqrt(sum((sigma * (left["125"] - left["m40"])) ** 2 for sigma, left in draws))
    return result


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def worst(draws, baseline, samples=SAMPLES, sets=SETS, seed=SEED):
    """Median over sets of the largest drift and span of their samples, each sample the baseline's
    change plus every share drawn at its sigma."""
    draw = random.Random(seed)
    drifts, spans = [], []
    for _ in range(sets):
        worst_drift = worst_span = 0.0
        for _ in range(samples):
            change = dict(baseline)
            for sigma, left in draws:
                value = draw.gauss(0.0, sigma)
                for tag in ENDS:
                    change[tag] += left[tag] * value
            ends = [0.0, change["m40"], change["125"]]
            worst_drift = max(worst_drift, abs(change["m40"]), abs(change["125"]))
            worst_span = max(worst_span, max(ends) - min(ends))
        drifts.append(worst_drift)
        spans.append(worst_span)
    return median(drifts), median(spans)


def report(runs, operating, sampled):
    rows = split(runs, operating)
    base = runs[BASE]
    baseline = {tag: base[f"offset_{tag}_mv"] - base["offset_27_mv"] for tag in ENDS}
    draws = kit_draws(rows)
    spread = sigmas(draws)
    drift, span = worst(draws, baseline)
    lines = [f"unplanted copy: change {baseline['m40']:+.3f} mV at -40 C, {baseline['125']:+.3f} mV at 125 C "
             "with its 27 C code",
             "",
             f"{'case':<11} {'planted':<28} {'27 C':>7} {'-40 C':>7} {'125 C':>7} {'chg -40':>8} {'chg 125':>8} "
             f"{'carr -40':>8} {'carr 125':>8} {'law -40':>8} {'law 125':>8}"]
    for name, row in rows.items():
        lines.append(f"{name:<11} {CASES[name]['planted']:<28} {row['size']['27']:7.3f} {row['size']['m40']:7.3f} "
                     f"{row['size']['125']:7.3f} {row['change']['m40']:+8.3f} {row['change']['125']:+8.3f} "
                     f"{row['carried']['m40']:8.3f} {row['carried']['125']:8.3f} "
                     f"{row['law']['m40']:8.3f} {row['law']['125']:8.3f}")
    lines.append("")
    for (sigma, _), name in zip(draws, rows):
        lines.append(f"{name}: {sigma:.3f} mV input-referred sigma under the kit's mismatch")
    lines.append(f"sum of the uncarried parts under the kit's mismatch: sigma {spread['m40']:.3f} mV at -40 C, "
                 f"{spread['125']:.3f} mV at 125 C, {spread['span']:.3f} mV across")
    lines.append(f"largest of {SAMPLES} samples, median of {SETS} sets: drift {drift:.3f} mV, span {span:.3f} mV")
    lines.append(f"{SAMPLES} samples of the kit's mismatch: offset_drift {sampled['offset_drift']:.3f} mV, "
                 f"offset_span {sampled['offset_span_stretch']:.3f} mV")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 1
    try:
        with open(argv[0]) as handle:
            text = handle.read()
    except OSError as error:
        print(f"trim_split: cannot read {argv[0]}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        print(report(*read_record(text), read_sampled(text)))
    except SplitError as error:
        print(f"trim_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
