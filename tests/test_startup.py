import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "meas" / "startup.py"


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


def figures(case):
    result = run(CASES / case)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_in_band_from_crossing_reads_zero():
    values = figures("startup_in_band.txt")
    assert values == {"startup_ramp_us": 0.0, "startup_zero_us": 0.0, "startup_us": 0.0}


def test_overshoot_then_settle():
    # ramp start enters +5 % at 1.0333 us, supply crossed 90 % at 0.09 us
    # held start enters -5 % at 0.49 us
    values = figures("startup_overshoot.txt")
    assert values["startup_ramp_us"] == pytest.approx(0.9433, abs=2e-3)
    assert values["startup_zero_us"] == pytest.approx(0.49, abs=2e-3)
    assert values["startup_us"] == pytest.approx(0.9433, abs=2e-3)


def test_worst_start_taken_in_either_order():
    values = figures("startup_swapped.txt")
    assert values["startup_ramp_us"] == pytest.approx(0.40, abs=2e-3)
    assert values["startup_zero_us"] == pytest.approx(1.0333, abs=2e-3)
    assert values["startup_us"] == pytest.approx(1.0333, abs=2e-3)


def test_reference_that_never_starts_fails():
    values = figures("startup_never.txt")
    assert values["startup_us"] >= 1e3
    assert values["startup_ramp_us"] >= 1e3 and values["startup_zero_us"] >= 1e3


def test_late_crossing_is_not_negative():
    values = figures("startup_late_crossing.txt")
    assert values["startup_ramp_us"] == 0.0
    assert values["startup_us"] == 0.0


def test_settling_outside_band_fails():
    values = figures("startup_settles_low.txt")
    assert values["startup_ramp_us"] >= 1e3
    assert values["startup_zero_us"] == 0.0
    assert values["startup_us"] >= 1e3


def test_conducting_current_under_half_design_fails():
    assert figures("startup_weak.txt")["startup_us"] >= 1e3


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "bias_start.txt")
    assert result.returncode != 0
    assert "startup_us" not in result.stdout


def test_missing_signoff_dir_fails():
    result = run(env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


@pytest.mark.parametrize("text", [
    "",
    " time vdd_ramp i_ramp vdd_held i_held i_on\n",
    " time vdd_ramp i_ramp vdd_held i_held i_on\n0 0 0 1.8 0 2e-05\n1e-08 0.18 zero 1.8 0 2e-05\n2e-08 0.36 0 1.8 0 2e-05\n",
    " time vdd_ramp i_ramp vdd_held i_held i_on\n0 0 0 1.8 0 2e-05\n1e-08 0.18 0 1.8\n2e-08 0.36 0 1.8 0 2e-05\n",
    " time vdd_ramp i_ramp i_held i_on\n0 0 0 0 2e-05\n1e-08 0.18 0 0 2e-05\n2e-08 0.36 0 0 2e-05\n",
    " time vdd_ramp i_ramp vdd_held i_held i_on\n0 0 0 1.8 0 2e-05\n0 0.18 0 1.8 0 2e-05\n2e-08 0.36 0 1.8 0 2e-05\n",
    " time vdd_ramp i_ramp vdd_held i_held i_on\n0 0 0 1.8 0 2e-05\n1e-08 nan 0 1.8 0 2e-05\n2e-08 0.36 0 1.8 0 2e-05\n",
], ids=["empty", "header only", "text value", "short row", "missing column", "time not increasing", "nan"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bias_start.txt"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert "startup_us" not in result.stdout


def test_reads_signoff_dir(tmp_path):
    (tmp_path / "bias_start.txt").write_text((CASES / "startup_overshoot.txt").read_text())
    result = run(env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert "startup_us = 0.9433" in result.stdout
