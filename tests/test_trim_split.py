import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "trim_split.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import trim_split  # noqa: E402


def path(name):
    return os.path.join(HERE, "cases", "trim_split", name)


def read(name):
    with open(path(name)) as handle:
        return handle.read()


def test_known_split():
    rows = trim_split.split(*trim_split.read_record(read("good.txt")))
    pair = rows["pair_vth"]
    assert pair["size"]["27"] == pytest.approx(15.0)
    assert pair["change"]["m40"] == pytest.approx(1.5)
    assert pair["change"]["125"] == pytest.approx(-3.0)
    assert pair["carried"]["m40"] == pytest.approx(0.9)
    assert pair["carried"]["125"] == pytest.approx(1.2)
    assert pair["left"]["m40"] == pytest.approx(0.1)
    assert pair["left"]["125"] == pytest.approx(-0.2)
    assert pair["law"]["m40"] == pytest.approx(0.9)
    assert pair["law"]["125"] == pytest.approx(1.2)


def test_share_of_either_sign_gives_the_same_fraction():
    rows = trim_split.split(*trim_split.read_record(read("good.txt")))
    for name in ("load_vth", "latch_vth"):
        assert rows[name]["carried"]["m40"] == pytest.approx(0.8 / 0.9)
        assert rows[name]["carried"]["125"] == pytest.approx(1.25 / 1.1)
        assert rows[name]["law"]["125"] == pytest.approx(1.25)
    assert rows["latch_vth"]["size"]["27"] == pytest.approx(-11.0)
    assert rows["latch_vth"]["change"]["125"] == pytest.approx(1.65)
    assert rows["latch_vth"]["left"]["125"] == pytest.approx(1.1 - 1.25)


def test_share_that_follows_the_trim_is_carried_whole():
    rows = trim_split.split(*trim_split.read_record(read("good.txt")))
    width = rows["pair_width"]
    assert width["change"]["m40"] == pytest.approx(0.0)
    assert width["change"]["125"] == pytest.approx(0.0)
    assert width["carried"]["m40"] == pytest.approx(1.0)
    assert width["carried"]["125"] == pytest.approx(1.0)


def test_sigmas_of_one_draw():
    sigma = trim_split.sigmas([(2.0, {"m40": 0.1, "125": -0.2})])
    assert sigma["m40"] == pytest.approx(0.2)
    assert sigma["125"] == pytest.approx(0.4)
    assert sigma["span"] == pytest.approx(0.6)


@pytest.mark.parametrize("baseline, drift, span", [
    ({"m40": 1.0, "125": -3.0}, 3.0, 4.0),
    ({"m40": -3.0, "125": 1.0}, 3.0, 4.0),
    ({"m40": 0.5, "125": 2.0}, 2.0, 2.0),
    ({"m40": 2.0, "125": 0.5}, 2.0, 2.0),
])
def test_worst_without_draws_is_the_baseline(baseline, drift, span):
    assert trim_split.worst([], baseline, samples=4, sets=3) == pytest.approx((drift, span))


def test_worst_of_sixteen_unit_draws():
    # the largest of 16 magnitudes of a unit normal has a median of 2.03
    drift, span = trim_split.worst([(1.0, {"m40": 1.0, "125": 1.0})], {"m40": 0.0, "125": 0.0},
                                   samples=16, sets=1000)
    assert drift == pytest.approx(2.03, abs=0.1)
    assert span == pytest.approx(drift)


def test_report_runs_on_the_good_record():
    completed = subprocess.run([sys.executable, SCRIPT, path("good.txt")], capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    assert "pair_vth" in completed.stdout
    assert "largest of 16 samples" in completed.stdout
    assert "offset_drift 2.450 mV" in completed.stdout


@pytest.mark.parametrize("name, message", [
    ("missing_case.txt", "no slice_hold figures for case latch_vth"),
    ("missing_figure.txt", "lacks reset_offset_125_mv"),
    ("garbled.txt", "unreadable value"),
    ("no_operating.txt", "no slice_op figures at 125 C"),
    ("repeated_case.txt", "two slice_hold runs"),
    ("failed_run.txt", "unreadable figure"),
])
def test_bad_record_fails(name, message):
    with pytest.raises(trim_split.SplitError, match=message):
        trim_split.read_record(read(name))
    completed = subprocess.run([sys.executable, SCRIPT, path(name)], capture_output=True, text=True)
    assert completed.returncode == 1
    assert message in completed.stderr


def test_share_too_small_to_split_fails():
    text = read("good.txt").replace("reset_offset_27_mv=6.5", "reset_offset_27_mv=4.05")
    with pytest.raises(trim_split.SplitError, match="too little to split"):
        trim_split.split(*trim_split.read_record(text))


def test_missing_record_fails():
    completed = subprocess.run([sys.executable, SCRIPT, path("absent.txt")], capture_output=True, text=True)
    assert completed.returncode == 1


def test_sampled_rows_are_read():
    assert trim_split.read_sampled(read("good.txt")) == {"offset_drift": 2.45, "offset_span_stretch": 4.25}


def test_missing_sampled_row_fails():
    with pytest.raises(trim_split.SplitError, match="no offset_span_stretch row"):
        trim_split.read_sampled(read("no_samples.txt"))
    completed = subprocess.run([sys.executable, SCRIPT, path("no_samples.txt")], capture_output=True, text=True)
    assert completed.returncode == 1


def test_kit_draws_scale_with_the_share_size():
    rows = trim_split.split(*trim_split.read_record(read("good.txt")))
    draws = dict(zip(rows, trim_split.kit_draws(rows)))
    assert draws["pair_vth"][0] == pytest.approx(2.23)
    assert draws["latch_vth"][0] == pytest.approx(6.89 * 11.0 / 15.0)
    assert draws["pair_width"][0] == 0.0


def test_run_at_another_corner_fails():
    text = read("good.txt").replace("case base\nslice_hold tt:", "case base\nslice_hold fast:")
    with pytest.raises(trim_split.SplitError, match="not tt"):
        trim_split.read_record(text)
