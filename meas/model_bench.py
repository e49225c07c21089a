#!/usr/bin/env python3
"""Model bench: the model's parameters from block simulations at the corner, then its SNDR."""

import argparse
import concurrent.futures
import contextlib
import math
import os
import pathlib
import re
import resource
import statistics
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sndr  # noqa: E402
import slice_search  # noqa: E402
from slice_search import TRIM_WEIGHTS, trim_value  # noqa: E402

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
SLICES = 15
SEGMENTS = 16
VALUES = 72
SOURCE_OHMS = 50.0
REFP_V = 1.0
REFN_V = 0.8
MID_V = 0.9
SWEEP_V = 0.092
SWEEP_STEP_V = 4e-3
BALANCE_MARGIN_V = 24e-3
MID_PATTERN = 0b1000011
DECIDED_VALUES = (4, 35, 67)
DECIDED_COARSE = (1e-3, 20e-3)
OFFSET_SEEDS = 32
OFFSET_FIRST_SEED = 7001
# the decided values and the mismatch draws are independent runs, read by this many ngspice runs at
# once, each in its own folder; the figures are those of one run after another
WORKERS = 4
SINE_CYCLES = 123
SINE_DBFS = -0.5
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class BenchError(Exception):
    pass


def pattern_of(value):
    """The search's own pattern for a weighted value: greedy from the MSB."""
    if not 0 <= value < VALUES:
        raise BenchError(f"trim value {value} is outside 0 to {VALUES - 1}")
    pattern, left = 0, value
    for bit in reversed(range(len(TRIM_WEIGHTS))):
        if TRIM_WEIGHTS[bit] <= left:
            pattern |= 1 << bit
            left -= TRIM_WEIGHTS[bit]
    return pattern


def crossing(sweep, difference):
    """Sweep value at which difference changes sign, by linear interpolation; exactly one crossing."""
    if len(sweep) != len(difference) or len(sweep) < 2:
        raise BenchError("sweep and difference differ in length or hold fewer than two points")
    found = []
    for index in range(1, len(sweep)):
        low, high = difference[index - 1], difference[index]
        if low == 0.0:
            found.append(sweep[index - 1])
        elif low * high < 0:
            found.append(sweep[index - 1] + (sweep[index] - sweep[index - 1]) * low / (low - high))
    if difference[-1] == 0.0:
        found.append(sweep[-1])
    if not found:
        raise BenchError(f"no balance between {sweep[0]:.4f} and {sweep[-1]:.4f} V")
    if len(found) > 1:
        raise BenchError(f"{len(found)} balance points in the sweep")
    return found[0]


def grid_span(guess):
    """Sweep limits on the grid of the full sweep, MID_V - SWEEP_V plus whole steps, that hold
    guess +- BALANCE_MARGIN_V, clipped to the full sweep."""
    first = MID_V - SWEEP_V
    low = max(0, math.floor((MID_V + guess - BALANCE_MARGIN_V - first) / SWEEP_STEP_V + 1e-9))
    high = min(round(2 * SWEEP_V / SWEEP_STEP_V),
               math.ceil((MID_V + guess + BALANCE_MARGIN_V - first) / SWEEP_STEP_V - 1e-9))
    if high - low < 2:
        raise BenchError(f"the balance guess {guess * 1e3:.1f} mV lies outside the sweep")
    return first + low * SWEEP_STEP_V, first + high * SWEEP_STEP_V


