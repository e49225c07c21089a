#!/usr/bin/env python3
"""Power of the routed logic with the switching activity of its own simulation.

Usage: python3 meas/power_report.py RUN_FOLDER

RUN_FOLDER is build/power of logic/flow/power.sh. It holds sim_WINDOW.log of the gate-level
bench and power_CORNER_WINDOW.log of OpenROAD for every corner and window. The supply current
is the total power over the VPWR voltage of the corner's Liberty view, and the highest current
of the three corners is printed for conversion and for calibration. Any missing file or line, a
failed bench, a pin whose activity is not from the VCD, a port that disagrees with its net, a
total that is not the sum of its parts or groups, or a warning of OpenROAD stops the script with
exit 2.
"""

import math
import os
import re
import sys

CORNERS = ["tt", "slow", "fast"]
WINDOWS = ["cal", "convert", "whole"]
CLOCK_NS = 10.0
POWER_GROUPS = ["Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"]


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def single(path, pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} lines of {what}, expected one")
    return found[0]


def number(path, pattern, text, what):
    found = single(path, pattern, text, what)
    try:
        value = float(found)
    except ValueError:
        raise ReportError(f"{path}: {what} is {found!r}, not a number")
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {found}")
    return value


def count(path, pattern, text, what):
    value = number(path, pattern, text, what)
    if value != int(value) or value < 0:
        raise ReportError(f"{path}: {what} is {value}, not a count")
    return int(value)


def read_bench(path):
    text = read_text(path)
    window = {
        "start_ns": number(path, r"^window_start_ns = (\S+)\s*$", text, "window start"),
        "end_ns": number(path, r"^window_end_ns = (\S+)\s*$", text, "window end"),
        "cycles": count(path, r"^window_cycles = (\S+)\s*$", text, "window cycles"),
        "failures": count(path, r"^failures = (\S+)\s*$", text, "failures"),
        "unknown_outputs": count(path, r"^unknown_outputs = (\S+)\s*$", text, "unknown outputs"),
    }
    if window["failures"] or window["unknown_outputs"]:
        raise ReportError(f"{path}: {window['failures']} failures and {window['unknown_outputs']} "
                          f"unknown outputs in the bench")
    if window["cycles"] < 1:
        raise ReportError(f"{path}: a window of {window['cycles']} cycles")
    length = window["end_ns"] - window["start_ns"]
    if abs(length - CLOCK_NS * window["cycles"]) > 1e-6:
        raise ReportError(f"{path}: window of {length} ns for {window['cycles']} cycles of {CLOCK_NS} ns")
    return window


def supply_voltage(path):
    text = read_text(path)
    return number(path, r'^\s*voltage_map\s*\(\s*"?VPWR"?\s*,\s*(\S+?)\s*\)\s*;', text, "VPWR voltage")


def read_annotation(path, text):
    lines = text.splitlines()
    marks = [index for index, line in enumerate(lines)
             if re.match(r"^Annotated \d+ pin activities\.\s*$", line)]
    if len(marks) != 1:
        raise ReportError(f"{path}: {len(marks)} lines of annotated pins from read_vcd, expected one")
    annotated = int(lines[marks[0]].split()[1])
    origins = {}
    for line in lines[marks[0] + 1:]:
        found = re.match(r"^(\w+)\s+(\d+)\s*$", line)
        if not found or line.startswith("power_"):
            break
        origins[found.group(1)] = int(found.group(2))
    if "vcd" not in origins or "unannotated" not in origins:
        raise ReportError(f"{path}: no activity annotation table after read_vcd")
    if annotated == 0 or origins["vcd"] != annotated:
        raise ReportError(f"{path}: read_vcd annotated {annotated} pins, the table counts "
                          f"{origins['vcd']} from the VCD")
    others = {origin: pins for origin, pins in origins.items() if origin != "vcd" and pins}
    if others:
        listed = ", ".join(f"{pins} {origin}" for origin, pins in sorted(others.items()))
        raise ReportError(f"{path}: pins without activity from the VCD ({listed})")
    checked = count(path, r"^power_port_pins_checked (\S+)\s*$", text, "port pins checked")
    mismatched = count(path, r"^power_port_pins_mismatched (\S+)\s*$", text, "port pins mismatched")
    if checked == 0 or mismatched:
        raise ReportError(f"{path}: {mismatched} of {checked} pins on port nets disagree with their port")
    return annotated


