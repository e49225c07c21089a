#!/usr/bin/env python3
"""Residual offset after calibration over many model converters, with the measured spread of a trim unit."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "model" / "scripts"))
import run  # noqa: E402
import model_unit_sigma  # noqa: E402

BENCH = ROOT / "model" / "tb" / "adc_model_residual_tb.sv"
LIMIT_MV = 2.5
PER_MILLE = 999
HEADER = ("seed slice trim_value residual_v balance_30_v balance_31_v balance_32_v "
          "balance_15_v balance_16_v balance_7_v balance_8_v").split()

# steps of slice_msb_step as differences of the balance columns, lower value first
STEPS = {
    "lsb_step": ("balance_30_v", "balance_31_v"),
    "msb_step": ("balance_31_v", "balance_32_v"),
    "b5_step": ("balance_15_v", "balance_16_v"),
    "b4_step": ("balance_7_v", "balance_8_v"),
}


class ResidualError(Exception):
    pass


def has_unit_sigma(text):
    return any(line.split("#", 1)[0].split()[:1] == ["unit_sigma"] for line in text.splitlines())


def params_with_units(path, unit_sigma, folder):
    """The parameter file itself if it gives unit_sigma, else a copy with the measured spread added."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResidualError(f"cannot read {path}: {error.strerror}")
    if has_unit_sigma(text):
        return Path(path), "file"
    copy = Path(folder) / Path(path).name
    copy.write_text(text.rstrip("\n") + f"\nunit_sigma {unit_sigma!r}\n")
    return copy, "trim step record"


def read_residuals(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ResidualError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0].split() != HEADER:
        raise ResidualError(f"{path} line 1: expected the header '{' '.join(HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise ResidualError(f"{path} line {number}: expected {len(HEADER)} fields")
        try:
            row = {name: (int(field) if index < 3 else float(field))
                   for index, (name, field) in enumerate(zip(HEADER, fields))}
        except ValueError:
            raise ResidualError(f"{path} line {number}: unreadable number in '{line}'")
        if not all(math.isfinite(row[name]) for name in HEADER[3:]):
            raise ResidualError(f"{path} line {number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise ResidualError(f"{path} holds no slices")
    return rows


def nearest_rank(values, per_mille):
    ordered = sorted(values)
    rank = max(1, -(-per_mille * len(ordered) // 1000))
    return ordered[rank - 1]


def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / max(1, len(values) - 1))
    return mean, sigma


def statistics(rows, limit_mv=LIMIT_MV):
    residuals = [row["residual_v"] * 1e3 for row in rows]
    worst = max(range(len(rows)), key=lambda index: abs(residuals[index]))
    above = sum(1 for value in residuals if abs(value) > limit_mv)
    mean, sigma = spread(residuals)
    figures = {
        "slices": len(rows),
        "residual_mean_mv": mean,
        "residual_sigma_mv": sigma,
        "residual_worst_mv": residuals[worst],
        "residual_worst_seed": rows[worst]["seed"],
        "residual_worst_slice": rows[worst]["slice"],
        "residual_p999_mv": nearest_rank([abs(value) for value in residuals], PER_MILLE),
        "above_limit": above,
        "above_limit_fraction": above / len(rows),
    }
    for name, (lower, upper) in STEPS.items():
        figures[f"{name}_mean_mv"], figures[f"{name}_sigma_mv"] = spread(
            [(row[lower] - row[upper]) * 1e3 for row in rows])
    return figures


def simulate(program, params, out, converters, first_seed, timeout):
    plusargs = [f"+params={params}", f"+out={out}", f"+converters={converters}",
                f"+first_seed={first_seed}"]
    run.count_failures(run.simulate(program, timeout, plusargs))
    return read_residuals(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params-dir", type=Path, default=ROOT / "model" / "params")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    parser.add_argument("--converters", type=int, default=1000)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--unit-sigma", type=float,
                        help="relative spread of one unit where a file gives none "
                             "(default: from the trim step record)")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "model" / "residual")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--timeout", type=float, default=900.0, help="s, each corner")
    arguments = parser.parse_args(argv)

    try:
        unit_sigma = arguments.unit_sigma
        if unit_sigma is None:
            unit_sigma, _, _ = model_unit_sigma.unit_sigma()
        arguments.build.mkdir(parents=True, exist_ok=True)
        program = run.build(BENCH, arguments.build)
        jobs = {}
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            for corner in arguments.corners:
                params, source = params_with_units(arguments.params_dir / f"{corner}.txt", unit_sigma,
                                                   arguments.build)
                out = arguments.build / f"residual_{corner}.txt"
                jobs[corner] = (source, pool.submit(simulate, program, params, out, arguments.converters,
                                                    arguments.first_seed, arguments.timeout))
            results = {corner: (source, job.result()) for corner, (source, job) in jobs.items()}
    except (run.ModelRunError, ResidualError, model_unit_sigma.RecordError) as error:
        print(f"model_residual: {error}", file=sys.stderr)
        return 2

    # the steps' spread as slice_msb_step recorded it at tt, beside the model's
    try:
        recorded = model_unit_sigma.spreads(model_unit_sigma.STEPS_RECORD, "slice_msb_step tt mismatch:")[-1]
    except model_unit_sigma.RecordError:
        recorded = {}
    print(f"unit_sigma_measured = {unit_sigma:.4f}")
    for name in STEPS:
        if f"{name}_mv" in recorded:
            print(f"{name}_sigma_recorded_tt_mv = {recorded[name + '_mv']:.4g}")

    for corner, (source, rows) in results.items():
        figures = statistics(rows)
        print(f"corner = {corner}")
        print(f"unit_sigma_from = {source}")
        for name, value in figures.items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
