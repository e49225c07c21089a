#!/usr/bin/env python3
"""Calibration and threshold search of one slice, one ngspice run a step (slice_cal, slice_hold)."""

import argparse
import os
import re
import subprocess
import sys

TAP_V = 0.8125
COARSE = (0.5e-3, 10e-3)
FINE = (0.05e-3, 1e-3)
NOISE_V = 0.35e-3
TRIM_WEIGHTS = (1, 2, 4, 8, 8, 16, 32)
RESET_PATTERN = 0b1000000
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# with reset released at 45 ns, cal falls at 290 ns and cal_done rises at 330 ns
CAL_GATE_NS = 295
CAL_FIRST_M = 34
HELD_GATE_NS = 55
HELD_FIRST_M = 10


class SearchError(Exception):
    pass


def window(centre, step, half_width, first_m):
    """Deck parameters of a staircase from centre - half_width to centre + half_width."""
    count = int(round(2 * half_width / step)) + 1
    start = centre - half_width
    return {"base": start - step * (first_m - 50), "step": step,
            "first_m": first_m, "last_m": first_m + count - 1}


def trim_value(pattern):
    """Weighted value of a 7-bit trim pattern, bit 6 the MSB."""
    if not 0 <= pattern < 1 << len(TRIM_WEIGHTS):
        raise SearchError(f"trim pattern {pattern} is not 7 bits")
    return sum(weight for bit, weight in enumerate(TRIM_WEIGHTS) if pattern >> bit & 1)


def threshold(decisions, base, step):
    """Midpoint of the first step whose decision is 1, from decisions [(m, q)] of a rising staircase."""
    if not decisions:
        raise SearchError("no decisions read")
    ordered = sorted(decisions)
    if ordered[0][1]:
        raise SearchError("threshold below the window")
    for m, high in ordered:
        if high:
            return base + step * (m - 50) - step / 2
    raise SearchError("threshold above the window")


