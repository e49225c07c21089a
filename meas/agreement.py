#!/usr/bin/env python3
"""Agreement bench: the transistor converter and the model, both ramped with the same loaded trim codes."""

import argparse
import concurrent.futures
import math
import os
import re
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
from model_bench import SLICES, BenchError, figures  # noqa: E402

STEP_V = 1.25e-3
FINE_V = 0.25e-3
# each transistor transition is read in a window of FINE_V steps about the model's exact threshold at
# the same code; the two differ by a few tenths of a mV and a comparator dithers over one or two steps
# about its crossing, so the window reaches 1.25 mV to either side. A window whose ends do not hold
# 0 and 1 is read again over half an LSB to either side; a transition beyond that fails the row
# (its limit is a quarter of an LSB), since it is not located
FINE_HALF_WIDTH_V = 1.25e-3
WIDE_HALF_WIDTH_LSB = 0.5
# the windows are read in GROUPS runs of the converter at once, slices in order, each run in its own
# folder: the row's longest chain is then about a third of one run through all fifteen windows, for a
# few cycles more of lead-in a run
GROUPS = 3
MARGIN_V = 8e-3
LOW_VALUE = 4
HIGH_VALUE = 67
TRIM_BITS = 7
PERIOD_NS = 10
RELEASE_NS = 45
FIRST_EDGE = 10
READ_AFTER_NS = 8
LATENCY = 2
IMAGE = "$ROOT/build/logic/adc_logic_cosim_15.vvp"

# the converter benches' integration setting (doc/review/review-convergence.txt)
TRAN = "option bypass=1\ntran 2.5n {stop} 0 150p"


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
    """Level of a rising staircase below which the comparator reads 0, counted: the first level plus
    the count of 0 decisions less half a step. A clean crossing gives the midpoint of its last 0 and
    its first 1; a comparator that dithers between them over a few steps gives the middle of its
    band. The window must read 0 at its first level and 1 at its last."""
    if len(levels) != len(decisions) or len(levels) < 2:
        raise BenchError("levels and decisions differ in length or are fewer than two")
    steps = [later - earlier for earlier, later in zip(levels, levels[1:])]
    if min(steps) <= 0 or max(steps) > 1.001 * min(steps):
        raise BenchError("the levels do not rise in equal steps")
    if decisions[0]:
        raise BenchError("the first level already reads 1")
    if not decisions[-1]:
        raise BenchError("the last level still reads 0")
    zeros = sum(1 for high in decisions if not high)
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    return levels[0] + (zeros - 0.5) * step


def toggles(decisions):
    """Changes of decision along the staircase; a clean crossing has one."""
    return sum(1 for earlier, later in zip(decisions, decisions[1:]) if earlier != later)


def worst_difference(transistor, model):
    if len(transistor) != SLICES or len(model) != SLICES:
        raise BenchError(f"expected {SLICES} transitions on each side")
    differences = [a - b for a, b in zip(transistor, model)]
    worst = max(range(SLICES), key=lambda k: abs(differences[k]))
    return worst + 1, differences[worst]


def ladder_lsb(taps):
    """The converter's LSB from its own taps, (tap15 - tap1) / 14."""
    if len(taps) != SLICES:
        raise BenchError(f"expected {SLICES} taps, got {len(taps)}")
    if any(later <= earlier for earlier, later in zip(taps, taps[1:])):
        raise BenchError("the taps do not rise")
    return (taps[-1] - taps[0]) / (SLICES - 1)


def fine_windows(centres, half_width=FINE_HALF_WIDTH_V, step=FINE_V):
    """For each slice, levels in steps of step from centre - half_width to centre + half_width. The
    windows follow in slice order."""
    count = int(round(2 * half_width / step)) + 1
    return [[centre - half_width + step * j for j in range(count)] for centre in centres]


def wide_half_width(lsb, step=FINE_V):
    """Half-width of the second reading: WIDE_HALF_WIDTH_LSB of the ladder's LSB, in whole steps and
    never narrower than the first window."""
    return max(FINE_HALF_WIDTH_V, math.ceil(WIDE_HALF_WIDTH_LSB * lsb / step - 1e-9) * step)


