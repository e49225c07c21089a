#!/usr/bin/env python3
"""DNL and INL of the converter model from the code histogram of a long coherent sine record.

The sine's phases are spread evenly over the record, so the share of samples below code j
puts transition j at centre - amplitude cos(pi share), with the source's own amplitude and
centre. DNL and INL are taken against the line through the end transitions.
"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "meas"))
import sndr  # noqa: E402

CODES = 16
SAMPLES = 65536


class HistogramError(Exception):
    pass


def histogram(codes):
    counts = [0] * CODES
    for code in codes:
        counts[code] += 1
    return counts


def transitions(codes, amplitude, centre=sndr.CENTRE_V):
    counts = histogram(codes)
    for code in (0, CODES - 1):
        if counts[code] == 0:
            raise HistogramError(f"code {code} never appears, so the sine does not reach that end")
    levels = []
    below = 0
    for code in range(1, CODES):
        below += counts[code - 1]
        levels.append(centre - amplitude * math.cos(math.pi * below / len(codes)))
    return levels


def linearity(levels):
    """LSB, DNL of codes 1 to 14 and INL of transitions 1 to 15, both in LSB."""
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not lsb > 0:
        raise HistogramError("the end transitions are not in order")
    dnl = [(upper - lower) / lsb - 1 for lower, upper in zip(levels, levels[1:])]
    inl = [(level - levels[0]) / lsb - index for index, level in enumerate(levels)]
    return lsb, dnl, inl


def worst(values):
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index, values[index]


def measure(path, samples=SAMPLES, dbfs=-0.5):
    try:
        cycles, codes = sndr.read_record(path, samples)
        levels = transitions(codes, sndr.FULL_SCALE_V * 10 ** (dbfs / 20))
        lsb, dnl, inl = linearity(levels)
    except (sndr.RecordError, HistogramError) as error:
        raise HistogramError(f"{path}: {error}")
    counts = histogram(codes)
    return {"samples": len(codes), "cycles": cycles, "counts": counts, "levels": levels,
            "lsb": lsb, "dnl": dnl, "inl": inl}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", type=Path)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--dbfs", type=float, default=-0.5, help="amplitude of the record's sine")
    arguments = parser.parse_args(argv)
    try:
        results = measure(arguments.record, arguments.samples, arguments.dbfs)
    except HistogramError as error:
        print(f"model_histogram: {error}", file=sys.stderr)
        return 2

    print(f"samples = {results['samples']}")
    for code, count in enumerate(results["counts"]):
        print(f"count_{code} = {count}")
    for index, level in enumerate(results["levels"], 1):
        print(f"transition_{index}_mv = {level * 1e3:.3f}")
    for code, value in enumerate(results["dnl"], 1):
        print(f"dnl_{code} = {value:.4f}")
    for index, value in enumerate(results["inl"], 1):
        print(f"inl_{index} = {value:.4f}")
    dnl_code, dnl = worst(results["dnl"])
    inl_index, inl = worst(results["inl"])
    print(f"lsb_mv = {results['lsb'] * 1e3:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"dnl_code = {dnl_code + 1}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"inl_transition = {inl_index + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