def read_power(path, corner, window):
    text = read_text(path)
    warnings = [line for line in text.splitlines() if re.search(r"\[(WARNING|ERROR)|^Error", line)]
    if warnings:
        raise ReportError(f"{path}: {warnings[0].strip()}")
    if single(path, r"^power_corner (\S+)\s*$", text, "corner") != corner:
        raise ReportError(f"{path}: not the {corner} corner")
    if single(path, r"^power_window (\S+)\s*$", text, "window") != window:
        raise ReportError(f"{path}: not the {window} window")
    vcd = single(path, r"^power_vcd (\S+)\s*$", text, "VCD")
    if not os.path.basename(vcd).endswith(f"_{window}.vcd"):
        raise ReportError(f"{path}: VCD {vcd} is not of the {window} window")
    result = {
        "liberty": single(path, r"^power_liberty (\S+)\s*$", text, "Liberty view"),
        "database": single(path, r"^power_database (\S+)\s*$", text, "routed database"),
        "vcd": vcd,
        "pins": read_annotation(path, text),
    }
    columns = ["internal", "switching", "leakage", "total"]
    groups = {}
    for group in POWER_GROUPS:
        values = single(path, rf"^{group}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text,
                        f"{group} power")
        groups[group] = {}
        for column, value in zip(columns, values):
            try:
                groups[group][column] = float(value)
            except ValueError:
                raise ReportError(f"{path}: {group} {column} power is {value!r}, not a number")
            if not math.isfinite(groups[group][column]) or groups[group][column] < 0:
                raise ReportError(f"{path}: {group} {column} power is {value}")
    result.update(groups.pop("Total"))
    parts = result["internal"] + result["switching"] + result["leakage"]
    if result["total"] <= 0 or abs(parts - result["total"]) > 1e-4 * result["total"]:
        raise ReportError(f"{path}: total power {result['total']} is not the sum of its parts {parts}")
    summed = sum(group["total"] for group in groups.values())
    if abs(summed - result["total"]) > 1e-4 * result["total"]:
        raise ReportError(f"{path}: total power {result['total']} is not the sum of its groups {summed}")
    result["groups"] = {group: values["total"] for group, values in groups.items()}
    return result


def figures(folder):
    windows = {window: read_bench(os.path.join(folder, f"sim_{window}.log")) for window in WINDOWS}
    rows = []
    voltages = {}
    for corner in CORNERS:
        for window in WINDOWS:
            row = read_power(os.path.join(folder, f"power_{corner}_{window}.log"), corner, window)
            if row["liberty"] not in voltages:
                voltages[row["liberty"]] = supply_voltage(row["liberty"])
            row["voltage"] = voltages[row["liberty"]]
            if row["voltage"] <= 0:
                raise ReportError(f"{row['liberty']}: VPWR voltage {row['voltage']}")
            row["current"] = row["total"] / row["voltage"]
            row["corner"] = corner
            row["window"] = window
            rows.append(row)
    databases = {row["database"] for row in rows}
    if len(databases) != 1:
        raise ReportError(f"the logs name {len(databases)} routed databases, expected one")
    for corner in CORNERS:
        liberties = {row["liberty"] for row in rows if row["corner"] == corner}
        if len(liberties) != 1:
            raise ReportError(f"the {corner} logs name {len(liberties)} Liberty views, expected one")
    worst = {window: max((row for row in rows if row["window"] == window), key=lambda row: row["current"])
             for window in ["convert", "cal"]}
    return {"windows": windows, "rows": rows, "database": databases.pop(), "worst": worst}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except ReportError as error:
        print(f"power_report: {error}", file=sys.stderr)
        return 2

    database = os.path.relpath(result["database"])
    print(f"Routed database {database} with its SPEF. The activity of every pin is read from a VCD of "
          f"the netlist written from it with its antenna diodes, simulated by "
          f"logic/tb/adc_logic_power_tb.sv with the sky130_fd_sc_hd cell models, one VCD per window.")
    for window, bench in result["windows"].items():
        print(f"window {window}: {bench['cycles']} cycles of 100 MHz, {bench['start_ns']:.3f} to "
              f"{bench['end_ns']:.3f} ns, bench failures 0, unknown outputs 0")
    print()
    print("| Corner | Liberty view | VPWR (V) | Window | Internal (mW) | Switching (mW) | Leakage (nW) "
          "| Total (mW) | Current (mA) | Pins from the VCD |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in result["rows"]:
        view = os.path.splitext(os.path.basename(row["liberty"]))[0]
        print(f"| {row['corner']} | {view} | {row['voltage']:.2f} | {row['window']} "
              f"| {row['internal'] * 1e3:.4f} | {row['switching'] * 1e3:.4f} | {row['leakage'] * 1e9:.3f} "
              f"| {row['total'] * 1e3:.4f} | {row['current'] * 1e3:.4f} | {row['pins']} |")
    print()
    print("| Corner | Window | Sequential (mW) | Combinational (mW) | Clock (mW) |")
    print("|---|---|---|---|---|")
    for row in result["rows"]:
        groups = row["groups"]
        print(f"| {row['corner']} | {row['window']} | {groups['Sequential'] * 1e3:.4f} "
              f"| {groups['Combinational'] * 1e3:.4f} | {groups['Clock'] * 1e3:.4f} |")

    # each corner at its own supply
    print()
    print("| Corner | VPWR (V) | Conversion (mW) | Conversion (mA) | Calibration (mW) | Calibration (mA) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        rows = {row["window"]: row for row in result["rows"] if row["corner"] == corner}
        print(f"| {corner} | {rows['convert']['voltage']:.2f} "
              f"| {rows['convert']['total'] * 1e3:.4f} | {rows['convert']['current'] * 1e3:.4f} "
              f"| {rows['cal']['total'] * 1e3:.4f} | {rows['cal']['current'] * 1e3:.4f} |")

    print()
    for row in result["rows"]:
        print(f"logic_power_{row['corner']}_{row['window']}_mw = {row['total'] * 1e3:.4f}")
        print(f"logic_current_{row['corner']}_{row['window']}_ma = {row['current'] * 1e3:.4f}")
    for window, name in [("convert", "conversion"), ("cal", "calibration")]:
        worst = result["worst"][window]
        print(f"highest current in {name} at the {worst['corner']} corner")
        print(f"logic_current_{window}_ma = {worst['current'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