def groups(slices, count=GROUPS):
    """slices (in order) cut into at most count runs of nearly equal length, in order."""
    if not slices:
        return []
    count = min(count, len(slices))
    size, extra = divmod(len(slices), count)
    cut, first = [], 0
    for index in range(count):
        last = first + size + (1 if index < extra else 0)
        cut.append(slices[first:last])
        first = last
    return cut


def locate(centres, lsb, read):
    """Each slice's window about its centre and its decisions there: read(slices, windows) gives the
    decisions of the named slices (slice 1 as 0) in their windows. A window whose ends do not hold 0
    and 1 is read again over wide_half_width(lsb). Returns the windows, the decisions and the slices
    read again."""
    windows = fine_windows(centres, FINE_HALF_WIDTH_V)
    slices = list(range(len(centres)))
    own = read(slices, windows)
    again = [k for k, reading in enumerate(own) if not bracketed(reading)]
    if again:
        wide = fine_windows([centres[k] for k in again], wide_half_width(lsb))
        for k, window, reading in zip(again, wide, read(again, wide)):
            windows[k], own[k] = window, reading
    return windows, own, again


def staircase_deck(levels, patterns, vdd, tran):
    """The converter with loaded patterns and vin stepping through levels, one a cycle. Level m is read
    at rising edge FIRST_EDGE + m; vin moves during the falling clock edge before it, so the source
    adds no breakpoint of its own."""
    sources = []
    for slice_index, pattern in enumerate(patterns):
        for bit in range(TRIM_BITS):
            index = TRIM_BITS * slice_index + bit
            sources.append(f"vti{index} ti{index} 0 {vdd * (pattern >> bit & 1)}")
    points = [f"0 {levels[0]!r}"]
    for m in range(1, len(levels)):
        fall_ns = (FIRST_EDGE + m) * PERIOD_NS - PERIOD_NS / 2
        points.append(f"{fall_ns - 0.05:.2f}n {levels[m - 1]!r} {fall_ns + 0.05:.2f}n {levels[m]!r}")
    stop_ns = (FIRST_EDGE + len(levels) - 1 + LATENCY) * PERIOD_NS + READ_AFTER_NS + 2
    saves = " ".join(f"v(q{k})" for k in range(1, SLICES + 1))
    trims = " ".join(f"v(t{i})" for i in range(TRIM_BITS * SLICES))
    return f"""
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd_sense 0.5
vsense vdd_sense vdd 0
fcharge 0 qsupply vsense 1
ccharge qsupply 0 1
rcharge qsupply 0 1e12
.ic v(qsupply)=0
vrefp refp_src 0 1.0
rrefp refp_src refp 50
vrefn refn_src 0 0.8
rrefn refn_src refn 50
vclk clk_src 0 pulse(0 {vdd} -50p 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {vdd})
vload trim_load 0 {vdd}
{chr(10).join(sources)}

vvin vin_src 0 pwl(
{chr(10).join('+ ' + point for point in points)}
+ )
rvin vin_src vin 50

.include {os.path.join('$ROOT', 'analog', 'adc.sp')}
.include {os.path.join('$ROOT', 'benches', 'adc_load_logic.inc')}

.option klu
.option interp
.control
set num_threads=1
save v(vin) v(qsupply) v(code0) v(code1) v(code2) v(code3) {saves} {trims}
{tran.format(stop=f"{stop_ns}n")}
rusage all
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vin) v(qsupply) v(code0) v(code1) v(code2) v(code3) {saves}
wrdata trims.txt {trims}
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


def held_patterns(folder, vdd):
    trims = read_table(os.path.join(folder, "trims.txt"), [f"v(t{i})" for i in range(TRIM_BITS * SLICES)])
    held = sample(trims, trims["time"][-1])
    return [sum(1 << bit for bit in range(TRIM_BITS) if held[f"v(t{TRIM_BITS * k + bit})"] > vdd / 2)
            for k in range(SLICES)]


def decisions_of(folder, levels, vdd):
    """Each comparator's decision at every level of the staircase, q1 first."""
    q_names = [f"v(q{k})" for k in range(1, SLICES + 1)]
    table = read_table(os.path.join(folder, "ramp.txt"), ["v(vin)"] + q_names)
    decisions = [[] for _ in q_names]
    for m, level in enumerate(levels):
        edge_s = (FIRST_EDGE + m) * PERIOD_NS * 1e-9
        at_edge = sample(table, edge_s - 0.2e-9)
        if abs(at_edge["v(vin)"] - level) > 0.1e-3:
            raise BenchError(f"vin reads {at_edge['v(vin)']:.5f} V at edge {m}, expected {level:.5f} V")
        after = sample(table, edge_s + READ_AFTER_NS * 1e-9)
        for k, name in enumerate(q_names):
            decisions[k].append(after[name] > vdd / 2)
    return decisions


