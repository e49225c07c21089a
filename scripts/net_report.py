#!/usr/bin/env python3
"""Print the junction totals of every net of a slice netlist, or the latch clocks' couplings."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_units import NetlistError, read_extraction, spice_value  # noqa: E402

CLOCKS = ("clk", "xlatch_clkb")
PAIRS = (("xlatch_on", "xlatch_op"), ("xlatch_dn", "xlatch_dp"))
JUNCTION_SIDES = (("ad", "pd", 0), ("as", "ps", 2))


def junction_totals(path):
    """Diffusion area (um2) and perimeter (um) on each net, by n and p diffusion."""
    totals = defaultdict(lambda: [0.0, 0.0])
    _, entries = read_extraction(path)
    for entry in entries:
        if entry[0] != "device" or not entry[1].mos:
            continue
        device = entry[1]
        count = spice_value(device.parameters.get("m", "1"), device.name)
        kind = "n" if "nfet" in device.model.lower() else "p"
        for area, perimeter, index in JUNCTION_SIDES:
            net = device.nodes[index].lower()
            totals[net, kind][0] += count * spice_value(device.parameters[area], device.name)
            totals[net, kind][1] += count * spice_value(device.parameters[perimeter], device.name)
    return totals


def couplings(path):
    """Capacitance in fF between each pair of nets, summed over parallel capacitors."""
    found = defaultdict(float)
    _, entries = read_extraction(path)
    for entry in entries:
        if entry[0] != "capacitor":
            continue
        first, second = (node.lower() for node in entry[1][1:3])
        found[frozenset((first, second))] += entry[2] * 1e15
    return found


def report_junctions(path, against):
    totals = junction_totals(path)
    other = junction_totals(against) if against else None
    worst = 0.0
    for net, kind in sorted(set(totals) | set(other or {})):
        area, perimeter = totals.get((net, kind), (0.0, 0.0))
        line = f"{net} {kind} area_um2 = {area:.4f} perimeter_um = {perimeter:.4f}"
        if other is not None:
            other_area, other_perimeter = other.get((net, kind), (0.0, 0.0))
            difference = max(abs(area - other_area), abs(perimeter - other_perimeter))
            worst = max(worst, difference)
            line += f" against {other_area:.4f} {other_perimeter:.4f}"
        print(line)
    if other is not None:
        print(f"junction_difference = {worst:.4f}")


def report_couplings(path):
    found = couplings(path)
    nets = {net for pair in found for net in pair}
    missing = [net for net in CLOCKS + tuple(net for pair in PAIRS for net in pair) if net not in nets]
    if missing:
        raise NetlistError(f"{path}: no net {' '.join(missing)}")

    worst = 0.0
    for clock in CLOCKS:
        for west, east in PAIRS:
            west_ff = found.get(frozenset((clock, west)), 0.0)
            east_ff = found.get(frozenset((clock, east)), 0.0)
            worst = max(worst, abs(west_ff - east_ff))
            print(f"{clock} into {west} = {west_ff:.4f} fF, into {east} = {east_ff:.4f} fF, "
                  f"difference {west_ff - east_ff:+.4f} fF")
    print(f"coupling_mismatch_ff = {worst:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", choices=("junctions", "couplings"))
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--against", type=Path, help="second netlist whose junction totals are compared")
    arguments = parser.parse_args()
    try:
        if arguments.report == "junctions":
            report_junctions(arguments.netlist, arguments.against)
        else:
            report_couplings(arguments.netlist)
    except NetlistError as error:
        print(f"net_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
