import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
import slice_search  # noqa: E402


def read(name):
    with open(os.path.join(HERE, "cases", "slice_search", name)) as handle:
        return handle.read()


def staircase(level, window):
    """Decisions of an ideal comparator with its threshold at level on a deck window."""
    return [(m, window["base"] + window["step"] * (m - 50) > level)
            for m in range(window["first_m"], window["last_m"] + 1)]


def test_window_spans_both_sides():
    window = slice_search.window(0.8125, 0.5e-3, 10e-3, 32)
    assert window["last_m"] - window["first_m"] == 40
    first = window["base"] + window["step"] * (window["first_m"] - 50)
    last = window["base"] + window["step"] * (window["last_m"] - 50)
    assert first == pytest.approx(0.8025)
    assert last == pytest.approx(0.8225)


@pytest.mark.parametrize("offset", [-7.3e-3, -0.2e-3, 0.0, 4.1e-3, 9.6e-3])
def test_coarse_then_fine_finds_known_threshold(offset):
    level = 0.8125 + offset
    coarse_window = slice_search.window(0.8125, 0.5e-3, 10e-3, 10)
    coarse = slice_search.threshold(staircase(level, coarse_window), coarse_window["base"], 0.5e-3)
    assert abs(coarse - level) <= 0.25e-3 + 1e-12
    fine_window = slice_search.window(coarse, 0.05e-3, 1e-3, 10)
    fine = slice_search.threshold(staircase(level, fine_window), fine_window["base"], 0.05e-3)
    assert abs(fine - level) <= 0.025e-3 + 1e-12


def test_threshold_sign_follows_the_rising_decision():
    window = slice_search.window(0.8125, 0.5e-3, 10e-3, 10)
    decisions = [(m, not high) for m, high in staircase(0.8125 + 3e-3, window)]
    with pytest.raises(slice_search.SearchError):
        slice_search.threshold(decisions, window["base"], window["step"])


def test_threshold_outside_window_fails():
    window = slice_search.window(0.8125, 0.5e-3, 10e-3, 10)
    with pytest.raises(slice_search.SearchError, match="above"):
        slice_search.threshold(staircase(0.8125 + 15e-3, window), window["base"], window["step"])
    with pytest.raises(slice_search.SearchError, match="below"):
        slice_search.threshold(staircase(0.8125 - 15e-3, window), window["base"], window["step"])
    with pytest.raises(slice_search.SearchError):
        slice_search.threshold([], window["base"], window["step"])


def test_worst_change_in_either_order():
    assert slice_search.worst_change({27: 0.5, -40: 2.0, 125: -3.5}, 27) == pytest.approx(4.0)
    assert slice_search.worst_change({27: 0.5, -40: -3.5, 125: 2.0}, 27) == pytest.approx(4.0)
    assert slice_search.span({27: 0.5, -40: 2.0, 125: -3.5}) == pytest.approx(5.5)
    assert slice_search.span({27: 0.5, -40: -3.5, 125: 2.0}) == pytest.approx(5.5)


def test_parse_log_reads_code_and_decisions():
    result = slice_search.parse_log(read("good.log"), 1.8)
    assert result["code"] == 0b1011110
    assert result["done_at"] == pytest.approx(310.07e-9, rel=1e-4)
    assert result["decisions"] == [(10, False), (11, False), (12, True), (13, True)]
    assert result["cpu_s"] == pytest.approx(59.8296)


def test_parse_log_at_low_supply_keeps_bits():
    text = read("good.log").replace("1.800000e+00", "1.620000e+00")
    assert slice_search.parse_log(text, 1.62)["code"] == 0b1011110


def test_six_bit_log_fails():
    text = "\n".join(line for line in read("good.log").splitlines() if not line.startswith("code_bit6"))
    with pytest.raises(slice_search.SearchError, match="code_bit6"):
        slice_search.parse_log(text, 1.8)


@pytest.mark.parametrize("pattern, value", [(0b1000000, 32), (0b0111000, 32), (0b0101111, 31), (0b0110000, 24),
                                            (0b0010000, 8), (0b0001000, 8), (0b1111111, 71),
                                            (0b0000000, 0), (0b0000001, 1), (0b1011110, 54)])
def test_trim_value_weights(pattern, value):
    assert slice_search.trim_value(pattern) == value


@pytest.mark.parametrize("pattern", [-1, 128, 255])
def test_trim_value_refuses_other_widths(pattern):
    with pytest.raises(slice_search.SearchError):
        slice_search.trim_value(pattern)


@pytest.mark.parametrize("name", ["garbled.log", "no_done.log", "time_behind.log"])
def test_bad_logs_fail(name):
    with pytest.raises(slice_search.SearchError):
        slice_search.parse_log(read(name), 1.8)


def test_time_reversal_fails():
    text = read("good.log") + "Error: time reversal 1.1e-07 1.2e-07 in Icarus Shim VPI\n"
    with pytest.raises(slice_search.SearchError):
        slice_search.parse_log(text, 1.8)


def test_empty_log_fails():
    with pytest.raises(slice_search.SearchError):
        slice_search.parse_log("", 1.8)


def test_script_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    completed = subprocess.run([sys.executable, os.path.join(HERE, "..", "meas", "slice_search.py"), "cal"],
                               capture_output=True, text=True, env=environment)
    assert completed.returncode != 0


def test_cosim_image_is_linked_into_a_folder_with_capitals(tmp_path):
    root = tmp_path / "Root"
    folder = tmp_path / "Run" / "Step"
    folder.mkdir(parents=True)
    body = 'x\n.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/adc_logic_cosim_1.vvp"]\n'
    out = slice_search.cosim_local(body, str(root), str(folder))
    assert 'sim_args=["./cosim_1.vvp"]' in out
    assert "$ROOT" not in out
    assert os.readlink(folder / "cosim_1.vvp") == str(root / "build" / "logic" / "adc_logic_cosim_1.vvp")


def test_cosim_link_fails_on_a_deck_without_the_image(tmp_path):
    with pytest.raises(slice_search.SearchError):
        slice_search.cosim_local('sim_args=["elsewhere.vvp"]\n', str(tmp_path), str(tmp_path))
