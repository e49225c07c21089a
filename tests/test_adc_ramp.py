import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
import adc_ramp  # noqa: E402

PERIOD = 10e-9
GRID = 2.5e-9
LATENCY = 2
STEP = 1.25e-3
COLUMNS = ["v(vin)", "v(refp)", "v(refn)", "v(rst_n)", "v(cal_done)",
           "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(qsupply)"]


TRIMS = [64, 63, 1, 127, 0, 70, 35, 36, 100, 27, 64, 65, 66, 5, 120]


def write_trims(folder, patterns=TRIMS, header="slice pattern"):
    with open(os.path.join(folder, "trims.txt"), "w") as handle:
        handle.write(header + "\n")
        for k, pattern in enumerate(patterns, 1):
            handle.write(f"{k} {pattern}\n")


def write_run(folder, shifts_mv=None, corrupt_edge=None, done_ns=420.0, end_code=15,
              supply_ma=1.5, release_ns=20.0):
    """Ideal 16-level quantiser on a 0.8 to 1.0 V ladder, thresholds midway between ramp samples."""
    shifts_mv = shifts_mv or {}
    thresholds = [0.8 + k * 0.0125 + shifts_mv.get(k, 0.0) * 1e-3 for k in range(1, 16)]
    start_edge = int(round(done_ns * 1e-9 / PERIOD)) - LATENCY - 2
    v0 = 0.79 + STEP / 2
    edges = 60 + 176
    end = (edges + LATENCY + 2) * PERIOD

    def vin_of_edge(n):
        if n < start_edge:
            return 0.0
        value = v0 + (n - start_edge) * STEP
        if end_code < 15:
            value = min(value, thresholds[end_code] - STEP / 2)
        return value

    def code_of_edge(n):
        code = sum(1 for threshold in thresholds if vin_of_edge(n) > threshold)
        if corrupt_edge is not None and n == corrupt_edge:
            code = 15 - code
        return code

    rows = []
    steps = int(round(end / GRID))
    for index in range(steps + 1):
        t = index * GRID
        phase = t - PERIOD * round(t / PERIOD)
        n_vin = int(round(t / PERIOD)) if phase < 5e-9 - 1e-15 else int(round(t / PERIOD)) + 1
        m = int((t - 1e-15) // PERIOD)
        code = code_of_edge(m - LATENCY) if t >= done_ns * 1e-9 else 0
        row = [t, vin_of_edge(n_vin), 1.0, 0.8,
               1.8 if t >= release_ns * 1e-9 else 0.0,
               1.8 if t >= done_ns * 1e-9 else 0.0]
        row += [1.8 if code >> bit & 1 else 0.0 for bit in range(4)]
        row.append(supply_ma * 1e-3 * t)
        rows.append(row)
    with open(os.path.join(folder, "ramp.txt"), "w") as handle:
        handle.write(" time " + " ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "ramp_params.txt"), "w") as handle:
        handle.write("vdd 1.8\nperiod_ns 10\nfirst_edge_ns 0\nlatency_cycles 2\n")
    write_trims(folder)
    return folder


def run(folder):
    return adc_ramp.figures(adc_ramp.read_table(os.path.join(folder, "ramp.txt")),
                            adc_ramp.read_params(os.path.join(folder, "ramp_params.txt")))


def test_ideal_ramp(tmp_path):
    result = run(write_run(tmp_path))
    assert result["code_faults"] == 0
    assert result["dnl_lsb"] < 1e-6
    assert result["transitions_v"][0] == pytest.approx(0.8125, abs=1e-6)
    assert result["transitions_v"][-1] == pytest.approx(0.9875, abs=1e-6)
    assert result["cal_time_us"] == pytest.approx(0.400, abs=0.003)
    assert result["supply_ma"] == pytest.approx(1.5, rel=1e-3)


def test_shifted_threshold_gives_signed_dnl(tmp_path):
    result = run(write_run(tmp_path, shifts_mv={7: 5.0}))
    assert result["dnl"][5] == pytest.approx(0.4, abs=1e-6)
    assert result["dnl"][6] == pytest.approx(-0.4, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert result["code_faults"] == 0


@pytest.mark.parametrize("shifts", [{4: 5.0, 10: -7.5}, {4: -7.5, 10: 5.0}])
def test_worst_dnl_in_either_order(tmp_path, shifts):
    result = run(write_run(tmp_path, shifts_mv=shifts))
    assert result["dnl_lsb"] == pytest.approx(0.6, abs=1e-6)
    assert result["code_faults"] == 1


def test_one_wrong_code_is_one_fault(tmp_path):
    result = run(write_run(tmp_path, corrupt_edge=100))
    assert result["code_faults"] == 1


def test_late_calibration(tmp_path):
    result = run(write_run(tmp_path, done_ns=720.0, release_ns=120.0))
    assert result["cal_time_us"] == pytest.approx(0.600, abs=0.003)


def test_calibration_supply_apart_from_conversion(tmp_path):
    write_run(tmp_path, supply_ma=1.5)
    path = tmp_path / "ramp.txt"
    lines = path.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        t = float(fields[0])
        # 4 mA from release (20 ns) to cal_done (420 ns), 1.5 mA after
        charge = 4e-3 * (min(t, 420e-9) - 20e-9) if t > 20e-9 else 0.0
        charge += 1.5e-3 * max(0.0, t - 420e-9)
        fields[-1] = f"{charge:.9e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    result = run(tmp_path)
    assert result["cal_supply_ma"] == pytest.approx(4.0, rel=1e-2)
    assert result["supply_ma"] == pytest.approx(1.5, rel=1e-2)


def test_supply_scales(tmp_path):
    result = run(write_run(tmp_path, supply_ma=3.0))
    assert result["supply_ma"] == pytest.approx(3.0, rel=1e-3)


def script(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "meas", "adc_ramp.py"), str(folder)],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    completed = script(write_run(tmp_path))
    assert completed.returncode == 0
    assert "code_faults = 0" in completed.stdout
    assert "supply_ma = 1.5000" in completed.stdout


def test_missing_file_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "ramp.txt")
    assert script(tmp_path).returncode != 0


def test_missing_params_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "ramp_params.txt")
    assert script(tmp_path).returncode != 0


