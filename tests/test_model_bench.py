import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model_bench")


def test_patterns_follow_the_weights():
    assert model_bench.pattern_of(0) == 0
    assert model_bench.pattern_of(35) == 0b1000011
    assert model_bench.pattern_of(40) == 0b1010000
    assert model_bench.pattern_of(71) == 0b1111111
    for value in range(72):
        assert model_bench.trim_value(model_bench.pattern_of(value)) == value


@pytest.mark.parametrize("value", [-1, 72])
def test_pattern_outside_the_range_fails(value):
    with pytest.raises(BenchError):
        model_bench.pattern_of(value)


def test_crossing_known_answer():
    sweep = [0.88, 0.884, 0.888, 0.892]
    difference = [-3e-3, -1e-3, 1e-3, 3e-3]
    assert model_bench.crossing(sweep, difference) == pytest.approx(0.886, abs=1e-9)


def test_crossing_of_a_falling_difference():
    sweep = [0.88, 0.884, 0.888]
    difference = [3e-3, 1e-3, -3e-3]
    assert model_bench.crossing(sweep, difference) == pytest.approx(0.885, abs=1e-9)


@pytest.mark.parametrize("difference", [[1, 2, 3], [1, -1, 1], [-1, -1]])
def test_crossing_none_or_several_fails(difference):
    with pytest.raises(BenchError):
        model_bench.crossing([0.1 * k for k in range(len(difference))], difference)


def test_segments_from_the_taps():
    current = 0.2 / 1100
    pins = (0.8 + 50 * current, 1.0 - 50 * current)
    taps = [pins[0] + 62.5 * current * k for k in range(1, 16)]
    ohms = model_bench.segment_ohms(pins, taps, current)
    assert len(ohms) == 16
    assert all(value == pytest.approx(62.5, rel=1e-9) for value in ohms)


def test_half_bottom_segment_reads_double():
    current = 1e-4
    levels = [0.8, 0.8125]
    levels += [levels[-1] + 6.25e-3 * k for k in range(1, 16)]
    ohms = model_bench.segment_ohms((levels[0], levels[-1]), levels[1:16], current)
    assert ohms[0] == pytest.approx(125.0)
    assert ohms[1] == pytest.approx(62.5)


def test_segments_out_of_order_fail():
    taps = [0.8 + 0.0125 * k for k in range(1, 16)]
    taps[3], taps[4] = taps[4], taps[3]
    with pytest.raises(BenchError):
        model_bench.segment_ohms((0.8, 1.0), taps, 2e-4)
    with pytest.raises(BenchError):
        model_bench.segment_ohms((0.8, 1.0), taps[:14], 2e-4)
    with pytest.raises(BenchError):
        model_bench.segment_ohms((0.8, 1.0), [0.8 + 0.0125 * k for k in range(1, 16)], -2e-4)


def test_mismatch_header_switches_and_seeds():
    text = ".param MC_MM_SWITCH=0\n.option seed=5\n.temp 27\n"
    out = model_bench.mismatch_header(text, 7001)
    assert ".param MC_MM_SWITCH=1" in out
    assert "MC_MM_SWITCH=0" not in out
    assert out.count(".option seed=") == 1
    assert ".option seed=7001" in out


@pytest.mark.parametrize("text", [".temp 27\n", ".param MC_MM_SWITCH=0\n.param mc_mm_switch=0\n"])
def test_mismatch_header_without_one_switch_fails(text):
    with pytest.raises(BenchError):
        model_bench.mismatch_header(text, 1)


def test_id_gm_fit_known_answer():
    law = [-0.0642 * math.log((53 + value + 1) / (124 - value)) for value in range(72)]
    assert model_bench.id_gm_fit(law) == pytest.approx(0.0642, rel=1e-9)
    shifted = [value + 0.003 for value in law]
    assert model_bench.id_gm_fit(shifted) == pytest.approx(0.0642, rel=1e-9)