def read_columns(path, count):
    """Rows of a wrdata file with a header line, each with count values."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds fewer than two rows")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != count:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {count}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: not finite")
        rows.append(values)
    return rows


def balance_from(path):
    rows = read_columns(path, 3)
    return crossing([row[0] for row in rows], [row[1] - row[2] for row in rows])


def segment_ohms(pins, taps, current):
    """Sixteen segment resistances from the pin and tap voltages and the ladder current."""
    if len(taps) != SLICES:
        raise BenchError(f"{len(taps)} taps, expected {SLICES}")
    if not current > 0:
        raise BenchError(f"ladder current {current} A is not positive")
    levels = [pins[0]] + list(taps) + [pins[1]]
    ohms = [(upper - lower) / current for lower, upper in zip(levels, levels[1:])]
    if not all(value > 0 for value in ohms):
        raise BenchError("the taps do not rise from refn to refp")
    return ohms


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    switch = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
    if len(switch.findall(text)) != 1:
        raise BenchError("the header does not set MC_MM_SWITCH exactly once")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    text = re.sub(r"^\.option\s+seed\s*=.*$", "", text, flags=re.IGNORECASE | re.MULTILINE)
    return text + f"\n.option seed={seed}\n"


def format_params(params):
    lines = [f"# model parameters at corner {params['corner']}, written by meas/model_bench.py",
             "# balance: the preamplifier's DC balance at every value, on the line through the thresholds",
             "# that the slice's latch decides at values " + ", ".join(str(v) for v in DECIDED_VALUES),
             f"corner {params['corner']}",
             f"source_ohms {params['source_ohms']:.6g}"]
    lines += [f"segment_ohms {k} {value:.8g}" for k, value in enumerate(params["segment_ohms"])]
    lines += [f"noise_rms {params['noise_rms']:.6g}", f"offset_sigma {params['offset_sigma']:.6g}"]
    lines += [f"balance {value} {cal:.8g} {conv:.8g}"
              for value, (cal, conv) in enumerate(zip(params["balance_cal"], params["balance_conv"]))]
    return "\n".join(lines) + "\n"


def id_gm_fit(balance_conv):
    """Id/gm of the log law, by least squares through the origin of the table's slope."""
    law = [-math.log((53 + value + 1) / (124 - value)) for value in range(VALUES)]
    mean_law = statistics.fmean(law)
    mean_balance = statistics.fmean(balance_conv)
    numerator = sum((x - mean_law) * (y - mean_balance) for x, y in zip(law, balance_conv))
    return numerator / sum((x - mean_law) ** 2 for x in law)


