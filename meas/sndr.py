#!/usr/bin/env python3
"""SNDR of the converter model from a coherent sine record.

The record is a plain text file. Its first line is the header

    samples 4096 cycles C

in which C is the number of sine periods in the record. C must be odd and below 2048,
so it is coprime with 4096 and the sine is coherent, with all of its power in bin C.
Exactly 4096 lines follow, each holding one output code as a decimal integer from 0 to
15. Anything else is rejected, including blank lines, comments and extra fields.

The sign-off figure takes 4096 samples. A longer record is read with --samples N, for
a power of two N, and C must then be coprime with N and below N/2.

Full scale is the 0.8 to 1.0 V window at the input sources, a sine of 0.1 V amplitude
about 0.9 V. The codes are taken as values directly, since the DC bin is excluded. The
DFT is taken without a window. The signal is the power in bins C and N - C, and noise
and distortion are the power in every other bin except DC. With --spur the largest
other bin is given as well, in dB below the signal.

A record whose strongest tone is not in bin C is rejected, because its header does not
match its stimulus. One bin can outweigh the signal only where SNDR is below 0 dB, so
the check never hides a figure near the limit.
"""

import argparse
import cmath
import math
import os
import re
import sys

SAMPLES = 4096
CODES = 16
CENTRE_V = 0.9
FULL_SCALE_V = 0.1

INTEGER = re.compile(r"-?[0-9]+")


class RecordError(Exception):
    pass


def read_record(path, expected=SAMPLES):
    if expected < 4 or expected & (expected - 1):
        raise RecordError(f"{expected} samples is not a power of two")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise RecordError(f"{path} is empty")

    header = lines[0].split()
    if (len(header) != 4 or header[0] != "samples" or header[2] != "cycles"
            or not all(INTEGER.fullmatch(field) for field in header[1::2])):
        raise RecordError(f"{path} line 1: expected 'samples {expected} cycles C'")
    samples, cycles = int(header[1]), int(header[3])
    if samples != expected:
        raise RecordError(f"{path}: header gives {samples} samples, the record must hold {expected}")
    if not 0 < cycles < samples // 2:
        raise RecordError(f"{path}: {cycles} cycles is outside 1 to {samples // 2 - 1}")
    if math.gcd(cycles, samples) != 1:
        raise RecordError(f"{path}: {cycles} cycles is not coprime with {samples} samples, "
                          "so the sine is not coherent")

    codes = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 1 or not INTEGER.fullmatch(fields[0]):
            raise RecordError(f"{path} line {number}: expected one integer code, got '{line}'")
        code = int(fields[0])
        if not 0 <= code < CODES:
            raise RecordError(f"{path} line {number}: code {code} is outside 0 to {CODES - 1}")
        codes.append(code)
    if len(codes) != samples:
        raise RecordError(f"{path} holds {len(codes)} codes, header gives {samples}")
    return cycles, codes


def fft(values):
    size = len(values)
    if size < 1 or size & (size - 1):
        raise ValueError(f"{size} points is not a power of two")
    data = [complex(value) for value in values]

    # bit-reversed order
    reverse = 0
    for index in range(1, size):
        bit = size >> 1
        while reverse & bit:
            reverse ^= bit
            bit >>= 1
        reverse |= bit
        if index < reverse:
            data[index], data[reverse] = data[reverse], data[index]

    twiddles = [cmath.exp(-2j * math.pi * k / size) for k in range(size // 2)]
    span = 2
    while span <= size:
        half, stride = span // 2, size // span
        for start in range(0, size, span):
            for k in range(half):
                upper = data[start + k]
                lower = data[start + k + half] * twiddles[k * stride]
                data[start + k] = upper + lower
                data[start + k + half] = upper - lower
        span *= 2
    return data


def one_sided(codes, cycles):
    """Power in bins 1 to N/2, each bin with its mirror, Nyquist alone; index 0 is bin 1."""
    size = len(codes)
    power = [abs(term) ** 2 for term in fft(codes)]
    if sum(power[1:]) == 0:
        raise RecordError("the codes are constant, there is no tone")

    pairs = [power[k] + power[size - k] for k in range(1, size // 2)] + [power[size // 2]]
    strongest = max(range(len(pairs)), key=pairs.__getitem__) + 1
    if strongest != cycles:
        raise RecordError(f"the strongest tone is in bin {strongest}, the header gives {cycles} cycles")
    return pairs


def sndr_db(codes, cycles):
    pairs = one_sided(codes, cycles)
    signal = pairs[cycles - 1]
    rest = sum(pairs) - signal
    if rest <= 0:
        raise RecordError("no noise or distortion in the record, SNDR is not finite")
    value = 10 * math.log10(signal / rest)
    if not math.isfinite(value):
        raise RecordError("SNDR is not finite")
    return value


def largest_spur(codes, cycles):
    """Bin and level in dB relative to the signal of the strongest bin other than DC and the signal."""
    pairs = one_sided(codes, cycles)
    signal = pairs[cycles - 1]
    others = [k for k in range(len(pairs)) if k != cycles - 1]
    spur = max(others, key=pairs.__getitem__)
    if pairs[spur] <= 0:
        raise RecordError("no bin besides the signal holds power, the spur is not finite")
    return spur + 1, 10 * math.log10(pairs[spur] / signal)


def enob(value_db):
    return (value_db - 1.76) / 6.02


def ideal_codes(samples, cycles, amplitude_dbfs, transitions):
    """Codes of a quantiser with the given 15 transition voltages for a sine about 0.9 V."""
    if len(transitions) != CODES - 1:
        raise ValueError(f"{len(transitions)} transitions, the converter has {CODES - 1}")
    amplitude = FULL_SCALE_V * 10 ** (amplitude_dbfs / 20)
    codes = []
    for n in range(samples):
        # reduce the phase first so that every record sees the same sine values
        phase = 2 * math.pi * ((cycles * n) % samples) / samples
        level = CENTRE_V + amplitude * math.sin(phase)
        codes.append(sum(1 for threshold in transitions if threshold < level))
    return codes


def record_text(cycles, codes):
    lines = [f"samples {len(codes)} cycles {cycles}"] + [str(code) for code in codes]
    return "\n".join(lines) + "\n"


def measure(path, samples=SAMPLES, spur=False):
    cycles, codes = read_record(path, samples)
    try:
        value = sndr_db(codes, cycles)
        results = {"sndr_db": value, "enob": enob(value), "signal_bin": cycles, "samples": len(codes)}
        if spur:
            results["spur_bin"], results["spur_dbc"] = largest_spur(codes, cycles)
    except RecordError as error:
        raise RecordError(f"{path}: {error}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", nargs="?",
                        help="sine record (default: record.txt in $SIGNOFF_DIR)")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help=f"samples the record must hold, a power of two (default {SAMPLES})")
    parser.add_argument("--spur", action="store_true", help="give the largest spur as well")
    arguments = parser.parse_args(argv)

    path = arguments.record
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("sndr: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "record.txt")

    try:
        results = measure(path, arguments.samples, arguments.spur)
    except RecordError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 2

    print(f"sndr_db = {results['sndr_db']:.3f}")
    print(f"enob = {results['enob']:.3f}")
    print(f"signal_bin = {results['signal_bin']}")
    print(f"samples = {results['samples']}")
    if arguments.spur:
        print(f"spur_bin = {results['spur_bin']}")
        print(f"spur_dbc = {results['spur_dbc']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
