#!/usr/bin/env python3
"""Wire loads of the top level: the capacitance on each net that joins the core's blocks, from the
core's extraction, less what the blocks' own extractions already hold on that net."""

import argparse
import sys
from pathlib import Path

from merge_units import NetlistError, joined_lines, spice_value

HEADER = "# written by make wire-loads (scripts/wire_loads.py) from the core's extraction less the blocks' own; do not edit by hand"
COLUMNS = "net core_ff blocks_ff wire_ff"


def subcircuits(paths):
    """Ports and instances of every subcircuit in the schematic files."""
    found = {}
    for path in paths:
        current = None
        for number, line in joined_lines(path):
            fields = line.split("$", 1)[0].split()
            if not fields:
                continue
            head = fields[0].lower()
            if head == ".subckt":
                ports = [field.lower() for field in fields[2:] if "=" not in field]
                current = found[fields[1].lower()] = {"ports": ports, "instances": []}
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                nodes = [field.lower() for field in fields[1:] if "=" not in field]
                current["instances"].append((fields[0].lower(), nodes[-1], nodes[:-1]))
    return found


def capacitance(path):
    """Ports of the extraction's subcircuit, and each capacitor as (first net, second net, farads)."""
    ports = None
    capacitors = []
    for number, line in joined_lines(path):
        fields = line.split("$", 1)[0].split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise NetlistError(f"{path}:{number}: a second subcircuit, where a flat extraction has one")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
        elif head.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"{path}:{number}: capacitor {fields[0]} needs two nodes and a value")
            capacitors.append((fields[1].lower(), fields[2].lower(), spice_value(fields[3], f"{path}:{number}")))
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit")
    return ports, capacitors


def add(totals, first, second, value):
    # a capacitor across one net charges nothing
    if first == second:
        return
    for net in (first, second):
        totals[net] = totals.get(net, 0.0) + value


def loads(core, schematics, blocks, ports):
    cells = subcircuits(schematics)
    if "core" not in cells:
        raise NetlistError("no subcircuit core in the schematics")
    top = cells["core"]
    inner = []
    for _, _, nodes in top["instances"]:
        inner += [node for node in nodes if node not in top["ports"] and node not in inner]
    nets = [port.lower() for port in ports] + inner
    for net in nets:
        if not any(net in nodes for _, _, nodes in top["instances"]):
            raise NetlistError(f"net {net} joins no block of the core")

    core_ports, core_capacitors = capacitance(core)
    missing = [port for port in top["ports"] if port not in core_ports]
    if missing:
        raise NetlistError(f"{core}: the extraction lacks the port(s) {' '.join(missing)}")
    core_totals = {}
    for first, second, value in core_capacitors:
        add(core_totals, first, second, value)

    # each instance's nets renamed to the core's, by the block's port names in its schematic
    block_totals = {}
    extracted = {}
    for name, cell, nodes in top["instances"]:
        if cell not in blocks:
            raise NetlistError(f"no extraction is given for {cell} ({name})")
        if cell not in extracted:
            extracted[cell] = capacitance(blocks[cell])
        block_ports, capacitors = extracted[cell]
        schematic_ports = cells[cell]["ports"] if cell in cells else block_ports
        renamed = dict(zip(schematic_ports, nodes))
        absent = [port for port in schematic_ports if port not in block_ports]
        if absent:
            raise NetlistError(f"{blocks[cell]}: the extraction lacks the port(s) {' '.join(absent)}")
        for first, second, value in capacitors:
            add(block_totals, renamed.get(first, f"{name}.{first}"), renamed.get(second, f"{name}.{second}"), value)

    rows = []
    for net in nets:
        if net not in core_totals:
            raise NetlistError(f"{core}: no capacitance on {net}")
        wire = core_totals[net] - block_totals.get(net, 0.0)
        if wire < 0:
            raise NetlistError(f"{net}: the blocks hold {block_totals[net] * 1e15:.3f} fF, more than the "
                               f"core's {core_totals[net] * 1e15:.3f} fF")
        rows.append((net, core_totals[net] * 1e15, block_totals.get(net, 0.0) * 1e15, wire * 1e15))
    return rows


def table(rows):
    lines = [HEADER, COLUMNS]
    lines += [f"{net} {core:.3f} {blocks:.3f} {wire:.3f}" for net, core, blocks, wire in rows]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("core", type=Path, help="the core's flat extraction")
    parser.add_argument("output", type=Path, help="table to write")
    parser.add_argument("--schematic", type=Path, action="append", required=True,
                        help="a schematic file with the core or one of its blocks")
    parser.add_argument("--block", action="append", required=True, metavar="CELL=EXTRACTION",
                        help="a block's flat extraction as the top level simulates it")
    parser.add_argument("--ports", default="vin", help="ports of the core loaded too, besides its inner nets")
    arguments = parser.parse_args()

    blocks = {}
    for entry in arguments.block:
        cell, _, path = entry.partition("=")
        if not cell or not path:
            parser.error(f"--block takes CELL=EXTRACTION, not '{entry}'")
        blocks[cell.lower()] = Path(path)

    arguments.output.unlink(missing_ok=True)
    try:
        rows = loads(arguments.core, arguments.schematic, blocks, arguments.ports.split())
    except NetlistError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(table(rows))
    for net, core, held, wire in rows:
        print(f"{net}: {core:.3f} fF in the core, {held:.3f} fF in the blocks, {wire:.3f} fF of wire")
    return 0


if __name__ == "__main__":
    sys.exit(main())
