import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
import convergence  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = os.path.join(HERE, "cases", "convergence")


def test_start_of_a_corner():
    patterns, transitions = convergence.read_start(os.path.join(CASES, "start.txt"), "tt")
    assert patterns[:3] == [64, 63, 1]
    assert transitions[0] == pytest.approx(0.8125)
    assert transitions[14] == pytest.approx(0.9875)


@pytest.mark.parametrize("name, corner", [("start.txt", "slow"), ("start.txt", "fast"),
                                          ("garbled.txt", "tt"), ("falling.txt", "tt"),
                                          ("absent.txt", "tt")])
def test_bad_or_missing_start_fails(name, corner):
    with pytest.raises(BenchError):
        convergence.read_start(os.path.join(CASES, name), corner)


def test_dnl_of_a_shifted_transition():
    transitions = [0.8125 + 0.0125 * k for k in range(15)]
    transitions[4] += 0.005
    values = convergence.dnl(transitions)
    assert values[3] == pytest.approx(0.4)
    assert values[4] == pytest.approx(-0.4)


def test_code_faults_allow_half_an_lsb_either_side():
    transitions = [0.81 + 0.01 * k for k in range(15)]
    levels = [0.805 + 0.01 * k for k in range(16)]
    codes = list(range(16))
    assert convergence.code_faults(levels, codes, transitions) == 0
    near = [0.8099, 0.8101]
    assert convergence.code_faults(near, [1, 0], transitions) == 0
    codes[5], codes[9] = 7, 3
    assert convergence.code_faults(levels, codes, transitions) == 2
