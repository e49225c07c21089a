import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pitch_review"
sys.path.insert(0, str(ROOT / "scripts"))

import pitch_review  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_magic_counts_by_rule():
    assert pitch_review.magic_counts(read("magic_marks.log")) == {"nwell.2a": 2, "hvi.5": 1}
    assert pitch_review.magic_counts(read("magic_clean.log")) == {}


def test_magic_without_full_rules_fails():
    with pytest.raises(pitch_review.ReviewError):
        pitch_review.magic_counts(read("magic_default_style.log"))


def test_klayout_counts_by_rule():
    assert pitch_review.klayout_counts(read("klayout_marks.lyrdb")) == {"nwell.2a": 2, "psdm.1": 1}
    assert pitch_review.klayout_counts(read("klayout_clean.lyrdb")) == {}


@pytest.mark.parametrize("case", ["klayout_truncated.lyrdb", "klayout_other_top.lyrdb"])
def test_bad_klayout_report_fails(case):
    with pytest.raises(pitch_review.ReviewError):
        pitch_review.klayout_counts(read(case))


def test_smallest_clean_pitch_in_either_order():
    dirty = ({"nwell.2a": 2}, {})
    klayout_only = ({}, {"nwell.2a": 2})
    passing = ({}, {})
    results = {26.6: dirty, 26.88: klayout_only, 27.0: passing, 26.9: passing}
    assert pitch_review.smallest_clean(results) == 26.9
    assert pitch_review.smallest_clean(dict(reversed(list(results.items())))) == 26.9
    assert pitch_review.smallest_clean({26.6: dirty, 26.88: klayout_only}) is None


def test_project_pitch():
    assert pitch_review.project_pitch("# pitch\nset slice_pitch 26.9\n") == 26.9
    assert pitch_review.project_pitch((ROOT / "layout" / "floorplan.tcl").read_text()) > 25.62
    with pytest.raises(pitch_review.ReviewError):
        pitch_review.project_pitch("set pitch 26.9\n")


def test_table_lists_each_pitch_with_its_rules():
    text = pitch_review.table({26.6: ({"nwell.2a": 2}, {"nwell.2a": 2}), 26.9: ({}, {})})
    lines = text.splitlines()
    assert lines[1].split()[:3] == ["26.600", "2", "2"]
    assert "magic nwell.2a 2" in lines[1] and "klayout nwell.2a 2" in lines[1]
    assert lines[2].split() == ["26.900", "0", "0", "clean"]
