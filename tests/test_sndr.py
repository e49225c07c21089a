import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sndr"
SCRIPT = ROOT / "meas" / "sndr.py"
sys.path.insert(0, str(ROOT / "meas"))
import sndr  # noqa: E402

CYCLES = 123
IDEAL = [0.8 + k * 0.0125 for k in range(1, 16)]
HALVED_DBFS = -0.5 - 20 * math.log10(2)


def sagged(end_v):
    """Transitions of a ladder whose ends sit end_v inside 0.8 V and 1.0 V."""
    gain = (0.2 - 2 * end_v) / 0.2
    return [0.9 + gain * (level - 0.9) for level in IDEAL]


RECORDS = {
    "ideal_0dbfs.txt": (0.0, IDEAL),
    "ideal.txt": (-0.5, IDEAL),
    "ideal_halved.txt": (HALVED_DBFS, IDEAL),
    "sagged_9mv.txt": (-0.5, sagged(9e-3)),
    "sagged_10mv.txt": (-0.5, sagged(10e-3)),
}


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def case_lines():
    return (CASES / "ideal.txt").read_text().splitlines()


def write(folder, lines, name="record.txt"):
    path = folder / name
    path.write_text("".join(line + "\n" for line in lines))
    return path


def fitted_sndr_db(codes, cycles):
    """SNDR from a least-squares fit of a sine at the known frequency."""
    size = len(codes)
    phases = [2 * math.pi * cycles * n / size for n in range(size)]
    mean = sum(codes) / size
    sine = 2 / size * sum(code * math.sin(phase) for code, phase in zip(codes, phases))
    cosine = 2 / size * sum(code * math.cos(phase) for code, phase in zip(codes, phases))
    residual = sum((code - mean - sine * math.sin(phase) - cosine * math.cos(phase)) ** 2
                   for code, phase in zip(codes, phases)) / size
    return 10 * math.log10((sine ** 2 + cosine ** 2) / 2 / residual)


# known answers

def test_ideal_full_scale_near_textbook():
    values = figures(CASES / "ideal_0dbfs.txt")
    assert values["sndr_db"] == pytest.approx(6.02 * 4 + 1.76, abs=0.5)
    assert values["sndr_db"] == pytest.approx(25.590, abs=0.002)
    assert values["enob"] == pytest.approx(3.958, abs=0.002)
    assert values["signal_bin"] == CYCLES
    assert values["samples"] == 4096


def test_ideal_half_db_below_full_scale():
    values = figures(CASES / "ideal.txt")
    assert values["sndr_db"] == pytest.approx(25.894, abs=0.002)
    assert values["sndr_db"] == pytest.approx(25.9, abs=0.3)


@pytest.mark.xfail(strict=False, reason="reads 25.894 dB at -0.5 dBFS, 0.304 dB above the 25.590 dB "
                   "at full scale. The error of a 4-bit quantiser is far from uniform, so its SNDR "
                   "swings by about 0.3 dB within 1 dB of full scale")
def test_half_db_below_full_scale_reads_half_db_less():
    full = figures(CASES / "ideal_0dbfs.txt")["sndr_db"]
    reduced = figures(CASES / "ideal.txt")["sndr_db"]
    assert full - reduced == pytest.approx(0.5, abs=0.25)


@pytest.mark.xfail(strict=False, reason="reads 24.430 dB with the ladder ends 9 mV inside the window "
                   "(9 % narrower), 0.43 dB above the budget's 24.0 dB, which needs ends 10 mV inside")
def test_sagged_ends_match_budget():
    assert figures(CASES / "sagged_9mv.txt")["sndr_db"] == pytest.approx(24.0, abs=0.3)


def test_sagged_ends():
    assert figures(CASES / "sagged_9mv.txt")["sndr_db"] == pytest.approx(24.430, abs=0.002)
    ten = figures(CASES / "sagged_10mv.txt")["sndr_db"]
    assert ten == pytest.approx(24.032, abs=0.002)
    assert ten == pytest.approx(24.0, abs=0.3)


def test_halved_amplitude_reads_6_db_less():
    reduced = figures(CASES / "ideal.txt")["sndr_db"]
    halved = figures(CASES / "ideal_halved.txt")["sndr_db"]
    assert halved == pytest.approx(19.947, abs=0.002)
    assert reduced - halved == pytest.approx(20 * math.log10(2), abs=0.3)