def line_fit(xs, ys):
    """Slope, intercept and the largest residual of a least-squares line."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise BenchError("a line needs two or more points")
    mean_x, mean_y = statistics.fmean(xs), statistics.fmean(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("the points share one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    worst = max(abs(y - slope * x - intercept) for x, y in zip(xs, ys))
    return slope, intercept, worst


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


class Blocks:
    """Block simulations of one corner through signoff's header and cell netlist."""

    @classmethod
    def from_environment(cls):
        """The run that signoff describes in its SIGNOFF_ variables, from the project's root."""
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        return cls(os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])

    def __init__(self, root, folder, header, netlist, vdd, corner):
        self.root = root
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.corner = corner
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

    def spice(self, name, body, header=None):
        deck = os.path.join(self.folder, name + ".sp")
        lines = [f"{name}", f".include {header or self.header}", f".include {self.netlist}", body, ".end"]
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        log = os.path.join(self.folder, name + ".log")
        with open(log, "w") as handle:
            completed = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        if completed.returncode != 0 or re.search(r"^Error|fatal", text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"ngspice failed in {name}, see {log}")
        return text

    def ladder(self):
        body = f"""
vrefp refp_src 0 {REFP_V}
rrefp refp_src refp {SOURCE_OHMS}
vrefn refn_src 0 {REFN_V}
rrefn refn_src refn {SOURCE_OHMS}
xladder refp refn {' '.join(f'tap{k}' for k in range(1, SLICES + 1))} 0 ladder
.control
op
echo "ladder_current = $&i(vrefp)"
echo "pin_refp = $&v(refp)"
echo "pin_refn = $&v(refn)"
{chr(10).join(f'echo "tap_{k} = $&v(tap{k})"' for k in range(1, SLICES + 1))}
.endc"""
        names = ["ladder_current", "pin_refp", "pin_refn"] + [f"tap_{k}" for k in range(1, SLICES + 1)]
        found = figures(self.spice("ladder_op", body), names)
        current = -found["ladder_current"]
        pins = (found["pin_refn"], found["pin_refp"])
        taps = [found[f"tap_{k}"] for k in range(1, SLICES + 1)]
        return segment_ohms(pins, taps, current), taps

    def _slice_body(self, sweeps):
        sources = "\n".join(f"vt{bit} t{bit} 0 0" for bit in range(7))
        return f"""
vsupply vdd 0 {self.vdd}
xbias vdd 0 nbias bias
vvin vin 0 {MID_V}
vtap tap 0 {MID_V}
vtapn tapn 0 {MID_V}
vcal cal 0 0
vclk clk 0 0
{sources}
xdut vin tap tapn cal t0 t1 t2 t3 t4 t5 t6 clk nbias q vdd 0 slice
cq q 0 5f
.control
save v(xdut.outp) v(xdut.outn)
set wr_singlescale
set wr_vecnames
{sweeps}
.endc"""

    def _sweep(self, pattern, calibrating, output, span=(MID_V - SWEEP_V, MID_V + SWEEP_V)):
        """Control lines of one sweep: calibration moves tap against tapn, conversion moves vin."""
        lines = [f"alter vt{bit} dc={self.vdd * (pattern >> bit & 1)}" for bit in range(7)]
        lines.append(f"alter vcal dc={self.vdd if calibrating else 0}")
        source = "vtap" if calibrating else "vvin"
        lines.append(f"dc {source} {span[0]:.4f} {span[1]:.4f} {SWEEP_STEP_V}")
        lines.append(f"wrdata {output} v(xdut.outp) v(xdut.outn)")
        lines.append(f"alter {source} dc={MID_V}")
        return "\n".join(lines)

    def balance_table(self):
        """Input difference at which the preamplifier balances, at every value, in both modes. The end
        values sweep the whole span; the others sweep the points of the same grid within
        BALANCE_MARGIN_V of the line through the ends, which holds the same two points about each
        balance at a quarter of the cost."""
        ends = (0, VALUES - 1)
        sweeps = [self._sweep(pattern_of(value), mode == "cal", f"balance_{mode}_{value}.txt")
                  for value in ends for mode in ("cal", "conv")]
        self.spice("balance_ends", self._slice_body("\n".join(sweeps)))
        table = {mode: {} for mode in ("cal", "conv")}
        for mode in table:
            for value in ends:
                table[mode][value] = balance_from(os.path.join(self.folder, f"balance_{mode}_{value}.txt")) - MID_V
        sweeps = []
        for value in range(1, VALUES - 1):
            for mode in table:
                share = value / (VALUES - 1)
                guess = (1 - share) * table[mode][0] + share * table[mode][VALUES - 1]
                sweeps.append(self._sweep(pattern_of(value), mode == "cal", f"balance_{mode}_{value}.txt",
                                          grid_span(guess)))
        self.spice("balance", self._slice_body("\n".join(sweeps)))
        for mode in table:
            for value in range(1, VALUES - 1):
                table[mode][value] = balance_from(os.path.join(self.folder, f"balance_{mode}_{value}.txt")) - MID_V
        return {mode: [table[mode][value] for value in range(VALUES)] for mode in table}

    def offset_sigma(self):
        """Spread of the balance at the mid-scale pattern over seeded draws of the kit's mismatch; the
        seeds are read in WORKERS folders at once, offsets_1 to offsets_N, each taking every Nth seed."""
        with open(self.header) as handle:
            nominal = handle.read()
        seeds = list(range(OFFSET_FIRST_SEED, OFFSET_FIRST_SEED + OFFSET_SEEDS))

        def worker(index):
            folder = os.path.join(self.folder, f"offsets_{index + 1}")
            os.makedirs(folder, exist_ok=True)
            own = Blocks(self.root, folder, self.header, self.netlist, self.vdd, self.corner)
            found = {}
            for seed in seeds[index::WORKERS]:
                header = os.path.join(folder, f"header_mismatch_{seed}.spice")
                with open(header, "w") as handle:
                    handle.write(mismatch_header(nominal, seed))
                output = f"offset_{seed}.txt"
                own.spice(f"offset_{seed}", own._slice_body(own._sweep(MID_PATTERN, False, output)), header)
                found[seed] = balance_from(os.path.join(folder, output)) - MID_V
            return found

        offsets = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for found in pool.map(worker, range(WORKERS)):
                offsets.update(found)
        ordered = [offsets[seed] for seed in seeds]
        return statistics.stdev(ordered), ordered

    def noise_rms(self):
        """slice_noise's own deck: input-referred noise from .noise."""
        with open(os.path.join(self.root, "benches", "slice_noise.sp")) as handle:
            body = "\n".join(handle.read().splitlines()[1:])
        body = body.replace("$ROOT", self.root)
        body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)
        found = figures(self.spice("noise", body), ["input_noise_uv"])
        return found["input_noise_uv"] * 1e-6


    def decided(self, balance_conv):
        """Thresholds that the slice's own latch decides, by slice_search's staircases, at a few
        values; the latch adds its offset and scales the trim against the preamplifier's DC balance.
        The values are searched at once, each in its own folder (decided_4, ...)."""

        def search(value):
            folder = os.path.join(self.folder, f"decided_{value}")
            os.makedirs(folder, exist_ok=True)
            runner = slice_search.Runner(self.root, folder, self.header, self.netlist, self.vdd)
            pattern = pattern_of(value)
            centre = slice_search.TAP_V + balance_conv[value]
            stair = slice_search.window(centre, *DECIDED_COARSE, slice_search.HELD_FIRST_M)
            result = runner.run(f"decided_{value}_coarse", 0, pattern, slice_search.HELD_GATE_NS, stair)
            coarse = slice_search.threshold(result["decisions"], stair["base"], stair["step"])
            return runner.held(pattern, coarse=coarse, label=f"decided_{value}") - slice_search.TAP_V

        try:
            with concurrent.futures.ThreadPoolExecutor(max_workers=len(DECIDED_VALUES)) as pool:
                return list(pool.map(search, DECIDED_VALUES))
        except slice_search.SearchError as error:
            raise BenchError(f"decided threshold: {error}")


