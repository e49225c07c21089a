#!/usr/bin/env python3
"""Merge the parallel units of Magic's flat extraction into instances with m and mult."""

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


def merge(extraction, schematic, cell, output):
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

    groups = {}
    order = []
    for entry in entries:
        if entry[0] != "device":
            order.append(entry)
            continue
        device = entry[1]
        device.rename(spelled)
        key = device.group_key()
        if key is None:
            order.append(entry)
        elif key in groups:
            groups[key].append(device)
        else:
            groups[key] = [device]
            order.append(("group", groups[key]))

    lines = [f"* {cell}: {extraction.name} with parallel units merged",
             f".subckt {cell} {' '.join(ports)}"]
    devices_in = instances_out = capacitors = 0
    total = 0.0
    for entry in order:
        if entry[0] == "group":
            group = entry[1]
            devices_in += len(group)
            instances_out += 1
            lines.append(device_line(group[0]) if len(group) == 1 else merged_line(group))
        elif entry[0] == "device":
            devices_in += 1
            instances_out += 1
            lines.append(device_line(entry[1]))
        else:
            fields = entry[1]
            capacitors += 1
            total += entry[2]
            nodes = [spelled.get(node.lower(), node) for node in fields[1:3]]
            lines.append(" ".join([fields[0], *nodes, fields[3]]))
    lines.append(f".ends {cell}")

    if devices_in == 0:
        raise NetlistError(f"{extraction}: subcircuit {name} holds no device")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return devices_in, instances_out, capacitors, total * 1e15


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", type=Path, help="Magic's flat SPICE extraction")
    parser.add_argument("output", type=Path, help="merged netlist to write")
    parser.add_argument("--schematic", type=Path, default=ROOT / "analog" / "slice.sp")
    parser.add_argument("--cell", default="slice")
    arguments = parser.parse_args()

    # a failed run leaves no older netlist behind that could pass for this one
    arguments.output.unlink(missing_ok=True)
    try:
        devices_in, instances_out, capacitors, total_ff = merge(
            arguments.extraction, arguments.schematic, arguments.cell, arguments.output)
    except NetlistError as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1

    print(f"devices_in = {devices_in}")
    print(f"instances_out = {instances_out}")
    print(f"capacitors = {capacitors}")
    print(f"capacitance_ff = {total_ff:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