def codes_and_supply(folder, levels, vdd):
    """The output code of every level, LATENCY cycles after its edge, and the mean supply current
    over the staircase."""
    names = ["v(qsupply)"] + [f"v(code{bit})" for bit in range(4)]
    table = read_table(os.path.join(folder, "ramp.txt"), names)
    codes = []
    for m in range(len(levels)):
        read_s = ((FIRST_EDGE + m + LATENCY) * PERIOD_NS + PERIOD_NS / 2) * 1e-9
        if read_s > table["time"][-1]:
            break
        at = sample(table, read_s)
        codes.append(sum(1 << bit for bit in range(4) if at[f"v(code{bit})"] > vdd / 2))
    first_s = FIRST_EDGE * PERIOD_NS * 1e-9
    at_first = sample(table, first_s)
    supply = (table["v(qsupply)"][-1] - at_first["v(qsupply)"]) / (table["time"][-1] - at_first["time"])
    return codes, supply


def window_decisions(windows, decisions, slices=None):
    """Split a staircase of windows laid end to end into each window's own decisions, those of the
    slice it belongs to (slices, slice 1 as 0; by default window k is slice k)."""
    slices = list(range(len(windows))) if slices is None else slices
    if len(slices) != len(windows) or sum(len(window) for window in windows) != len(decisions[0]):
        raise BenchError("the windows and the staircase differ in length")
    own, first = [], 0
    for k, window in zip(slices, windows):
        own.append(decisions[k][first:first + len(window)])
        first += len(window)
    return own


def bracketed(reading):
    """A window that reads 0 at its first level and 1 at its last."""
    return bool(reading) and not reading[0] and reading[-1]


def run_staircase(blocks, name, levels, patterns, tran):
    """One converter run through levels; returns the decisions and ngspice's run statistics."""
    body = staircase_deck(levels, patterns, blocks.vdd, tran).replace("$ROOT", blocks.root)
    body = body.replace(os.path.join(blocks.root, "benches", "adc_load_logic.inc"),
                        os.path.join(blocks.folder, "adc_load_logic.inc"))
    text = blocks.spice(name, body)
    held = held_patterns(blocks.folder, blocks.vdd)
    for k, (read, pattern) in enumerate(zip(held, patterns), 1):
        if read != pattern:
            raise BenchError(f"{name}: slice {k} holds pattern {read:07b}, not the loaded {pattern:07b}")
    return decisions_of(blocks.folder, levels, blocks.vdd), run_statistics(text)


# ngspice's own times run on the clock, so they grow when runs share the machine; cpu_s does not
STATISTICS = {
    "tran_points": r"Transient timepoints\s*=\s*(\d+)",
    "accepted": r"Accepted timepoints\s*=\s*(\d+)",
    "rejected": r"Rejected timepoints\s*=\s*(\d+)",
    "iterations": r"Transient iterations\s*=\s*(\d+)",
    "analysis_s": r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)",
    "load_s": r"Transient load time\s*=\s*([0-9.eE+-]+)",
    "factor_s": r"Transient factor time\s*=\s*([0-9.eE+-]+)",
    "trunc_s": r"Transient trunc time\s*=\s*([0-9.eE+-]+)",
}


