#!/usr/bin/env python3
"""Write the decks of make review-r37, one a case, into a run folder with the .spiceinit of one ngspice mode.

Every port of a wide subcircuit has its own resistor to ground inside, and every outer node its own
resistor from a 2 V feed, so a joined node sits at 1 V and draws 1 mA, and a lost one stays at 2 V.
"""

import argparse
import sys
from pathlib import Path

FEED_V = 2.0
OHMS = 1000
TOLERANCE_V = 0.1
NODES_PER_LINE = 10

# name, port count, position of the named node (None: plain names only), its name, a .param of that
# name, instance wrapped
CASES = [
    ("plain_98", 98, None, None, False, False),
    ("plain_99", 99, None, None, False, False),
    ("plain_100", 100, None, None, False, False),
    ("plain_101", 101, None, None, False, False),
    ("plain_127", 127, None, None, False, False),
    ("vdd_1_of_127", 127, 1, "vdd", True, False),
    ("vdd_99_of_127", 127, 99, "vdd", True, False),
    ("vdd_100_of_127", 127, 100, "vdd", True, False),
    ("vdd_127_of_127", 127, 127, "vdd", True, False),
    ("vdd_100_of_127_wrapped", 127, 100, "vdd", True, True),
    ("vdd_100_of_127_no_param", 127, 100, "vdd", False, False),
    ("vref_100_of_127", 127, 100, "vref", True, False),
    ("vdd_98_of_98", 98, 98, "vdd", True, False),
    ("vdd_101_of_101", 101, 101, "vdd", True, False),
]

MODES = {
    "default": "set num_threads=1\n",
    "hsa": "set num_threads=1\nset ngbehavior=hsa\n",
}


def outer_nodes(ports, position, node):
    if ports < 1:
        raise ValueError(f"{ports} ports")
    nodes = [f"n{k}" for k in range(1, ports + 1)]
    if position is None:
        return nodes
    if not 1 <= position <= ports:
        raise ValueError(f"position {position} outside ports 1 to {ports}")
    if not node or node in nodes:
        raise ValueError(f"node name {node!r} empty or among the plain names")
    nodes[position - 1] = node
    return nodes


def describe(name, ports, position, node, param):
    if position is None:
        return f"case {name}: {ports} ports, plain node names"
    kind = "a .param" if param else "no .param"
    return f"case {name}: {ports} ports, node {node} ({kind}) at position {position}"


def deck(name, ports, position, node, param, wrapped):
    nodes = outer_nodes(ports, position, node)
    lines = [f"* subcircuit port test {name}"]
    if param:
        lines.append(f".param {node}=1.8")

    lines.append(".subckt wide " + " ".join(f"p{k}" for k in range(1, ports + 1)))
    lines += [f"r{k} p{k} 0 {OHMS}" for k in range(1, ports + 1)]
    lines.append(".ends wide")
    lines.append("")

    lines.append(f"vfeed feed 0 {FEED_V:g}")
    lines += [f"rfeed{k} {node} feed {OHMS}" for k, node in enumerate(nodes, 1)]
    if wrapped:
        lines.append("xwide")
        for start in range(0, ports, NODES_PER_LINE):
            lines.append("+ " + " ".join(nodes[start:start + NODES_PER_LINE]))
        lines.append("+ wide")
    else:
        lines.append("xwide " + " ".join(nodes) + " wide")
    lines.append("")

    lines += [
        ".control",
        "set num_threads=1",
        "listing e",
        "op",
        f"let joined = -i(vfeed) * {2 * OHMS / FEED_V:g}",
        f"echo \"{describe(name, ports, position, node, param)}\"",
        f"echo \"joined = $&joined of {ports}\"",
    ]
    for k, node in enumerate(nodes, 1):
        lines += [
            f"let level = v({node})",
            f"if abs(level - 1) > {TOLERANCE_V:g}",
            f"  echo \"port {k} ({node}) at $&level V\"",
            "end",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write(folder, mode):
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode}, not one of {', '.join(MODES)}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(MODES[mode])
    names = []
    for name, ports, position, node, param, wrapped in CASES:
        (folder / f"{name}.sp").write_text(deck(name, ports, position, node, param, wrapped))
        names.append(name)
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--mode", default="default", choices=sorted(MODES))
    arguments = parser.parse_args(argv)
    try:
        names = write(arguments.folder, arguments.mode)
    except OSError as error:
        print(f"gen_port_limit: {error}", file=sys.stderr)
        return 2
    print("\n".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
