#!/usr/bin/env python3
"""Convergence of the converter benches: the converter at fixed trim codes, its fifteen transitions
located in 0.25 mV steps about each one, under one integration setting a run."""

import argparse
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import agreement  # noqa: E402
import model_bench  # noqa: E402
from model_bench import SLICES, BenchError  # noqa: E402

HALF_WIDTH_V = 1.25e-3

# the converter benches' former setting, candidates (the benches now take bound_150p_bypass), then
# the reference, tighter in every option
SETTINGS = {
    "unbounded_2p5n": ("", "tran 2.5n {stop}"),
    "bound_100p": ("", "tran 2.5n {stop} 0 100p"),
    "bound_100p_bypass": ("option bypass=1", "tran 2.5n {stop} 0 100p"),
    "bound_150p_bypass": ("option bypass=1", "tran 2.5n {stop} 0 150p"),
    "reference": ("option reltol=2.5e-4 trtol=1.75", "tran 2.5n {stop} 0 50p"),
}


def read_start(path, corner):
    """Patterns and transitions of one corner from the start file: lines 'corner patterns|transitions'
    followed by fifteen values."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#") or fields[0] != corner:
                continue
            if len(fields) != 2 + SLICES or fields[1] not in ("patterns", "transitions"):
                raise BenchError(f"{path}:{number}: expected '{corner} patterns|transitions' and {SLICES} values")
            if fields[1] in found:
                raise BenchError(f"{path}:{number}: {fields[1]} of {corner} given twice")
            try:
                if fields[1] == "patterns":
                    values = [int(field, 2) for field in fields[2:]]
                    if any(len(field) != 7 for field in fields[2:]):
                        raise ValueError
                else:
                    values = [float(field) * 1e-3 for field in fields[2:]]
            except ValueError:
                raise BenchError(f"{path}:{number}: cannot read the {fields[1]}")
            found[fields[1]] = values
    for name in ("patterns", "transitions"):
        if name not in found:
            raise BenchError(f"{path}: no {name} for {corner}")
    if any(later <= earlier for earlier, later in zip(found["transitions"], found["transitions"][1:])):
        raise BenchError(f"{path}: the transitions of {corner} do not rise")
    return found["patterns"], found["transitions"]


def code_faults(levels, codes, transitions):
    """Levels whose output code lies outside the codes of a level half an LSB either side, with the
    run's own transitions and LSB, as adc_ramp counts them; a comparator that dithers over a fraction
    of an LSB makes no fault."""
    lsb = (transitions[-1] - transitions[0]) / (len(transitions) - 1)

    def code(level):
        return sum(1 for threshold in transitions if threshold < level)

    return sum(1 for level, value in zip(levels, codes)
               if not code(level - lsb / 2) <= value <= code(level + lsb / 2))


def dnl(transitions):
    lsb = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    return [(later - earlier) / lsb - 1 for earlier, later in zip(transitions, transitions[1:])]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("start", help="file of the patterns and transitions to start from")
    parser.add_argument("--setting", default=os.environ.get("SIGNOFF_SETTING", ""),
                        help=f"one of {', '.join(SETTINGS)}")
    arguments = parser.parse_args(argv)
    names = list(SETTINGS)
    setting = arguments.setting
    if setting.replace(".", "", 1).isdigit() and int(float(setting)) < len(names):
        setting = names[int(float(setting))]
    if setting not in SETTINGS:
        print(f"convergence: no setting '{arguments.setting}'", file=sys.stderr)
        return 2
    try:
        blocks = model_bench.Blocks.from_environment()
        patterns, centres = read_start(arguments.start, blocks.corner)
        options, tran = SETTINGS[setting]
        windows = agreement.fine_windows(centres, HALF_WIDTH_V)
        levels = [level for window in windows for level in window]
        agreement.link_logic(blocks)
        body_tran = f"{options}\n{tran}" if options else tran
        decisions, statistics = agreement.run_staircase(blocks, "converge", levels, patterns, body_tran)
        own = agreement.window_decisions(windows, decisions)
        codes, supply = agreement.codes_and_supply(blocks.folder, levels, blocks.vdd)
    except BenchError as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1

    print(f"setting: {setting}: {body_tran.replace(chr(10), ' ')}")
    print("trim patterns held, slices 1 to 15: " + " ".join(f"{pattern:07b}" for pattern in patterns))
    transitions, clean = [], 0
    for k, (window, reading) in enumerate(zip(windows, own), 1):
        text = "".join("1" if high else "0" for high in reading)
        try:
            value = agreement.transition(window, reading)
        except BenchError as error:
            print(f"slice {k:2d} from {window[0] * 1e3:.2f} mV: {text}  not bracketed ({error})")
            transitions.append(None)
            continue
        transitions.append(value)
        clean += agreement.toggles(reading) == 1
        print(f"slice {k:2d} from {window[0] * 1e3:.2f} mV: {text}  transition {value * 1e3:.3f} mV")
    bracketed = sum(1 for value in transitions if value is not None)
    print(f"bracketed_windows = {bracketed}")
    print(f"clean_crossings = {clean}")
    if bracketed == SLICES:
        values = dnl(transitions)
        print("dnl by code (LSB): " + " ".join(f"{value:+.3f}" for value in values))
        print(f"dnl_lsb = {max(abs(value) for value in values):.4f}")
        print(f"code_faults = {code_faults(levels, codes, transitions)}")
    print("codes by level: " + " ".join(str(code) for code in codes))
    print(f"supply_ma = {supply * 1e3:.4f}")
    for name, value in statistics.items():
        print(f"{name} = {value:g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0 if bracketed == SLICES else 1


if __name__ == "__main__":
    sys.exit(main())