def test_params_text_round_numbers():
    params = {"corner": "tt", "source_ohms": 50.0, "segment_ohms": [62.5] * 16, "noise_rms": 2.2e-4,
              "offset_sigma": 3e-3, "balance_cal": [0.01 * k for k in range(72)],
              "balance_conv": [-0.01 * k for k in range(72)]}
    lines = model_bench.format_params(params).splitlines()
    assert lines[0].startswith("#")
    assert "corner tt" in lines
    assert "segment_ohms 15 62.5" in lines
    assert "balance 2 0.02 -0.02" in lines
    assert sum(line.startswith("balance ") for line in lines) == 72


def test_figures_read_once():
    text = "noise = 1\nsndr_db = 24.5\nother line\n"
    assert model_bench.figures(text, ["sndr_db"]) == {"sndr_db": 24.5}
    with pytest.raises(BenchError):
        model_bench.figures(text + "sndr_db = 3\n", ["sndr_db"])
    with pytest.raises(BenchError):
        model_bench.figures(text, ["cpu_s"])
    with pytest.raises(BenchError):
        model_bench.figures("sndr_db = nope\n", ["sndr_db"])


def test_balance_file_known_answer():
    assert model_bench.balance_from(os.path.join(CASES, "balance_good.txt")) == pytest.approx(0.898 + 0.004 * 6 / 7, abs=1e-9)


@pytest.mark.parametrize("name", ["balance_garbled.txt", "balance_short_row.txt", "balance_missing.txt"])
def test_balance_file_bad_fails(name):
    with pytest.raises(BenchError):
        model_bench.balance_from(os.path.join(CASES, name))


def test_line_fit_known_answer():
    xs = [0.039, 0.0, -0.040]
    slope, intercept, worst = model_bench.line_fit(xs, [0.95 * x + 0.0048 for x in xs])
    assert slope == pytest.approx(0.95, rel=1e-9)
    assert intercept == pytest.approx(0.0048, rel=1e-9)
    assert worst == pytest.approx(0.0, abs=1e-12)
    slope, intercept, worst = model_bench.line_fit([0.0, 1.0, 2.0], [0.0, 3.0, 0.0])
    assert (slope, intercept, worst) == (pytest.approx(0.0), pytest.approx(1.0), pytest.approx(2.0))
    slope, intercept, worst = model_bench.line_fit([1.0, 2.0], [3.0, 1.0])
    assert (slope, intercept, worst) == (pytest.approx(-2.0), pytest.approx(5.0), pytest.approx(0.0))


def test_line_fit_needs_spread():
    with pytest.raises(BenchError):
        model_bench.line_fit([0.01, 0.01], [0.0, 1.0])
    with pytest.raises(BenchError):
        model_bench.line_fit([0.01], [0.0])


def test_environment_missing_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        model_bench.Blocks.from_environment()
    assert model_bench.main([]) == 2


def test_grid_span_holds_the_margin_on_the_full_sweep_grid():
    low, high = model_bench.grid_span(0.010)
    first = model_bench.MID_V - model_bench.SWEEP_V
    for edge in (low, high):
        steps = (edge - first) / model_bench.SWEEP_STEP_V
        assert steps == pytest.approx(round(steps), abs=1e-9)
    assert low <= model_bench.MID_V + 0.010 - model_bench.BALANCE_MARGIN_V
    assert high >= model_bench.MID_V + 0.010 + model_bench.BALANCE_MARGIN_V
    assert high - low < 2 * model_bench.BALANCE_MARGIN_V + 2 * model_bench.SWEEP_STEP_V


def test_grid_span_clipped_to_the_full_sweep():
    low, high = model_bench.grid_span(-0.085)
    assert low == pytest.approx(model_bench.MID_V - model_bench.SWEEP_V)
    low, high = model_bench.grid_span(0.085)
    assert high == pytest.approx(model_bench.MID_V + model_bench.SWEEP_V)


@pytest.mark.parametrize("guess", [0.2, -0.2])
def test_grid_span_outside_the_sweep_fails(guess):
    with pytest.raises(model_bench.BenchError):
        model_bench.grid_span(guess)