def test_garbled_table_fails(tmp_path):
    for name in ("ramp.txt", "ramp_params.txt"):
        shutil.copy(os.path.join(HERE, "cases", "adc_ramp_garbled", name), tmp_path / name)
    completed = script(tmp_path)
    assert completed.returncode != 0
    assert "not a number" in completed.stderr


def test_never_calibrated_fails(tmp_path):
    write_run(tmp_path, done_ns=5000.0)
    assert script(tmp_path).returncode != 0


def test_ramp_short_of_last_transition_fails(tmp_path):
    write_run(tmp_path, end_code=14)
    assert script(tmp_path).returncode != 0


def test_script_prints_trim_patterns(tmp_path):
    completed = script(write_run(tmp_path))
    assert completed.returncode == 0
    line = next(line for line in completed.stdout.splitlines() if line.startswith("trim patterns"))
    assert line.split(": ")[1].split() == [f"{pattern:07b}" for pattern in TRIMS]


def test_trims_read_in_slice_order(tmp_path):
    with open(tmp_path / "trims.txt", "w") as handle:
        handle.write("slice pattern\n")
        for k in range(15, 0, -1):
            handle.write(f"{k} {TRIMS[k - 1]}\n")
    assert adc_ramp.read_trims(tmp_path / "trims.txt") == TRIMS


def test_missing_trims_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "trims.txt")
    assert script(tmp_path).returncode != 0


@pytest.mark.parametrize("patterns", [TRIMS[:14], TRIMS[:14] + [128], TRIMS[:14] + ["x"]])
def test_garbled_trims_fail(tmp_path, patterns):
    write_run(tmp_path)
    write_trims(tmp_path, patterns)
    assert script(tmp_path).returncode != 0


def test_trims_without_header_fail(tmp_path):
    write_run(tmp_path)
    write_trims(tmp_path, header="slice code")
    assert script(tmp_path).returncode != 0
