#!/usr/bin/env python3
"""Start-up time of the bias reference from the bias_start waveforms."""

import argparse
import math
import os
import sys

BAND = 0.05
DESIGN_A = 20e-6
FAILED_US = 1e3
STARTS = (("ramp", "vdd_ramp", "i_ramp"), ("zero", "vdd_held", "i_held"))


class WaveformError(Exception):
    pass


def read_columns(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")

    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)

    for name in ("time", "i_on") + tuple(n for start in STARTS for n in start[1:]):
        if name not in columns:
            raise WaveformError(f"{path} has no column {name}")
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def crossing(time, values, level):
    """First time the waveform reaches level, interpolated, or None."""
    if values[0] >= level:
        return time[0]
    for k in range(1, len(values)):
        if values[k] >= level:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            return time[k - 1] + share * (time[k] - time[k - 1])
    return None


def startup_us(time, supply, current, conducting):
    """Last entry into +-5 % of the conducting current after the 90 % supply crossing, in us.

    A start that ends outside the band, or a conducting current under half the design
    value, reads FAILED_US so that the row fails.
    """
    if conducting < 0.5 * DESIGN_A:
        return FAILED_US
    start = crossing(time, supply, 0.9 * supply[-1])
    if start is None:
        return FAILED_US

    low, high = (1 - BAND) * conducting, (1 + BAND) * conducting
    points = [(start, value_at(time, current, start))]
    points += [(t, i) for t, i in zip(time, current) if t > start]
    if not low <= points[-1][1] <= high:
        return FAILED_US

    outside = [k for k, (_, i) in enumerate(points) if not low <= i <= high]
    if not outside:
        return 0.0

    # entry into the band after the last sample outside it
    (t0, i0), (t1, i1) = points[outside[-1]], points[outside[-1] + 1]
    edge = high if i0 > high else low
    entry = t0 + (edge - i0) / (i1 - i0) * (t1 - t0)
    return (entry - start) * 1e6


def value_at(time, values, when):
    for k in range(1, len(time)):
        if time[k] >= when:
            share = (when - time[k - 1]) / (time[k] - time[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def measure(path):
    columns = read_columns(path)
    conducting = columns["i_on"][0]
    results = {}
    for name, supply, current in STARTS:
        results[name] = startup_us(columns["time"], columns[supply], columns[current], conducting)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveforms", nargs="?",
                        help="wrdata file (default: bias_start.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    path = arguments.waveforms
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("startup: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "bias_start.txt")

    try:
        results = measure(path)
    except WaveformError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2

    print(f"startup_ramp_us = {results['ramp']:.4g}")
    print(f"startup_zero_us = {results['zero']:.4g}")
    print(f"startup_us = {max(results.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
