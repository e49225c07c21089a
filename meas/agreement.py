#!/usr/bin/env python3
"""Agreement bench: the transistor converter and the model, both ramped with the same loaded trim codes."""

import argparse
import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
from model_bench import SLICES, BenchError, figures  # noqa: E402

LSB_V = 0.2 / 16
STEP_V = 1.25e-3
MARGIN_V = 8e-3
LOW_VALUE = 4
HIGH_VALUE = 67
TRIM_BITS = 7
PERIOD_NS = 10
RELEASE_NS = 45
FIRST_EDGE = 10
READ_AFTER_NS = 8
IMAGE = "$ROOT/build/logic/adc_logic_cosim_15.vvp"


def spread_values(balance_conv):
    """Trim values from the low end of the range to the high end across the slices, ordered so that
    each moves its threshold towards the middle of the window: the lower taps get the values that
    raise it."""
    step = (HIGH_VALUE - LOW_VALUE) / (SLICES - 1)
    values = [round(LOW_VALUE + step * k) for k in range(SLICES)]
    if balance_conv[LOW_VALUE] < balance_conv[HIGH_VALUE]:
        values.reverse()
    return values


def thresholds(taps, balance_conv, values):
    return [tap + balance_conv[value] for tap, value in zip(taps, values)]


def ramp_span(levels):
    """Start and step count of a staircase in STEP_V holding every level with a margin."""
    start = math.floor((min(levels) - MARGIN_V) / STEP_V) * STEP_V
    stop = math.ceil((max(levels) + MARGIN_V) / STEP_V) * STEP_V
    return start, int(round((stop - start) / STEP_V)) + 1


def transition(levels, decisions):
    """Midpoint of the last level read 0 and the first read 1 of a rising staircase; one toggle only."""
    if len(levels) != len(decisions) or not levels:
        raise BenchError("levels and decisions differ in length or are empty")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise BenchError("the levels do not rise")
    if decisions[0]:
        raise BenchError("the first level already reads 1")
    first = next((index for index, high in enumerate(decisions) if high), None)
    if first is None:
        raise BenchError("the last level still reads 0")
    if not all(decisions[first:]):
        raise BenchError("the decisions toggle back to 0")
    return (levels[first - 1] + levels[first]) / 2


def worst_difference(transistor, model):
    if len(transistor) != SLICES or len(model) != SLICES:
        raise BenchError(f"expected {SLICES} transitions on each side")
    differences = [a - b for a, b in zip(transistor, model)]
    worst = max(range(SLICES), key=lambda k: abs(differences[k]))
    return worst + 1, differences[worst]


def deck(start, steps, patterns, vdd):
    sources = []
    for slice_index, pattern in enumerate(patterns):
        for bit in range(TRIM_BITS):
            index = TRIM_BITS * slice_index + bit
            sources.append(f"vti{index} ti{index} 0 {vdd * (pattern >> bit & 1)}")
    first_step_ns = RELEASE_NS + 10
    stop_ns = (FIRST_EDGE + steps) * PERIOD_NS + READ_AFTER_NS + 2
    edges = [(FIRST_EDGE + m) * PERIOD_NS for m in range(steps)]
    saves = " ".join(f"v(q{k})" for k in range(1, SLICES + 1))
    trims = " ".join(f"v(t{i})" for i in range(TRIM_BITS * SLICES))
    return f"""
vsupply vdd 0 {vdd}
vrefp refp_src 0 1.0
rrefp refp_src refp 50
vrefn refn_src 0 0.8
rrefn refn_src refn 50
vclk clk_src 0 pulse(0 {vdd} -50p 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {vdd})
vload trim_load 0 {vdd}
{chr(10).join(sources)}

* staircase stepping at falling edges, level m read at the rising edge {FIRST_EDGE} + m
vgate gate 0 pwl(0 0 {first_step_ns}n 0 {first_step_ns + 0.1}n 1)
vramp ramp 0 pwl(0 0 5n 0 5005n 500)
vsaw saw 0 pulse(0 1 5n 9.9n 0.1n 0 10n)
bvin vin_src 0 v = {start!r} + {STEP_V!r} * max(0, v(ramp) - v(saw) - {FIRST_EDGE - 1}) * v(gate)
rvin vin_src vin 50

.include {os.path.join('$ROOT', 'analog', 'adc.sp')}
.include {os.path.join('$ROOT', 'benches', 'adc_load_logic.inc')}

.option klu
.option interp
.control
set num_threads=1
save v(vin) {saves} {trims}
tran 2.5n {stop_ns}n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vin) {saves}
wrdata trims.txt {trims}
echo "edges_ns {' '.join(str(edge) for edge in edges)}" > edges.txt
.endc"""


