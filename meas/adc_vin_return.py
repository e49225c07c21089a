#!/usr/bin/env python3
"""Figures of the adc_vin_return bench from vin_return.txt and vin_return_params.txt in its run folder."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from adc_ramp import first_rise, value_at  # noqa: E402
import adc_ramp  # noqa: E402

COLUMNS = ["v(vin)", "v(vin_src)", "v(refp)", "v(refn)", "v(rst_n)", "v(cal_done)",
           "v(code0)", "v(code1)", "v(code2)", "v(code3)"]
PARAMS = ["vdd", "period_ns", "first_edge_ns", "latency_cycles", "vin_ohms"]


# the table readers are adc_ramp's, so their errors are its own
ReturnError = adc_ramp.RampError


def read_table(path):
    return adc_ramp.read_table(path, COLUMNS)


def read_params(path):
    if not os.path.isfile(path):
        raise ReturnError(f"missing {path}")
    params = {}
    steps = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if fields[0] == "step" and len(fields) == 3:
                    steps.append((float(fields[1]) * 1e-9, int(fields[2])))
                elif fields[0] != "step" and len(fields) == 2:
                    params[fields[0]] = float(fields[1])
                else:
                    raise ReturnError(f"{path}:{number}: expected 'name value' or 'step time_ns code'")
            except ValueError:
                raise ReturnError(f"{path}:{number}: not a number in '{line.strip()}'")
    for name in PARAMS:
        if name not in params:
            raise ReturnError(f"{path}: no {name}")
    if not steps:
        raise ReturnError(f"{path}: no step")
    if any(later <= earlier for (earlier, _), (later, _) in zip(steps, steps[1:])):
        raise ReturnError(f"{path}: steps are not in time order")
    for _, code in steps:
        if not 0 <= code <= 15:
            raise ReturnError(f"{path}: code {code} is not a 4-bit code")
    params["steps"] = steps
    return params


def tap_columns(table):
    taps = [name for name in table if name.startswith("v(adc_tap")]
    return sorted(taps, key=lambda name: int(name[len("v(adc_tap"):-1]))


def figures(table, params):
    times = table["time"]
    level = params["vdd"] / 2
    period = params["period_ns"] * 1e-9
    latency = int(round(params["latency_cycles"]))
    steps = params["steps"]

    release = first_rise(times, table["v(rst_n)"], level)
    if release is None:
        raise ReturnError("reset is never released")
    done = first_rise(times, table["v(cal_done)"], level, after=release)
    if done is None:
        raise ReturnError("cal_done never rises after reset release")
    if steps[0][0] <= done:
        raise ReturnError(f"the first step at {steps[0][0] * 1e9:.1f} ns comes before cal_done")

    def code_of(edge):
        # the code read mid-cycle comes from the rising edge latency cycles earlier
        read = edge + latency * period + period / 2
        bits = [value_at(times, table[f"v(code{bit})"], read) > level for bit in range(4)]
        return sum(1 << bit for bit, high in enumerate(bits) if high)

    # rising edges are first_edge + n period; an edge counts once its code is read within the run
    first_edge = params["first_edge_ns"] * 1e-9
    slack = 1e-6 * period
    final = first_edge + period * math.floor((times[-1] - first_edge - (latency + 0.5) * period + slack) / period)

    def edges_between(start, end):
        low = math.floor((start - first_edge + slack) / period) + 1
        high = math.floor((end - first_edge + slack) / period)
        return [first_edge + n * period for n in range(low, high + 1)]

    # every conversion taken after a step is judged against that step's code
    faults = 0
    judged = []
    for index, (start, expected) in enumerate(steps):
        end = steps[index + 1][0] if index + 1 < len(steps) else final
        edges = edges_between(start, min(end, final))
        if not edges:
            raise ReturnError(f"no conversion is read after the step at {start * 1e9:.1f} ns")
        codes = []
        for edge in edges:
            # vin just before its edge, where it has settled; the pins give the ideal thresholds
            vin = value_at(times, table["v(vin)"], edge - period / 4)
            refp = value_at(times, table["v(refp)"], edge - period / 4)
            refn = value_at(times, table["v(refn)"], edge - period / 4)
            lsb = (refp - refn) / 16
            ideal = sum(1 for k in range(1, 16) if vin > refn + k * lsb)
            if ideal != expected:
                raise ReturnError(f"vin of {vin:.4f} V at {edge * 1e9:.0f} ns lies in code {ideal}, "
                                  f"not the step's code {expected}")
            code = code_of(edge)
            codes.append(code)
            if code != expected:
                faults += 1
        judged.append((start, expected, codes))

    # the pin current and the taps with vin still low, against the taps at the last edge in the window
    before = steps[0][0] - period / 4
    ohms = params["vin_ohms"]
    vin_ua = 1e6 * (value_at(times, table["v(vin_src)"], before) - value_at(times, table["v(vin)"], before)) / ohms
    first = edges_between(steps[0][0], final)[0]
    taps = tap_columns(table)
    sag = []
    error = []
    for name in taps:
        window = value_at(times, table[name], final)
        sag.append((name, 1e3 * (value_at(times, table[name], before) - window)))
        error.append((name, 1e3 * (value_at(times, table[name], first) - window)))

    def worst(shifts):
        return max(shifts, key=lambda item: abs(item[1])) if shifts else ("", 0.0)

    return {
        "code_faults": faults,
        "judged": judged,
        "after_done": [code_of(edge) for edge in edges_between(done - (latency + 0.5) * period, steps[0][0])],
        "vin_ua": vin_ua,
        "tap_sag": sag,
        "tap_error": error,
        "tap_sag_mv": abs(worst(sag)[1]),
        "tap_error_mv": abs(worst(error)[1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        params = read_params(os.path.join(arguments.folder, "vin_return_params.txt"))
        table = read_table(os.path.join(arguments.folder, "vin_return.txt"))
        result = figures(table, params)
    except ReturnError as error:
        print(f"adc_vin_return: {error}", file=sys.stderr)
        return 2
    print("codes from cal_done to the first step: " + " ".join(str(code) for code in result["after_done"]))
    for start, expected, codes in result["judged"]:
        print(f"step at {start * 1e9:.1f} ns to code {expected}: " + " ".join(str(code) for code in codes))
    for (name, sag), (_, error) in zip(result["tap_sag"], result["tap_error"]):
        print(f"{name}: {sag:+.3f} mV with vin low, {error:+.3f} mV at the first edge after the step")
    print(f"code_faults = {result['code_faults']}")
    print(f"vin_low_ua = {result['vin_ua']:.2f}")
    print(f"tap_sag_mv = {result['tap_sag_mv']:.3f}")
    print(f"tap_return_mv = {result['tap_error_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
