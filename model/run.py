#!/usr/bin/env python3
"""Build and run a testbench of the converter model in Icarus Verilog.

Every bench prints exactly one line 'failures = N'.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    "logic/adc_clock_gate.sv",
    "logic/adc_cal.sv",
    "logic/adc_encode.sv",
    "logic/adc_logic.sv",
    "model/adc_model.sv",
]
BENCH = "model/tb/adc_model_tb.sv"
COUNT = re.compile(r"failures = (\d+)")
MODULE = re.compile(r"^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)", re.MULTILINE)
PLUSARG = re.compile(r"\+[A-Za-z_][A-Za-z0-9_]*(=.*)?")


class ModelRunError(Exception):
    pass


def count_failures(text):
    counts = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("failures"):
            continue
        match = COUNT.fullmatch(line)
        if match is None:
            raise ModelRunError(f"line {number} is not a count: {line}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ModelRunError("the bench printed no failure count")
    if len(counts) > 1:
        raise ModelRunError(f"the bench printed {len(counts)} failure counts")
    return counts[0]


def top_module(bench):
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise ModelRunError(f"cannot read {bench}: {error.strerror}")
    match = MODULE.search(text)
    if match is None:
        raise ModelRunError(f"{bench} declares no module")
    return match.group(1)


def build(bench, folder, seed=None):
    top = top_module(bench)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program)]
    if seed is not None:
        command += ["-P", f"{top}.SEED={seed}"]
    command += [str(ROOT / source) for source in SOURCES] + [str(bench)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelRunError("iverilog is not installed")
    sys.stderr.write(result.stderr)
    if result.returncode != 0 or not program.is_file():
        raise ModelRunError(f"iverilog exited with {result.returncode}")
    return program


def simulate(program, timeout, plusargs=()):
    for plusarg in plusargs:
        if not PLUSARG.fullmatch(plusarg):
            raise ModelRunError(f"'{plusarg}' is not a plusarg of the form +name or +name=value")
    try:
        result = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise ModelRunError("vvp is not installed")
    except subprocess.TimeoutExpired as expired:
        if expired.stdout:
            sys.stdout.write(expired.stdout if isinstance(expired.stdout, str)
                             else expired.stdout.decode(errors="replace"))
        raise ModelRunError(f"vvp ran past {timeout} s")
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise ModelRunError(f"vvp exited with {result.returncode}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", type=Path, default=ROOT / BENCH)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "model")
    parser.add_argument("--seed", type=int, help="the bench's SEED parameter, set when it is built")
    parser.add_argument("--timeout", type=float, default=120.0, help="s")
    parser.add_argument("plusargs", nargs="*", metavar="+NAME=VALUE",
                        help="passed to vvp, for example +params=model/params/tt.txt +seed=3")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.bench.is_file():
            raise ModelRunError(f"missing {arguments.bench}")
        program = build(arguments.bench, arguments.build, arguments.seed)
        failures = count_failures(simulate(program, arguments.timeout, arguments.plusargs))
    except ModelRunError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