def parse_log(text, vdd):
    """Decisions, held code, flag, cal_done time and CPU seconds from one run's log."""
    decisions = []
    values = {}
    cpu = None
    for line in text.splitlines():
        if "time reversal" in line or "XSPICE time is behind vtime" in line:
            raise SearchError(f"the co-simulated logic lost time: {line.strip()}")
        fields = line.split()
        if len(fields) == 3 and fields[0] == "decision":
            try:
                decisions.append((int(round(float(fields[1]))), float(fields[2]) > vdd / 2))
            except ValueError:
                raise SearchError(f"unreadable decision line: {line.strip()}")
            continue
        match = re.match(r"^\s*(code_bit[0-6]|flag|done_at)\s*=\s*(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SearchError(f"unreadable value: {line.strip()}")
            continue
        match = re.match(r"^Total analysis time \(seconds\) = (\S+)", line)
        if match:
            cpu = float(match.group(1))
    missing = [name for name in [f"code_bit{bit}" for bit in range(7)] + ["done_at"] if name not in values]
    if missing:
        raise SearchError("no " + ", ".join(missing) + " in the log")
    if cpu is None:
        raise SearchError("no analysis time in the log")
    code = sum(1 << bit for bit in range(7) if values[f"code_bit{bit}"] > vdd / 2)
    return {"decisions": decisions, "code": code, "flag": values.get("flag", 0.0) > vdd / 2,
            "done_at": values["done_at"], "cpu_s": cpu}


def worst_change(offsets, reference):
    """Largest absolute change of any offset from the reference one."""
    return max(abs(value - offsets[reference]) for value in offsets.values())


def span(offsets):
    return max(offsets.values()) - min(offsets.values())


def cosim_local(body, root, folder):
    """The deck's logic image as a link in the run folder, since ngspice lowercases the
    d_cosim sim_args path, so an image under a folder with capitals is not found."""
    image = "$ROOT/build/logic/adc_logic_cosim_1.vvp"
    if f'sim_args=["{image}"]' not in body:
        raise SearchError(f"the search deck names no {image}")
    link = os.path.join(folder, "cosim_1.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(image.replace("$ROOT", root), link)
    return body.replace(f'sim_args=["{image}"]', 'sim_args=["./cosim_1.vvp"]')


class Runner:
    def __init__(self, root, folder, header, netlist, vdd):
        self.root = root
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.count = 0
        self.cpu_s = 0.0
        self.codes = {}
        with open(os.path.join(root, "benches", "slice_search.sp")) as handle:
            lines = handle.read().splitlines()
        self.body = cosim_local("\n".join(lines[1:]), root, folder).replace("$ROOT", root) + "\n"
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

    def run(self, label, calibrate, code, gate_ns, stair, temp=None):
        self.count += 1
        name = f"step{self.count}_{label}"
        params = {"calibrate": calibrate, "noise_v": NOISE_V if calibrate else 0.0,
                  "gate_ns": gate_ns, **stair}
        params.update({f"bit{bit}": code >> bit & 1 for bit in range(7)})
        lines = [f"slice_search {label}", f".include {self.header}", f".include {self.netlist}"]
        if temp is not None:
            lines.append(f".temp {temp}")
        lines += [f".param {key}={value!r}" for key, value in params.items()]
        deck = os.path.join(self.folder, name + ".sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n" + self.body)
        log = os.path.join(self.folder, name + ".log")
        with open(log, "w") as handle:
            completed = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        if completed.returncode != 0:
            raise SearchError(f"ngspice failed in {name}, see {log}")
        result = parse_log(text, self.vdd)
        self.cpu_s += result["cpu_s"]
        self.codes[label] = result["code"]
        if not calibrate and result["code"] != code:
            raise SearchError(f"{name}: the slice holds code {result['code']}, not the loaded {code}")
        return result

    def calibrate(self, temp=None):
        stair = window(TAP_V, COARSE[0], COARSE[1], CAL_FIRST_M)
        result = self.run("calibrate", 1, RESET_PATTERN, CAL_GATE_NS, stair, temp)
        if result["done_at"] > (CAL_FIRST_M + 1) * 10e-9:
            raise SearchError(f"cal_done at {result['done_at'] * 1e9:.1f} ns, after the staircase starts")
        coarse = threshold(result["decisions"], stair["base"], stair["step"])
        return result["code"], result["flag"], coarse

    def held(self, code, temp=None, coarse=None, label="held"):
        if coarse is None:
            stair = window(TAP_V, COARSE[0], COARSE[1], HELD_FIRST_M)
            result = self.run(label + "_coarse", 0, code, HELD_GATE_NS, stair, temp)
            coarse = threshold(result["decisions"], stair["base"], stair["step"])
        stair = window(coarse, FINE[0], FINE[1], HELD_FIRST_M)
        result = self.run(label + "_fine", 0, code, HELD_GATE_NS, stair, temp)
        return threshold(result["decisions"], stair["base"], stair["step"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["cal", "hold"])
    arguments = parser.parse_args(argv)
    try:
        environment = {name: os.environ[name] for name in
                       ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    except KeyError as error:
        print(f"slice_search: {error.args[0]} is not set", file=sys.stderr)
        return 2
    runner = Runner(os.getcwd(), environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"],
                    environment["SIGNOFF_NETLIST"], float(environment["SIGNOFF_VDD"]))
    try:
        if arguments.mode == "cal":
            code, flag, coarse = runner.calibrate()
            residual = (runner.held(code, coarse=coarse) - TAP_V) * 1e3
            print(f"trim_pattern = {code}")
            print(f"trim_value = {trim_value(code)}")
            print(f"coarse_offset_mv = {(coarse - TAP_V) * 1e3:.4f}")
            print(f"range_flag = {int(flag)}")
            print(f"residual_signed_mv = {residual:.4f}")
            print(f"residual_offset_mv = {abs(residual):.4f}")
        else:
            code, flag, coarse = runner.calibrate(temp=27)
            offsets = {27: (runner.held(code, temp=27, coarse=coarse, label="t27") - TAP_V) * 1e3}
            for temp, label in ((-40, "tm40"), (125, "t125")):
                offsets[temp] = (runner.held(code, temp=temp, label=label) - TAP_V) * 1e3
            print(f"trim_pattern_27 = {code}")
            print(f"trim_value_27 = {trim_value(code)}")
            print(f"trim_pattern_m40 = {runner.codes['tm40_fine']}")
            print(f"trim_pattern_125 = {runner.codes['t125_fine']}")
            for temp, tag in ((27, "27"), (-40, "m40"), (125, "125")):
                print(f"offset_{tag}_mv = {offsets[temp]:.4f}")
            print(f"offset_drift_mv = {worst_change(offsets, 27):.4f}")
            print(f"offset_span_mv = {span(offsets):.4f}")
    except SearchError as error:
        print(f"slice_search: {error}", file=sys.stderr)
        return 1
    print(f"runs = {runner.count}")
    print(f"cpu_s = {runner.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