def read_groups(blocks, name, slices, windows, patterns):
    """The windows of the named slices read in up to GROUPS converter runs at once, each in its own
    folder under blocks.folder (name_1, name_2, ...); the decisions come back in the order of slices."""
    cut = groups(list(zip(slices, windows)))

    def one(index, part):
        folder = os.path.join(blocks.folder, f"{name}_{index}")
        os.makedirs(folder, exist_ok=True)
        own = model_bench.Blocks(blocks.root, folder, blocks.header, blocks.netlist, blocks.vdd, blocks.corner)
        link_logic(own)
        part_slices = [k for k, _ in part]
        part_windows = [window for _, window in part]
        decisions, _ = run_staircase(own, name, [level for window in part_windows for level in window],
                                     patterns, TRAN)
        return window_decisions(part_windows, decisions, part_slices)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(cut) or 1) as pool:
        results = list(pool.map(one, range(1, len(cut) + 1), cut))
    return [reading for result in results for reading in result]


def run_statistics(text):
    found = {}
    for name, pattern in STATISTICS.items():
        match = re.search(pattern, text)
        if match:
            found[name] = float(match.group(1))
    return found


def link_logic(blocks):
    """The logic image linked into the run folder, which ngspice reaches by a lower-case path."""
    link = os.path.join(blocks.folder, "cosim_15.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(IMAGE.replace("$ROOT", blocks.root), link)
    with open(os.path.join(blocks.root, "benches", "adc_load_logic.inc")) as handle:
        logic = handle.read().replace(f'sim_args=["{IMAGE}"]', 'sim_args=["./cosim_15.vvp"]')
    with open(os.path.join(blocks.folder, "adc_load_logic.inc"), "w") as handle:
        handle.write(logic)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        blocks = model_bench.Blocks.from_environment()
    except BenchError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 2
    root, folder = blocks.root, blocks.folder
    try:
        params = model_bench.measure_blocks(blocks, with_noise=False, with_offsets=False)
        path = model_bench.write_params(folder, params)
        lsb = ladder_lsb(params["taps"])

        values = spread_values(params["balance_conv"])
        patterns = [model_bench.pattern_of(value) for value in values]
        start, steps = ramp_span(thresholds(params["taps"], params["balance_conv"], values))
        codes = os.path.join(folder, "codes.txt")
        with open(codes, "w") as handle:
            handle.write("".join(f"{pattern:07b}\n" for pattern in patterns))
        for k, value in enumerate(values, 1):
            print(f"trim_value_{k} = {value}")

        text = model_bench.model_run(root, folder, "adc_model_ramp_tb",
                                     [f"+params={path}", f"+codes={codes}", "+noise=0",
                                      f"+start={start!r}", f"+step={STEP_V!r}", f"+steps={steps}"])
        found = figures(text, [f"threshold_{k}" for k in range(1, SLICES + 1)])
        model = [found[f"threshold_{k}"] for k in range(1, SLICES + 1)]

        # transistors: a window of fine steps about each of the model's thresholds
        readings = []

        def read(slices, windows):
            readings.append(slices)
            return read_groups(blocks, f"read{len(readings)}", slices, windows, patterns)

        windows, own, again = locate(model, lsb, read)
        if again:
            print(f"read again over +-{wide_half_width(lsb) * 1e3:.2f} mV: slices "
                  + " ".join(str(k + 1) for k in again))
        transistor = []
        for k, (window, reading) in enumerate(zip(windows, own), 1):
            try:
                transistor.append(transition(window, reading))
            except BenchError as error:
                raise BenchError(f"slice {k}: {error} within {(window[-1] - window[0]) * 500:.2f} mV "
                                 "of the model's threshold, so its transition is not located")
        for k, reading in enumerate(own, 1):
            print(f"slice {k:2d} fine decisions {''.join('1' if high else '0' for high in reading)}")
        print(f"dithering_windows = {sum(1 for reading in own if toggles(reading) > 1)}")
        print("trim patterns held, slices 1 to 15: " + " ".join(f"{pattern:07b}" for pattern in patterns))

        for k, (a, b) in enumerate(zip(transistor, model), 1):
            print(f"transition_{k}_v = {a:.5f}")
            print(f"model_threshold_{k}_v = {b:.5f}")
        worst, difference = worst_difference(transistor, model)
        print(f"ladder_lsb_mv = {lsb * 1e3:.3f}")
        print(f"worst_slice = {worst}")
        print(f"transition_signed_lsb = {difference / lsb:.4f}")
        print(f"transition_resolution_lsb = {FINE_V / 2 / lsb:.4f}")
        print(f"transition_error_lsb = {abs(difference) / lsb:.4f}")
    except BenchError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
