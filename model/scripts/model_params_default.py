#!/usr/bin/env python3
"""Write a parameter file of the converter model from its own defaults and the log law."""

import argparse
import math
import sys

FIXED_UNITS = 53
BANK_UNITS = 71

HEADER = """\
# converter model parameters for corner {corner}, written by model/scripts/model_params_default.py
# the model's own defaults, the log law of the trim at Id/gm = {id_gm} V and a nominal ladder
# of {unit_ohms} ohm units in parallel, and not a measurement of the circuit at this corner
"""


def log_balance(id_gm, value, half):
    """Input difference at which the preamplifier balances, as the model's log law gives it."""
    return -id_gm * math.log((FIXED_UNITS + value + half) / (FIXED_UNITS + BANK_UNITS - value))


def segment_units(text):
    units = [int(field) for field in text.split(",")]
    if len(units) != 16 or min(units) < 1:
        raise argparse.ArgumentTypeError("sixteen unit counts of at least 1, segment 0 at refn first")
    return units


def params_text(corner, id_gm, noise_rms, offset_sigma, source_ohms, unit_ohms, units, unit_sigma=None):
    lines = [HEADER.format(corner=corner, id_gm=repr(id_gm), unit_ohms=repr(unit_ohms)).rstrip("\n")]
    lines.append(f"corner {corner}")
    lines.append(f"source_ohms {source_ohms!r}")
    for segment, count in enumerate(units):
        lines.append(f"segment_ohms {segment} {unit_ohms / count!r}")
    lines.append(f"noise_rms {noise_rms!r}")
    lines.append(f"offset_sigma {offset_sigma!r}")
    if unit_sigma is not None:
        lines.append(f"unit_sigma {unit_sigma!r}")
    for value in range(BANK_UNITS + 1):
        lines.append(f"balance {value} {log_balance(id_gm, value, 0)!r} {log_balance(id_gm, value, 1)!r}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--id-gm", type=float, default=64.2e-3, help="V")
    parser.add_argument("--noise-rms", type=float, default=0.25e-3, help="V")
    parser.add_argument("--offset-sigma", type=float, default=6.5e-3, help="V")
    parser.add_argument("--source-ohms", type=float, default=50.0)
    parser.add_argument("--unit-ohms", type=float, default=500.0)
    parser.add_argument("--segment-units", type=segment_units, default=[8] * 16)
    parser.add_argument("--unit-sigma", type=float)
    parser.add_argument("--out", help="file to write (default: standard output)")
    arguments = parser.parse_args(argv)

    text = params_text(arguments.corner, arguments.id_gm, arguments.noise_rms, arguments.offset_sigma,
                       arguments.source_ohms, arguments.unit_ohms, arguments.segment_units,
                       arguments.unit_sigma)
    if arguments.out:
        with open(arguments.out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