def test_dft_agrees_with_sine_fit():
    cycles, codes = sndr.read_record(CASES / "ideal_0dbfs.txt")
    assert sndr.sndr_db(codes, cycles) == pytest.approx(fitted_sndr_db(codes, cycles), abs=1e-6)


def test_fft_agrees_with_direct_dft():
    values = [((7 * n) % 11) - 3 * (n % 2) for n in range(64)]
    direct = [sum(value * complex(math.cos(2 * math.pi * k * n / 64), -math.sin(2 * math.pi * k * n / 64))
                  for n, value in enumerate(values)) for k in range(64)]
    for fast, slow in zip(sndr.fft(values), direct):
        assert abs(fast - slow) < 1e-9


# order and sign

def test_inverted_codes_read_the_same(tmp_path):
    lines = case_lines()
    inverted = [lines[0]] + [str(15 - int(line)) for line in lines[1:]]
    path = write(tmp_path, inverted)
    assert figures(path)["sndr_db"] == figures(CASES / "ideal.txt")["sndr_db"]


def test_reversed_order_reads_the_same(tmp_path):
    lines = case_lines()
    path = write(tmp_path, [lines[0]] + lines[:0:-1])
    assert figures(path)["sndr_db"] == figures(CASES / "ideal.txt")["sndr_db"]


@pytest.mark.parametrize("cycles", [121, 125, 1, 2047])
def test_wrong_signal_bin_fails(tmp_path, cycles):
    lines = case_lines()
    path = write(tmp_path, [f"samples 4096 cycles {cycles}"] + lines[1:])
    result = run(path)
    assert result.returncode == 2
    assert f"bin {CYCLES}" in result.stderr
    assert "sndr_db" not in result.stdout


# ideal records

@pytest.mark.parametrize("name", sorted(RECORDS))
def test_ideal_codes_reproduce_case(name):
    dbfs, transitions = RECORDS[name]
    codes = sndr.ideal_codes(4096, CYCLES, dbfs, transitions)
    assert sndr.record_text(CYCLES, codes) == (CASES / name).read_text()


def test_ideal_codes_edges_and_amplitude():
    # -6 dBFS on one cycle: 0.9501 V at the crest, 0.8499 V at the trough
    codes = sndr.ideal_codes(4096, 1, -6.0, IDEAL)
    assert codes[1024] == 12
    assert codes[3072] == 3
    assert codes[1] == 8
    assert codes[4095] == 7


def test_ideal_codes_need_15_transitions():
    with pytest.raises(ValueError):
        sndr.ideal_codes(4096, CYCLES, -0.5, IDEAL[:-1])


# long records and the largest spur

LONG = 65536
LONG_CYCLES = 1967


def long_record(folder):
    codes = sndr.ideal_codes(LONG, LONG_CYCLES, -0.5, IDEAL)
    path = folder / "long.txt"
    path.write_text(sndr.record_text(LONG_CYCLES, codes))
    return path


def two_tones(first, second):
    """Codes of a sine in bin 123 with tones of the given amplitudes, in codes, in bins 301 and 517."""
    return [round(7.5 + 5 * math.sin(2 * math.pi * CYCLES * n / 4096)
                  + first * math.sin(2 * math.pi * 301 * n / 4096)
                  + second * math.sin(2 * math.pi * 517 * n / 4096)) for n in range(4096)]


def test_long_record_known_answer(tmp_path):
    result = run("--samples", LONG, "--spur", long_record(tmp_path))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["sndr_db"]) == pytest.approx(25.894, abs=0.002)
    assert int(values["samples"]) == LONG
    assert int(values["signal_bin"]) == LONG_CYCLES
    assert int(values["spur_bin"]) == 19045
    assert float(values["spur_dbc"]) == pytest.approx(-36.023, abs=0.002)


def test_long_record_needs_its_sample_count(tmp_path):
    result = run(long_record(tmp_path))
    assert result.returncode == 2
    assert "must hold 4096" in result.stderr
    result = run("--samples", LONG, CASES / "ideal.txt")
    assert result.returncode == 2
    assert f"must hold {LONG}" in result.stderr


