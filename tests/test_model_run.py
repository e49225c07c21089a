import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
import run  # noqa: E402


def table(text, header, rows=15):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(header))
    return [[float(field) for field in line.split()] for line in lines[start + 1:start + 1 + rows]]


def test_count_of_a_passing_run():
    assert run.count_failures((CASES / "passed.log").read_text()) == 0


def test_count_of_a_failing_run():
    assert run.count_failures((CASES / "failed.log").read_text()) == 3


@pytest.mark.parametrize("name", ["no_count.log", "two_counts.log", "garbled.log"])
def test_unreadable_counts_fail(name):
    with pytest.raises(run.ModelRunError):
        run.count_failures((CASES / name).read_text())


def test_failures_give_exit_one(tmp_path):
    assert run.main(["--bench", str(CASES / "counts.sv"), "--build", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["broken.sv", "silent.sv", "fatal.sv", "missing.sv"])
def test_bench_that_cannot_run_fails(tmp_path, name):
    assert run.main(["--bench", str(CASES / name), "--build", str(tmp_path)]) == 2


def test_endless_bench_times_out(tmp_path):
    arguments = ["--bench", str(CASES / "endless.sv"), "--build", str(tmp_path), "--timeout", "2"]
    assert run.main(arguments) == 2


def test_model_calibrates_and_converts(tmp_path, capsys):
    assert run.main(["--build", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "cal_done at edge 29" in text
    assert "failures = 0" in text

    residuals = table(text, "slice")
    assert [row[0] for row in residuals] == list(range(1, 16))
    for row in residuals:
        assert row[1] == pytest.approx(800.0 + 12.5 * row[0], abs=1e-3)
        assert abs(row[6]) <= 1.0

    transitions = table(text, "code")
    assert [row[0] for row in transitions] == list(range(1, 16))
    for row in transitions:
        assert row[1] == pytest.approx(800.0 + 12.5 * row[0], abs=2.5)


def test_seed_reaches_the_offset_draws(tmp_path, capsys):
    offsets = []
    for seed in ("1", "2"):
        assert run.main(["--build", str(tmp_path / seed), "--seed", seed]) == 0
        offsets.append([row[2] for row in table(capsys.readouterr().out, "slice")])
    assert offsets[0] != offsets[1]
    for draws in offsets:
        assert 1.0 < max(abs(value) for value in draws) < 40.0