def model_run(root, folder, bench, plusargs, timeout=600):
    sys.path.insert(0, os.path.join(root, "model"))
    import run as model_runner
    try:
        with open(os.path.join(folder, bench + ".log"), "w") as log, \
                contextlib.redirect_stdout(log), contextlib.redirect_stderr(log):
            program = model_runner.build(pathlib.Path(root, "model", "tb", bench + ".sv"),
                                         pathlib.Path(folder, bench))
            return model_runner.simulate(program, timeout, plusargs)
    except model_runner.ModelRunError as error:
        raise BenchError(f"model: {error}")


def measure_blocks(blocks, with_noise=True, with_offsets=True):
    ohms, taps = blocks.ladder()
    table = blocks.balance_table()
    decided = blocks.decided(table["conv"])
    scale, offset, worst = line_fit([table["conv"][value] for value in DECIDED_VALUES], decided)
    params = {"corner": blocks.corner, "source_ohms": SOURCE_OHMS, "segment_ohms": ohms,
              "balance_cal": [scale * value + offset for value in table["cal"]],
              "balance_conv": [scale * value + offset for value in table["conv"]],
              "dc_conv": table["conv"], "decided": decided,
              "latch_scale": scale, "latch_offset": offset, "latch_fit_error": worst, "taps": taps,
              "noise_rms": blocks.noise_rms() if with_noise else 0.0, "offset_sigma": 0.0}
    if with_offsets:
        params["offset_sigma"], params["offsets"] = blocks.offset_sigma()
    return params


def write_params(folder, params):
    path = os.path.join(folder, "model_params.txt")
    with open(path, "w") as handle:
        handle.write(format_params(params))
    return path


def print_params(params):
    conv = params["balance_conv"]
    steps = [abs(later - earlier) for earlier, later in zip(conv, conv[1:])]
    print(f"ladder_ohms = {sum(params['segment_ohms']):.2f}")
    print(f"tap_1_v = {params['taps'][0]:.6f}")
    print(f"tap_15_v = {params['taps'][-1]:.6f}")
    print(f"trim_low_mv = {min(conv) * 1e3:.3f}")
    print(f"trim_high_mv = {max(conv) * 1e3:.3f}")
    print(f"trim_step_min_mv = {min(steps) * 1e3:.4f}")
    print(f"trim_step_max_mv = {max(steps) * 1e3:.4f}")
    print(f"id_gm_mv = {id_gm_fit(params['dc_conv']) * 1e3:.3f}")
    for value, level in zip(DECIDED_VALUES, params["decided"]):
        print(f"decided_{value}_mv = {level * 1e3:.3f}")
    print(f"latch_scale = {params['latch_scale']:.4f}")
    print(f"latch_offset_mv = {params['latch_offset'] * 1e3:.3f}")
    print(f"latch_fit_error_mv = {params['latch_fit_error'] * 1e3:.3f}")
    print(f"noise_uv = {params['noise_rms'] * 1e6:.2f}")
    print(f"offset_sigma_mv = {params['offset_sigma'] * 1e3:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        blocks = Blocks.from_environment()
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2
    root, folder = blocks.root, blocks.folder
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        params = measure_blocks(blocks)
        path = write_params(folder, params)
        print_params(params)

        record = os.path.join(folder, "sine.txt")
        model_run(root, folder, "adc_model_sine_tb",
                  [f"+params={path}", f"+seed={seed}", f"+cycles={SINE_CYCLES}", f"+dbfs={SINE_DBFS}",
                   f"+record={record}"])
        spectrum = sndr.measure(record)

        text = model_run(root, folder, "adc_model_ramp_tb",
                         [f"+params={path}", f"+seed={seed}", "+start=0.79", "+step=0.00125", "+steps=177"])
        ends = figures(text, ["code_transition_1", "code_transition_15"])
        print(f"first_transition_v = {ends['code_transition_1']:.5f}")
        print(f"last_transition_v = {ends['code_transition_15']:.5f}")
        print(f"enob = {spectrum['enob']:.3f}")
        print(f"sndr_db = {spectrum['sndr_db']:.3f}")
    except (BenchError, sndr.RecordError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
