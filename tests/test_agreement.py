import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import agreement  # noqa: E402
from model_bench import BenchError  # noqa: E402


def law(value):
    return 0.045 - 0.09 * value / 71


def test_spread_runs_from_low_to_high_and_raises_the_lower_taps():
    table = [law(value) for value in range(72)]
    values = agreement.spread_values(table)
    assert len(values) == 15
    assert values[0] == agreement.LOW_VALUE and values[-1] == agreement.HIGH_VALUE
    assert values == sorted(values)
    assert len(set(values)) == 15


def test_spread_follows_the_sign_of_the_law():
    table = [-law(value) for value in range(72)]
    values = agreement.spread_values(table)
    assert values[0] == agreement.HIGH_VALUE and values[-1] == agreement.LOW_VALUE


def test_ramp_span_holds_every_level():
    start, steps = agreement.ramp_span([0.861, 0.9, 0.9391])
    stop = start + agreement.STEP_V * (steps - 1)
    assert start <= 0.861 - agreement.MARGIN_V
    assert stop >= 0.9391 + agreement.MARGIN_V
    assert stop - start < 0.9391 - 0.861 + 2 * agreement.MARGIN_V + 2 * agreement.STEP_V


def test_transition_known_answer():
    levels = [0.85 + 0.00125 * m for m in range(8)]
    decisions = [False, False, False, True, True, True, True, True]
    assert agreement.transition(levels, decisions) == pytest.approx(0.85 + 0.00125 * 2.5)


@pytest.mark.parametrize("decisions", [
    [True, True, True, True],
    [False, False, False, False],
    [False, True, True],
    [True, False, False, True],
])
def test_transition_bad_record_fails(decisions):
    with pytest.raises(BenchError):
        agreement.transition([0.85, 0.86, 0.87, 0.88], decisions)


def test_dithering_window_reads_the_middle_of_its_band():
    levels = [0.85 + 0.00025 * m for m in range(9)]
    clean = [False] * 4 + [True] * 5
    dither = [False, False, False, True, False, True, True, True, True]
    assert agreement.transition(levels, clean) == pytest.approx(0.85 + 0.00025 * 3.5)
    assert agreement.transition(levels, dither) == pytest.approx(0.85 + 0.00025 * 3.5)
    assert agreement.toggles(clean) == 1
    assert agreement.toggles(dither) == 3


def test_transition_uneven_levels_fail():
    with pytest.raises(BenchError):
        agreement.transition([0.85, 0.851, 0.853], [False, True, True])


def test_transition_falling_levels_fail():
    with pytest.raises(BenchError):
        agreement.transition([0.88, 0.87, 0.86], [False, True, True])


def test_worst_difference_keeps_sign_in_both_orders():
    base = [0.85 + 0.005 * k for k in range(15)]
    model = list(base)
    transistor = list(base)
    transistor[3] += 2e-3
    transistor[9] -= 3e-3
    assert agreement.worst_difference(transistor, model) == (10, pytest.approx(-3e-3))
    assert agreement.worst_difference(model, transistor) == (10, pytest.approx(3e-3))
    transistor[3] += 2e-3
    assert agreement.worst_difference(transistor, model) == (4, pytest.approx(4e-3))


def test_worst_difference_needs_fifteen():
    with pytest.raises(BenchError):
        agreement.worst_difference([0.9] * 14, [0.9] * 15)


TAPS = [0.8143 + 0.0114 * k for k in range(15)]


def test_ladder_lsb_from_the_end_taps():
    assert agreement.ladder_lsb(TAPS) == pytest.approx(0.0114)


@pytest.mark.parametrize("taps", [TAPS[:14], TAPS[::-1], TAPS[:7] + [TAPS[6]] + TAPS[8:]])
def test_ladder_lsb_bad_taps_fail(taps):
    with pytest.raises(BenchError):
        agreement.ladder_lsb(taps)


def comparator_read(transistor, calls=None):
    """A noiseless comparator bank for locate: slice k reads 1 above transistor[k]."""
    def read(slices, windows):
        if calls is not None:
            calls.append(list(slices))
        return [[level > transistor[k] for level in window] for k, window in zip(slices, windows)]
    return read


def measured_error(model, transistor, calls=None):
    """The bench's own steps on a noiseless comparator model: windows about the model's thresholds,
    those not bracketed read again wider, then the worst difference over the taps' LSB."""
    lsb = agreement.ladder_lsb(TAPS)
    windows, own, again = agreement.locate(model, lsb, comparator_read(transistor, calls))
    fine = [agreement.transition(window, reading) for window, reading in zip(windows, own)]
    worst, difference = agreement.worst_difference(fine, model)
    return worst, difference / lsb, again