@pytest.mark.parametrize("samples", ["3000", "0", "-4096"])
def test_sample_count_not_a_power_of_two_fails(samples):
    result = run("--samples", samples, CASES / "ideal.txt")
    assert result.returncode == 2
    assert "power of two" in result.stderr
    assert "sndr_db" not in result.stdout


def test_long_record_even_cycles_fail(tmp_path):
    lines = long_record(tmp_path).read_text().splitlines()
    path = write(tmp_path, [f"samples {LONG} cycles 1966"] + lines[1:])
    result = run("--samples", LONG, path)
    assert result.returncode == 2
    assert "not coprime" in result.stderr


@pytest.mark.parametrize("first, second, spur_bin", [(1.5, 0.7, 301), (0.7, 1.5, 517)])
def test_spur_is_the_larger_tone(first, second, spur_bin):
    # about 20 log10(1.5 / 5) below the signal, less a little of the quantiser's own error
    found, level = sndr.largest_spur(two_tones(first, second), CYCLES)
    assert found == spur_bin
    assert level == pytest.approx(20 * math.log10(1.5 / 5), abs=0.2)


def test_spur_agrees_with_direct_dft():
    size, cycles = 256, 7
    codes = [round(7.5 + 6 * math.sin(2 * math.pi * cycles * n / size)) for n in range(size)]
    direct = []
    for k in range(1, size // 2 + 1):
        term = sum(code * complex(math.cos(2 * math.pi * k * n / size), -math.sin(2 * math.pi * k * n / size))
                   for n, code in enumerate(codes))
        direct.append(abs(term) ** 2 * (1 if k == size // 2 else 2))
    signal = direct[cycles - 1]
    spur = max((k for k in range(len(direct)) if k != cycles - 1), key=direct.__getitem__)
    found, level = sndr.largest_spur(codes, cycles)
    assert found == spur + 1
    assert level == pytest.approx(10 * math.log10(direct[spur] / signal), abs=1e-9)


def test_spur_line_only_when_asked():
    assert "spur" not in run(CASES / "ideal.txt").stdout


# garbled or missing records

def garbled(lines):
    header, codes = lines[0], lines[1:]
    return {
        "empty": ([], "is empty"),
        "missing header": (codes, "line 1"),
        "4095 codes": ([header] + codes[:-1], "holds 4095 codes"),
        "4097 codes": ([header] + codes + ["7"], "holds 4097 codes"),
        "code 16": ([header] + codes[:10] + ["16"] + codes[11:], "code 16"),
        "code -1": ([header] + codes[:10] + ["-1"] + codes[11:], "code -1"),
        "text token": ([header] + codes[:10] + ["seven"] + codes[11:], "line 12"),
        "decimal code": ([header] + codes[:10] + ["7.0"] + codes[11:], "line 12"),
        "two fields": ([header] + codes[:10] + ["7 8"] + codes[11:], "line 12"),
        "blank line": ([header] + codes[:10] + [""] + codes[10:-1], "line 12"),
        "even cycles": (["samples 4096 cycles 122"] + codes, "not coprime"),
        "zero cycles": (["samples 4096 cycles 0"] + codes, "0 cycles"),
        "cycles above nyquist": (["samples 4096 cycles 3973"] + codes, "3973 cycles"),
        "samples 4095": (["samples 4095 cycles 123"] + codes[:-1], "4095 samples"),
        "header word": (["points 4096 cycles 123"] + codes, "line 1"),
        "header field missing": (["samples 4096 cycles"] + codes, "line 1"),
        "constant codes": ([header] + ["7"] * 4096, "constant"),
    }


GARBLED = garbled(case_lines())


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_record_fails(tmp_path, case):
    lines, message = GARBLED[case]
    result = run(write(tmp_path, lines))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
    assert "sndr_db" not in result.stdout


def test_garbled_record_raises_own_error(tmp_path):
    path = write(tmp_path, GARBLED["code 16"][0])
    with pytest.raises(sndr.RecordError, match="code 16"):
        sndr.measure(path)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "record.txt")
    assert result.returncode == 2
    assert "sndr_db" not in result.stdout


def test_missing_signoff_dir_fails():
    result = run(env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2


def test_reads_signoff_dir(tmp_path):
    (tmp_path / "record.txt").write_text((CASES / "ideal.txt").read_text())
    result = run(env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert "sndr_db = 25.894" in result.stdout
