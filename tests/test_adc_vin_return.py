import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
import adc_vin_return  # noqa: E402

PERIOD = 10e-9
GRID = 0.5e-9
REFP = 0.9909
REFN = 0.8091
LSB = (REFP - REFN) / 16
COLUMNS = ["v(vin)", "v(vin_src)", "v(refp)", "v(refn)", "v(rst_n)", "v(cal_done)",
           "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(adc_tap1)", "v(adc_tap8)", "v(adc_tap15)"]


def write_run(folder, latency=2, corrupt_edges=(), pin_ua=-300.0, sags_mv=None, return_mv=0.0,
              steps=((355, 3), (395, 12)), params_latency=None, end_ns=450.0):
    """Ideal converter on the pins' ladder: cal falls at 290 ns, cal_done rises at 330 ns, vin at 0 V until
    the first step, then at the middle of each step's code. Taps sag while vin is low and are return_mv
    off at the first rising edge after the first step."""
    sags_mv = sags_mv or {}
    first_step = steps[0][0] * 1e-9

    def vin_at(t):
        level = 0.0
        for start, code in steps:
            if t >= start * 1e-9:
                level = REFN + (code + 0.5) * LSB
        return level

    def code_of_edge(n):
        if n in corrupt_edges:
            return 15 - code_of_edge_clean(n)
        return code_of_edge_clean(n)

    def code_of_edge_clean(n):
        vin = vin_at(n * PERIOD - 1e-12)
        return sum(1 for k in range(1, 16) if vin > REFN + k * LSB)

    first_edge_after = int(first_step // PERIOD) + 1
    rows = []
    for index in range(int(round(end_ns * 1e-9 / GRID)) + 1):
        t = index * GRID
        vin = vin_at(t)
        low = 290e-9 <= t < first_step
        source = vin + (pin_ua * 1e-6 * 50 if low else 0.0)
        m = int((t - 1e-15) // PERIOD)
        code = code_of_edge(m - latency) if t >= 330e-9 else 0
        row = [t, vin, source, REFP, REFN, 1.8 if t >= 45e-9 else 0.0, 1.8 if t >= 330e-9 else 0.0]
        row += [1.8 if code >> bit & 1 else 0.0 for bit in range(4)]
        for tap in (1, 8, 15):
            value = REFN + tap * LSB
            if low:
                value -= sags_mv.get(tap, 0.0) * 1e-3
            elif abs(t - first_edge_after * PERIOD) < GRID / 2:
                value += return_mv * 1e-3 if tap == 8 else 0.0
            row.append(value)
        rows.append(row)
    with open(os.path.join(folder, "vin_return.txt"), "w") as handle:
        handle.write(" time " + " ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "vin_return_params.txt"), "w") as handle:
        handle.write(f"vdd 1.8\nperiod_ns 10\nfirst_edge_ns 0\n"
                     f"latency_cycles {latency if params_latency is None else params_latency}\nvin_ohms 50\n")
        for start, code in steps:
            handle.write(f"step {start} {code}\n")
    return folder


def run(folder):
    return adc_vin_return.figures(
        adc_vin_return.read_table(os.path.join(folder, "vin_return.txt")),
        adc_vin_return.read_params(os.path.join(folder, "vin_return_params.txt")))


def test_ideal_return(tmp_path):
    result = run(write_run(tmp_path))
    assert result["code_faults"] == 0
    assert [codes for _, _, codes in result["judged"]] == [[3, 3, 3, 3], [12, 12, 12]]
    assert set(result["after_done"]) == {0}
    assert result["tap_sag_mv"] == pytest.approx(0.0, abs=1e-6)


def test_pin_current_sign_and_size(tmp_path):
    result = run(write_run(tmp_path, pin_ua=-300.0))
    assert result["vin_ua"] == pytest.approx(-300.0, rel=1e-4)
    result = run(write_run(tmp_path, pin_ua=440.0))
    assert result["vin_ua"] == pytest.approx(440.0, rel=1e-4)


def test_first_edge_after_the_step_is_judged(tmp_path):
    result = run(write_run(tmp_path, corrupt_edges=(36,)))
    assert result["code_faults"] == 1
    assert result["judged"][0][2][0] == 12


def test_edge_before_the_step_is_not_judged(tmp_path):
    result = run(write_run(tmp_path, corrupt_edges=(35,)))
    assert result["code_faults"] == 0
    assert result["after_done"][-1] == 15


def test_wrong_codes_after_both_steps_add_up(tmp_path):
    result = run(write_run(tmp_path, corrupt_edges=(38, 40, 42)))
    assert result["code_faults"] == 3


def test_latency_is_read_from_the_params(tmp_path):
    result = run(write_run(tmp_path, latency=3))
    assert result["code_faults"] == 0
    assert len(result["judged"][1][2]) == 2
    result = run(write_run(tmp_path, latency=3, params_latency=2))
    assert result["code_faults"] > 0


@pytest.mark.parametrize("sags", [{1: 20.0, 8: 47.0}, {1: 47.0, 8: 20.0}])
def test_worst_tap_sag_in_either_order(tmp_path, sags):
    result = run(write_run(tmp_path, sags_mv=sags))
    assert result["tap_sag_mv"] == pytest.approx(47.0, abs=1e-3)
    shifts = dict(result["tap_sag"])
    assert shifts["v(adc_tap1)"] == pytest.approx(-sags[1], abs=1e-3)


def test_tap_error_at_the_first_edge(tmp_path):
    result = run(write_run(tmp_path, sags_mv={8: 47.0}, return_mv=-3.0))
    assert result["tap_error_mv"] == pytest.approx(3.0, abs=1e-3)
    assert dict(result["tap_error"])["v(adc_tap8)"] == pytest.approx(-3.0, abs=1e-3)


def test_level_outside_its_code_fails(tmp_path):
    write_run(tmp_path)
    params = tmp_path / "vin_return_params.txt"
    params.write_text(params.read_text().replace("step 355 3", "step 355 4"))
    with pytest.raises(adc_vin_return.ReturnError, match="lies in code 3"):
        run(tmp_path)


def test_step_before_cal_done_fails(tmp_path):
    with pytest.raises(adc_vin_return.ReturnError, match="before cal_done"):
        run(write_run(tmp_path, steps=((325, 3), (395, 12))))


def script(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "meas", "adc_vin_return.py"), str(folder)],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    completed = script(write_run(tmp_path, corrupt_edges=(41,)))
    assert completed.returncode == 0
    assert "code_faults = 1" in completed.stdout
    assert "vin_low_ua = -300.00" in completed.stdout
    assert "step at 395.0 ns to code 12: 12 3 12" in completed.stdout


def test_missing_table_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "vin_return.txt")
    assert script(tmp_path).returncode != 0


def test_params_without_steps_fail(tmp_path):
    write_run(tmp_path)
    params = tmp_path / "vin_return_params.txt"
    params.write_text("\n".join(line for line in params.read_text().splitlines() if not line.startswith("step")))
    completed = script(tmp_path)
    assert completed.returncode != 0
    assert "no step" in completed.stderr


def test_garbled_table_fails(tmp_path):
    for name in ("vin_return.txt", "vin_return_params.txt"):
        shutil.copy(os.path.join(HERE, "cases", "adc_vin_return_garbled", name), tmp_path / name)
    completed = script(tmp_path)
    assert completed.returncode != 0
    assert "not a number" in completed.stderr
