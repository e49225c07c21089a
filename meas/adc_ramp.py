#!/usr/bin/env python3
"""Figures of the adc_ramp bench from ramp.txt and ramp_params.txt in its run folder."""

import argparse
import math
import os
import sys

COLUMNS = ["v(vin)", "v(refp)", "v(refn)", "v(rst_n)", "v(cal_done)",
           "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(qsupply)"]
PARAMS = ["vdd", "period_ns", "first_edge_ns", "latency_cycles"]
SLICES = 15
TRIM_BITS = 7


class RampError(Exception):
    pass


def read_params(path):
    if not os.path.isfile(path):
        raise RampError(f"missing {path}")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise RampError(f"{path}:{number}: expected 'name value'")
            try:
                params[fields[0]] = float(fields[1])
            except ValueError:
                raise RampError(f"{path}:{number}: not a number: {fields[1]}")
    for name in PARAMS:
        if name not in params:
            raise RampError(f"{path}: no {name}")
    return params


def read_trims(path):
    """Patterns the fifteen slices hold at the end of the run, from the deck's trims.txt."""
    if not os.path.isfile(path):
        raise RampError(f"missing {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["slice", "pattern"]:
        raise RampError(f"{path}: no 'slice pattern' header")
    patterns = {}
    for number, fields in enumerate(lines[1:], 2):
        try:
            slice_number, pattern = (int(float(field)) for field in fields)
        except ValueError:
            raise RampError(f"{path}:{number}: expected 'slice pattern' as two numbers")
        if slice_number in patterns or not 1 <= slice_number <= SLICES:
            raise RampError(f"{path}:{number}: slice {slice_number} repeated or out of range")
        if not 0 <= pattern < 1 << TRIM_BITS:
            raise RampError(f"{path}:{number}: pattern {pattern} is not a {TRIM_BITS}-bit pattern")
        patterns[slice_number] = pattern
    if len(patterns) != SLICES:
        raise RampError(f"{path}: {len(patterns)} slices, not {SLICES}")
    return [patterns[k] for k in range(1, SLICES + 1)]


def read_table(path, columns=COLUMNS):
    """The columns of an ngspice wrdata table by name; time first, each named column present."""
    if not os.path.isfile(path):
        raise RampError(f"missing {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise RampError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise RampError(f"{path}: first column is {header[0]}, not time")
    for name in columns:
        if name not in header:
            raise RampError(f"{path}: no column {name}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise RampError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RampError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise RampError(f"{path}:{number}: not finite")
        rows.append(values)
    if len(rows) < 2:
        raise RampError(f"{path}: fewer than two rows")
    table = {name: [row[index] for row in rows] for index, name in enumerate(header)}
    times = table["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RampError(f"{path}: time does not increase")
    return table


def value_at(times, values, instant):
    if instant < times[0] or instant > times[-1]:
        raise RampError(f"{instant:.4g} s lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (instant - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def first_rise(times, values, level, after=None):
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def ideal_code(voltage, thresholds):
    return sum(1 for threshold in thresholds if voltage > threshold)


def figures(table, params):
    times = table["time"]
    level = params["vdd"] / 2
    period = params["period_ns"] * 1e-9
    first_edge = params["first_edge_ns"] * 1e-9
    latency = int(round(params["latency_cycles"]))

    release = first_rise(times, table["v(rst_n)"], level)
    if release is None:
        raise RampError("reset is never released")
    done = first_rise(times, table["v(cal_done)"], level, after=release)
    if done is None:
        raise RampError("cal_done never rises after reset release")

    # a code read mid-cycle comes from the rising edge latency cycles earlier;
    # vin is read just before that edge, where it is settled
    edges = []
    edge = first_edge
    while edge + latency * period + period / 2 <= times[-1]:
        edges.append(edge)
        edge += period
    samples = []
    for edge in edges:
        read = edge + latency * period + period / 2
        if read < done:
            continue
        bits = [value_at(times, table[f"v(code{bit})"], read) > level for bit in range(4)]
        code = sum(1 << bit for bit, high in enumerate(bits) if high)
        vin = value_at(times, table["v(vin)"], edge - period / 4)
        refp = value_at(times, table["v(refp)"], edge - period / 4)
        refn = value_at(times, table["v(refn)"], edge - period / 4)
        samples.append((vin, code, refp, refn))
    if len(samples) < 16:
        raise RampError(f"only {len(samples)} codes after cal_done")

    faults = 0
    for vin, code, refp, refn in samples:
        lsb = (refp - refn) / 16
        thresholds = [refn + k * lsb for k in range(1, 16)]
        allowed = range(ideal_code(vin - lsb / 2, thresholds), ideal_code(vin + lsb / 2, thresholds) + 1)
        if code not in allowed:
            faults += 1

    if samples[0][1] != 0 or samples[-1][1] != 15:
        raise RampError(f"the ramp runs from code {samples[0][1]} to {samples[-1][1]}, not 0 to 15")
    ramp = [vin for vin, _, _, _ in samples]
    steps = [later - earlier for earlier, later in zip(ramp, ramp[1:])]
    step = (ramp[-1] - ramp[0]) / (len(ramp) - 1)
    if step <= 0 or min(steps) < 0.5 * step or max(steps) > 1.5 * step:
        raise RampError("vin is not an even rising staircase")
    transitions = []
    for k in range(1, 16):
        below = sum(1 for _, code, _, _ in samples if code < k)
        transitions.append(ramp[0] + (below - 0.5) * step)
    lsb = (transitions[-1] - transitions[0]) / 14
    dnl = [(transitions[k + 1] - transitions[k]) / lsb - 1 for k in range(14)]

    # conversion from cal_done to the end; calibration from reset release to cal_done, which holds the
    # current that the input switches' midpoints take from vdd into a vin below the window
    charge = table["v(qsupply)"]
    supply = (charge[-1] - value_at(times, charge, done)) / (times[-1] - done)
    cal_supply = (value_at(times, charge, done) - value_at(times, charge, release)) / (done - release)

    return {
        "code_faults": faults,
        "dnl_lsb": max(abs(value) for value in dnl),
        "cal_time_us": (done - release) * 1e6,
        "supply_ma": supply * 1e3,
        "cal_supply_ma": cal_supply * 1e3,
        "transitions_v": transitions,
        "dnl": dnl,
        "codes": [code for _, code, _, _ in samples],
        "vins": ramp,
        "refp_v": sum(refp for _, _, refp, _ in samples) / len(samples),
        "refn_v": sum(refn for _, _, _, refn in samples) / len(samples),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        params = read_params(os.path.join(arguments.folder, "ramp_params.txt"))
        table = read_table(os.path.join(arguments.folder, "ramp.txt"))
        result = figures(table, params)
        trims = read_trims(os.path.join(arguments.folder, "trims.txt"))
    except RampError as error:
        print(f"adc_ramp: {error}", file=sys.stderr)
        return 2
    print("trim patterns held, slices 1 to 15: " + " ".join(f"{pattern:07b}" for pattern in trims))
    print("codes from cal_done: " + " ".join(str(code) for code in result["codes"]))
    print("transitions (mV): " + " ".join(f"{value * 1e3:.2f}" for value in result["transitions_v"]))
    print("dnl by code (LSB): " + " ".join(f"{value:+.3f}" for value in result["dnl"]))
    print(f"code_faults = {result['code_faults']}")
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"cal_time_us = {result['cal_time_us']:.4f}")
    print(f"supply_ma = {result['supply_ma']:.4f}")
    print(f"cal_supply_ma = {result['cal_supply_ma']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
