#!/usr/bin/env python3
"""Merge the parallel units of Magic's flat extraction into instances with m and mult, and with
--prune drop dummies and zero capacitors and move small couplings to ground."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
SIZES = ("w", "l")
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)
SUPPLIES = ("vdd", "vss")
GROUND = "vss"
SMALL_COUPLING = 0.1e-15
# couplings of these nets to a latch or preamplifier net stay as drawn, since a one-sided share of
# them is offset
CLOCK_NETS = ("clk", "xlatch_clkb", "q", "xlatch_qs", "xlatch_qr")
KEPT_BLOCKS = ("latch", "preamp")
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def spice_value(text, where):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALES[match.group(2) and match.group(2).lower()]


def joined_lines(path):
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")

    lines = []
    for number, line in enumerate(raw, start=1):
        if line.startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*"):
                raise NetlistError(f"{path}:{number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def schematic_ports(path, cell):
    for number, line in joined_lines(path):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            ports = [field for field in fields[2:] if "=" not in field]
            if not ports:
                raise NetlistError(f"{path}:{number}: subcircuit {cell} has no ports")
            return ports
    raise NetlistError(f"{path}: no subcircuit {cell}")


def block_nets(path, cell, blocks):
    """Nets of the instances of blocks in cell: their own, by prefix, and those on their ports."""
    nets = set()
    prefixes = []
    inside = False
    for number, line in joined_lines(path):
        fields = line.split("$", 1)[0].split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            if nodes and nodes[-1] in blocks:
                nets.update(node for node in nodes[:-1] if node not in SUPPLIES)
                prefixes.append(head + "_")
    if not prefixes:
        raise NetlistError(f"{path}: no instance of {' or '.join(blocks)} in {cell}")
    return nets, tuple(prefixes)


class Device:
    def __init__(self, number, fields):
        self.number = number
        self.name = fields[0]
        nodes = []
        parameters = {}
        for field in fields[1:]:
            if "=" in field:
                key, _, value = field.partition("=")
                if not key or not value:
                    raise NetlistError(f"line {number}: cannot read the parameter '{field}'")
                parameters[key.lower()] = value
            elif parameters:
                raise NetlistError(f"line {number}: '{field}' follows the parameters")
            else:
                nodes.append(field)
        if len(nodes) < 2:
            raise NetlistError(f"line {number}: device {self.name} has no model or no nodes")
        self.model = nodes[-1]
        self.nodes = nodes[:-1]
        self.parameters = parameters
        self.mos = bool(MOS_MODEL.match(self.model))
        if self.mos:
            self.check_mos()

    def check_mos(self):
        if len(self.nodes) != 4:
            raise NetlistError(f"line {self.number}: {self.name} has {len(self.nodes)} terminals, not 4")
        for key in SIZES + JUNCTIONS:
            if key not in self.parameters:
                raise NetlistError(f"line {self.number}: {self.name} has no {key}")
            spice_value(self.parameters[key], f"line {self.number}")

    def group_key(self):
        # a device that already carries m or mult is more than one unit, so it is left as drawn
        if not self.mos or "m" in self.parameters or "mult" in self.parameters:
            return None
        drain, gate, source, bulk = (node.lower() for node in self.nodes)
        others = tuple(sorted((key, value.lower()) for key, value in self.parameters.items()
                              if key not in SIZES + JUNCTIONS))
        sizes = tuple(f"{spice_value(self.parameters[key], self.name):.6g}" for key in SIZES)
        return (self.model.lower(), sizes, gate, bulk, frozenset((drain, source)), others)

    def dummy(self):
        return self.mos and len({node.lower() for node in self.nodes}) == 1

    def rename(self, names):
        self.nodes = [names.get(node.lower(), node) for node in self.nodes]


def merged_line(group):
    first = group[0]
    drain = first.nodes[0].lower()
    sums = dict.fromkeys(JUNCTIONS, 0.0)
    for device in group:
        same = device.nodes[0].lower() == drain
        for key in JUNCTIONS:
            taken = key if same else SWAPPED[key]
            sums[key] += spice_value(device.parameters[taken], device.name)

    count = len(group)
    parameters = []
    for key, value in first.parameters.items():
        if key in JUNCTIONS:
            value = f"{sums[key] / count:.6g}"
        parameters.append(f"{key}={value}")
    parameters += [f"m={count}", f"mult={count}"]
    return " ".join([first.name, *first.nodes, first.model, *parameters])


def device_line(device):
    parameters = [f"{key}={value}" for key, value in device.parameters.items()]
    return " ".join([device.name, *device.nodes, device.model, *parameters])


def read_extraction(path):
    subcircuit = None
    ended = False
    entries = []
    for number, line in joined_lines(path):
        text = line.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        head = fields[0].lower()
        where = f"{path}:{number}"

        if head == ".subckt":
            if subcircuit is not None:
                raise NetlistError(f"{where}: a second subcircuit, where a flat extraction has one")
            if len(fields) < 2:
                raise NetlistError(f"{where}: subcircuit without a name")
            subcircuit = (fields[1], fields[2:])
            continue
        if head == ".ends":
            if subcircuit is None or ended:
                raise NetlistError(f"{where}: .ends without .subckt")
            ended = True
            continue
        if head == ".end":
            continue
        if subcircuit is None or ended:
            raise NetlistError(f"{where}: '{fields[0]}' outside the subcircuit")

        try:
            if head.startswith("x"):
                entries.append(("device", Device(number, fields)))
            elif head.startswith("c"):
                if len(fields) != 4:
                    raise NetlistError(f"line {number}: capacitor {fields[0]} needs two nodes and a value")
                entries.append(("capacitor", fields, spice_value(fields[3], f"line {number}")))
            else:
                raise NetlistError(f"line {number}: unknown line '{text}'")
        except NetlistError as error:
            raise NetlistError(f"{path}: {error}")

    if subcircuit is None:
        raise NetlistError(f"{path}: no subcircuit")
    if not ended:
        raise NetlistError(f"{path}: subcircuit {subcircuit[0]} has no .ends")
    return subcircuit, entries


def pruned_capacitors(capacitors, kept_nets, kept_prefixes):
    """Zero capacitors dropped, and small couplings moved to ground on both of their nets."""
    def kept(first, second):
        in_block = second in kept_nets or second.startswith(kept_prefixes)
        return first in CLOCK_NETS and in_block

    found = []
    grounded = {}
    moved = 0
    for name, first, second, value, text in capacitors:
        low = (first.lower(), second.lower())
        if value == 0:
            continue
        if GROUND in low:
            net = first if low[1] == GROUND else second
            grounded[net] = grounded.get(net, 0.0) + value
            continue
        if value < SMALL_COUPLING and not kept(*low) and not kept(*reversed(low)):
            for net in (first, second):
                grounded[net] = grounded.get(net, 0.0) + value
            moved += 1
            continue
        found.append((name, first, second, value, text))
    for index, (net, value) in enumerate(grounded.items()):
        found.append((f"Cground{index}", net, GROUND, value, f"{value * 1e15:.6g}f"))
    return found, moved


def merge(extraction, schematic, cell, output, prune=False):
    (name, extracted_ports), entries = read_extraction(extraction)
    ports = schematic_ports(schematic, cell)

    # ports matched without regard to case, written as the schematic spells them
    spelled = {port.lower(): port for port in ports}
    found = {port.lower() for port in extracted_ports}
    missing = [port for port in ports if port.lower() not in found]
    if missing:
        raise NetlistError(f"{extraction}: subcircuit {name} lacks the port(s) {' '.join(missing)}")
    extra = [port for port in extracted_ports if port.lower() not in spelled]
    if extra:
        raise NetlistError(f"{extraction}: subcircuit {name} has port(s) not in {cell}: {' '.join(extra)}")

    summary = dict.fromkeys(("devices_in", "dummies_removed", "instances_out", "capacitors_in",
                             "grounded_couplings"), 0)
    groups = {}
    order = []
    capacitors = []
    for entry in entries:
        if entry[0] == "capacitor":
            fields = entry[1]
            nodes = [spelled.get(node.lower(), node) for node in fields[1:3]]
            capacitors.append((fields[0], *nodes, entry[2], fields[3]))
            continue
        device = entry[1]
        device.rename(spelled)
        summary["devices_in"] += 1
        if prune and device.dummy():
            summary["dummies_removed"] += 1
            continue
        key = device.group_key()
        if key is None:
            order.append(entry)
        elif key in groups:
            groups[key].append(device)
        else:
            groups[key] = [device]
            order.append(("group", groups[key]))
    if summary["devices_in"] == 0:
        raise NetlistError(f"{extraction}: subcircuit {name} holds no device")

    summary["capacitors_in"] = len(capacitors)
    summary["capacitance_in_ff"] = sum(capacitor[3] for capacitor in capacitors) * 1e15
    if prune:
        kept_nets, kept_prefixes = block_nets(schematic, cell, KEPT_BLOCKS)
        capacitors, summary["grounded_couplings"] = pruned_capacitors(capacitors, kept_nets, kept_prefixes)

    title = "parallel units merged, dummies and zero capacitors dropped, couplings under 0.1 fF grounded" \
        if prune else "parallel units merged"
    lines = [f"* {cell}: {extraction.name} with {title}", f".subckt {cell} {' '.join(ports)}"]
    for entry in order:
        if entry[0] == "group":
            group = entry[1]
            lines.append(device_line(group[0]) if len(group) == 1 else merged_line(group))
        else:
            lines.append(device_line(entry[1]))
    summary["instances_out"] = len(order)
    for capacitor_name, first, second, _, text in capacitors:
        lines.append(f"{capacitor_name} {first} {second} {text}")
    lines.append(f".ends {cell}")

    summary["capacitors"] = len(capacitors)
    summary["capacitance_ff"] = sum(capacitor[3] for capacitor in capacitors) * 1e15
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", type=Path, help="Magic's flat SPICE extraction")
    parser.add_argument("output", type=Path, help="merged netlist to write")
    parser.add_argument("--schematic", type=Path, default=ROOT / "analog" / "slice.sp")
    parser.add_argument("--cell", default="slice")
    parser.add_argument("--prune", action="store_true",
                        help="drop dummies and zero capacitors, and ground couplings under 0.1 fF")
    arguments = parser.parse_args()

    # a failed run leaves no older netlist behind that could pass for this one
    arguments.output.unlink(missing_ok=True)
    try:
        summary = merge(arguments.extraction, arguments.schematic, arguments.cell, arguments.output,
                        arguments.prune)
    except NetlistError as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1

    shown = ["devices_in", "instances_out", "capacitors", "capacitance_ff"]
    if arguments.prune:
        shown = ["devices_in", "dummies_removed", "instances_out", "capacitors_in", "capacitors",
                 "grounded_couplings", "capacitance_in_ff", "capacitance_ff"]
    for key in shown:
        value = summary[key]
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