def sample(table, instant):
    times = table["time"]
    low, high = 0, len(times) - 1
    if not times[0] <= instant <= times[-1]:
        raise BenchError(f"{instant:.4g} s lies outside the run")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    return {name: values[low] for name, values in table.items()}


def read_table(path, names):
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds fewer than two rows")
    header = [name.lower() for name in lines[0]]
    for name in ["time"] + names:
        if name not in header:
            raise BenchError(f"{path}: no column {name}")
    rows = model_bench.read_columns(path, len(header))
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}


def transistor_transitions(folder, start, steps, patterns, vdd):
    q_names = [f"v(q{k})" for k in range(1, SLICES + 1)]
    table = read_table(os.path.join(folder, "ramp.txt"), ["v(vin)"] + q_names)
    trims = read_table(os.path.join(folder, "trims.txt"),
                       [f"v(t{i})" for i in range(TRIM_BITS * SLICES)])
    held = sample(trims, trims["time"][-1])
    for slice_index, pattern in enumerate(patterns):
        read = sum(1 << bit for bit in range(TRIM_BITS)
                   if held[f"v(t{TRIM_BITS * slice_index + bit})"] > vdd / 2)
        if read != pattern:
            raise BenchError(f"slice {slice_index + 1} holds pattern {read:07b}, not the loaded {pattern:07b}")
    levels = [start + STEP_V * m for m in range(steps)]
    decisions = {name: [] for name in q_names}
    for m in range(steps):
        edge_s = (FIRST_EDGE + m) * PERIOD_NS * 1e-9
        at_edge = sample(table, edge_s - 0.2e-9)
        if abs(at_edge["v(vin)"] - levels[m]) > 0.1e-3:
            raise BenchError(f"vin reads {at_edge['v(vin)']:.5f} V at edge {m}, expected {levels[m]:.5f} V")
        after = sample(table, edge_s + READ_AFTER_NS * 1e-9)
        for name in q_names:
            decisions[name].append(after[name] > vdd / 2)
    return [transition(levels, decisions[name]) for name in q_names]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        blocks = model_bench.Blocks.from_environment()
    except BenchError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 2
    root, folder, vdd = blocks.root, blocks.folder, blocks.vdd
    try:
        params = model_bench.measure_blocks(blocks, with_noise=False, with_offsets=False)
        path = model_bench.write_params(folder, params)

        values = spread_values(params["balance_conv"])
        patterns = [model_bench.pattern_of(value) for value in values]
        start, steps = ramp_span(thresholds(params["taps"], params["balance_conv"], values))
        codes = os.path.join(folder, "codes.txt")
        with open(codes, "w") as handle:
            handle.write("".join(f"{pattern:07b}\n" for pattern in patterns))
        for k, value in enumerate(values, 1):
            print(f"trim_value_{k} = {value}")

        body = deck(start, steps, patterns, vdd).replace("$ROOT", root)
        link = os.path.join(folder, "cosim_15.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(IMAGE.replace("$ROOT", root), link)
        body = body.replace(f'sim_args=["{IMAGE}"]', 'sim_args=["./cosim_15.vvp"]')
        with open(os.path.join(root, "benches", "adc_load_logic.inc")) as handle:
            logic = handle.read().replace(f'sim_args=["{IMAGE}"]', 'sim_args=["./cosim_15.vvp"]')
        with open(os.path.join(folder, "adc_load_logic.inc"), "w") as handle:
            handle.write(logic)
        body = body.replace(os.path.join(root, "benches", "adc_load_logic.inc"),
                            os.path.join(folder, "adc_load_logic.inc"))
        blocks.spice("converter", body)
        transistor = transistor_transitions(folder, start, steps, patterns, vdd)

        text = model_bench.model_run(root, folder, "adc_model_ramp_tb",
                                     [f"+params={path}", f"+codes={codes}", "+noise=0",
                                      f"+start={start!r}", f"+step={STEP_V!r}", f"+steps={steps}"])
        found = figures(text, [f"transition_{k}" for k in range(1, SLICES + 1)])
        model = [found[f"transition_{k}"] for k in range(1, SLICES + 1)]

        for k, (a, b) in enumerate(zip(transistor, model), 1):
            print(f"transition_{k}_v = {a:.5f}")
            print(f"model_transition_{k}_v = {b:.5f}")
        worst, difference = worst_difference(transistor, model)
        print(f"worst_slice = {worst}")
        print(f"transition_signed_lsb = {difference / LSB_V:.4f}")
        print(f"transition_error_lsb = {abs(difference) / LSB_V:.4f}")
    except BenchError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
