#!/usr/bin/env python3
"""Relative current spread of one trim unit, from the trim steps recorded under mismatch.

A unit whose current is off by a fraction e moves the threshold by -(Id/gm) e / W on outp
and +(Id/gm) e / W on outn, with W the nominal units on that side, so the sigma of a step
is the unit sigma times the root sum of squares of those moves over the units it shifts.
"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STEPS_RECORD = ROOT / "doc" / "review" / "review-s2.txt"
UNITS_RECORD = ROOT / "doc" / "review" / "review-units.txt"

FIXED_UNITS = 53
BANK_UNITS = 71
WEIGHTS = [1, 2, 4, 8, 8, 16, 32]

# the search's steps as slice_msb_step takes them, lower pattern first
STEPS = {
    "lsb_step_mv": (0b0101110, 0b0101111),
    "msb_step_mv": (0b0101111, 0b1000000),
    "b5_step_mv": (0b0001111, 0b0100000),
    "b4_step_mv": (0b0000111, 0b0010000),
}
SPREAD = re.compile(r"([a-z0-9_]+)=(-?[0-9.e+-]+)\.\.(-?[0-9.e+-]+)\(sigma ([0-9.e+-]+)\)")
FIGURE = re.compile(r"([a-z0-9_]+)=(-?[0-9.e+-]+)(?=,|$)")


class RecordError(Exception):
    pass


def value_of(pattern):
    return sum(weight for position, weight in enumerate(WEIGHTS) if pattern >> position & 1)


def log_balance(id_gm, value, half):
    return -id_gm * math.log((FIXED_UNITS + value + half) / (FIXED_UNITS + BANK_UNITS - value))


def moves(pattern, id_gm):
    """Threshold move per unit of relative current error, by (side, position), in conversion."""
    value = value_of(pattern)
    outp = FIXED_UNITS + value + 1
    outn = FIXED_UNITS + BANK_UNITS - value
    result = {("outp", "half"): -id_gm / outp}
    for position in range(7):
        on = pattern >> position & 1
        result[("outp", position)] = -id_gm / outp if on else 0.0
        result[("outn", position)] = 0.0 if on else id_gm / outn
    return result


def step_spread(lower, upper, id_gm):
    """Sigma of the step from lower to upper for a unit sigma of 1."""
    before, after = moves(lower, id_gm), moves(upper, id_gm)
    total = 0.0
    for key in before:
        units = 1 if key[1] == "half" else WEIGHTS[key[1]]
        total += units * (before[key] - after[key]) ** 2
    return math.sqrt(total)


def id_gm_from_step(step_v, lower, upper):
    return step_v / (log_balance(1.0, value_of(lower), 1) - log_balance(1.0, value_of(upper), 1))


def read_lines(path, prefix):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    found = [line for line in lines if line.startswith(prefix)]
    if not found:
        raise RecordError(f"{path} holds no line starting '{prefix}'")
    return found


def nominal(path, prefix):
    line = read_lines(path, prefix)[-1]
    return {name: float(value) for name, value in FIGURE.findall(line.split(":", 1)[1])}


def spreads(path, prefix):
    return [{name: float(sigma) for name, _, _, sigma in SPREAD.findall(line.split(":", 1)[1])}
            for line in read_lines(path, prefix)]


def unit_sigma(steps_record=STEPS_RECORD):
    """Pooled unit sigma and the figures behind it."""
    steps = nominal(steps_record, "slice_msb_step tt:")
    measured = spreads(steps_record, "slice_msb_step tt mismatch:")[-1]
    for name in STEPS:
        if name not in measured:
            raise RecordError(f"{steps_record}: no sigma of {name} in the mismatch run")
    if "lsb_step_mv" not in steps or not steps["lsb_step_mv"] > 0:
        raise RecordError(f"{steps_record}: no positive nominal lsb_step_mv")
    id_gm = id_gm_from_step(steps["lsb_step_mv"] * 1e-3, *STEPS["lsb_step_mv"])

    each = {}
    for name, (lower, upper) in STEPS.items():
        each[name] = measured[name] * 1e-3 / step_spread(lower, upper, id_gm)
    pooled = math.sqrt(sum(value ** 2 for value in each.values()) / len(each))
    return pooled, id_gm, each


def units_check(units_record=UNITS_RECORD):
    """Unit sigma from each mismatch run of 32 separate units at 0.9 V."""
    current = nominal(units_record, "unit_merge tt:")["separate_ua"]
    return [spread["separate_ua"] / current * math.sqrt(32)
            for spread in spreads(units_record, "unit_merge tt mismatch:")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--steps", type=Path, default=STEPS_RECORD, help="record of slice_msb_step")
    parser.add_argument("--units", type=Path, default=UNITS_RECORD, help="record of unit_merge")
    arguments = parser.parse_args(argv)
    try:
        pooled, id_gm, each = unit_sigma(arguments.steps)
        check = units_check(arguments.units)
    except RecordError as error:
        print(f"unit_sigma: {error}", file=sys.stderr)
        return 2

    print(f"id_gm_mv = {id_gm * 1e3:.2f}")
    for name, value in each.items():
        print(f"unit_sigma_from_{name.removesuffix('_mv')} = {value:.4f}")
    print(f"unit_sigma = {pooled:.4f}")
    for run, value in enumerate(check, 1):
        print(f"unit_sigma_at_0v9_run_{run} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