MODEL = [0.85713 + 0.00677 * k + 0.00031 * (k % 3) for k in range(15)]


@pytest.mark.parametrize("shift_mv, expected_lsb", [(2.4, 0.21), (3.7, 0.33), (-3.7, -0.33)])
def test_known_shift_reads_within_resolution(shift_mv, expected_lsb):
    transistor = list(MODEL)
    transistor[6] += shift_mv * 1e-3
    transistor[2] += 0.3e-3
    calls = []
    worst, error_lsb, again = measured_error(MODEL, transistor, calls)
    resolution = agreement.FINE_V / 2 / agreement.ladder_lsb(TAPS)
    assert worst == 7
    assert again == [6]
    assert calls == [list(range(15)), [6]]
    assert error_lsb == pytest.approx(shift_mv / 11.4, abs=resolution)
    assert error_lsb == pytest.approx(expected_lsb, abs=resolution + 0.005)


def test_small_shifts_read_in_the_first_windows():
    transistor = [threshold + (0.4e-3 if k % 2 else -0.6e-3) for k, threshold in enumerate(MODEL)]
    worst, error_lsb, again = measured_error(MODEL, transistor)
    assert again == []
    assert worst == 1
    assert error_lsb == pytest.approx(-0.6 / 11.4, abs=agreement.FINE_V / 2 / 0.0114)


def test_shift_beyond_half_an_lsb_is_not_located():
    transistor = list(MODEL)
    transistor[11] -= 6.5e-3
    with pytest.raises(BenchError):
        measured_error(MODEL, transistor)


def test_fine_windows_centre_on_their_threshold_in_quarter_millivolts():
    windows = agreement.fine_windows([0.85, 0.86])
    assert len(windows) == 2
    assert len(windows[0]) == 11
    assert windows[0][0] == pytest.approx(0.85 - 1.25e-3)
    assert windows[0][5] == pytest.approx(0.85)
    assert windows[0][-1] == pytest.approx(0.85 + 1.25e-3)
    steps = [later - earlier for earlier, later in zip(windows[1], windows[1][1:])]
    assert steps == pytest.approx([0.25e-3] * 10)


def test_fine_windows_of_a_given_width():
    window = agreement.fine_windows([0.9], 1e-3)[0]
    assert len(window) == 9
    assert window[4] == pytest.approx(0.9)


@pytest.mark.parametrize("lsb, half_width", [(11.4e-3, 5.75e-3), (12.5e-3, 6.25e-3), (6.8e-3, 3.5e-3),
                                              (1e-3, agreement.FINE_HALF_WIDTH_V)])
def test_wide_half_width_is_half_an_lsb_in_whole_steps(lsb, half_width):
    assert agreement.wide_half_width(lsb) == pytest.approx(half_width)


@pytest.mark.parametrize("count, sizes", [(15, [5, 5, 5]), (7, [3, 2, 2]), (2, [1, 1]), (1, [1]), (0, [])])
def test_groups_cut_in_order(count, sizes):
    cut = agreement.groups(list(range(count)))
    assert [len(part) for part in cut] == sizes
    assert [k for part in cut for k in part] == list(range(count))


def test_window_decisions_take_each_slice_its_own_window():
    windows = [[0.1, 0.2], [0.3, 0.4, 0.5]] + [[0.6]] * 13
    decisions = [[k * 100 + m for m in range(18)] for k in range(15)]
    own = agreement.window_decisions(windows, decisions)
    assert own[0] == [0, 1]
    assert own[1] == [102, 103, 104]
    assert own[14] == [1417]


def test_window_decisions_length_mismatch_fails():
    with pytest.raises(BenchError):
        agreement.window_decisions([[0.1, 0.2]] * 15, [[True] * 29] * 15)


def test_window_decisions_of_chosen_slices():
    windows = [[0.1, 0.2], [0.3, 0.4, 0.5]]
    decisions = [[k * 100 + m for m in range(5)] for k in range(15)]
    own = agreement.window_decisions(windows, decisions, [4, 11])
    assert own == [[400, 401], [1102, 1103, 1104]]


@pytest.mark.parametrize("reading, expected", [([False, True], True), ([False, True, False], False),
                                               ([True, False, True], False), ([], False)])
def test_bracketed(reading, expected):
    assert agreement.bracketed(reading) == expected
