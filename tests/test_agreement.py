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
    [False, True, False, True],
    [False, True, True],
])
def test_transition_bad_record_fails(decisions):
    with pytest.raises(BenchError):
        agreement.transition([0.85, 0.86, 0.87, 0.88], decisions)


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


def test_lsb_is_the_window_over_sixteen():
    assert agreement.LSB_V == pytest.approx(0.0125)
