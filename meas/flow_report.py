#!/usr/bin/env python3
"""Figures of the logic flow from its route and final reports and its two timing logs.

Usage: python3 meas/flow_report.py ROUTE_JSON FINAL_JSON TIMING_SLOW_LOG TIMING_FAST_LOG

route_violations adds the routing DRC errors, the antenna-violating nets and the final
max-slew and max-capacitance violations. setup_slack_ns and hold_slack_ns are the worse of
the slow and fast corners. Any missing file, key or line stops the script with exit 2.
"""

import json
import math
import re
import sys

ROUTE_KEYS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
FINAL_KEYS = ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap"]
CORNERS = ["slow", "fast"]


class ReportError(Exception):
    pass


def read_json(path, keys):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})")
    counts = []
    for key in keys:
        if key not in data:
            raise ReportError(f"{path}: no {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        counts.append(value)
    return counts


def number(path, pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} lines of {what}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{path}: {what} is {found[0]!r}, not a number")
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {found[0]}, no timed path")
    return value


def read_timing(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")
    return {
        "setup": number(path, r"^worst slack max (\S+)\s*$", text, "setup slack"),
        "hold": number(path, r"^worst slack min (\S+)\s*$", text, "hold slack"),
        "power": number(path, r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, "total power"),
    }


def figures(route_path, final_path, timing_paths):
    violations = sum(read_json(route_path, ROUTE_KEYS)) + sum(read_json(final_path, FINAL_KEYS))
    timing = {corner: read_timing(path) for corner, path in zip(CORNERS, timing_paths)}
    return {
        "route_violations": violations,
        "setup_slack_ns": min(timing[corner]["setup"] for corner in CORNERS),
        "hold_slack_ns": min(timing[corner]["hold"] for corner in CORNERS),
        "timing": timing,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        result = figures(argv[0], argv[1], argv[2:])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 2
    for corner in CORNERS:
        timing = result["timing"][corner]
        print(f"{corner}: setup {timing['setup']:.3f} ns, hold {timing['hold']:.3f} ns, "
              f"power {timing['power'] * 1e3:.3f} mW at the default activity")
        print(f"logic_power_{corner}_mw = {timing['power'] * 1e3:.3f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
