import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ladder_taps"
BENCH = ROOT / "benches" / "ladder_taps.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(case, tmp_path):
    """The bench around a stand-in ladder of ideal resistors: (return code, figures, tap errors)."""
    bench = BENCH.read_text()
    bench = bench[:bench.rindex(".end")]
    (tmp_path / "deck.sp").write_text(bench + (CASES / case).read_text() + ".end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    errors = {int(k): float(value) for k, value in re.findall(r"^tap (\d+) error (\S+) lsb$", result.stdout, re.M)}
    return result.returncode, figures, errors


def test_bottom_segment_long_reads_from_tap_1(tmp_path):
    # segment 1 at 1.5 R: tap k sits (8 - k/2)/16.5 LSB high
    code, figures, errors = run("bottom_segment_1p5.sp", tmp_path)
    assert code == 0
    assert figures["tap_error_lsb"] == pytest.approx(7.5 / 16.5, rel=1e-4)
    assert errors[1] == pytest.approx(7.5 / 16.5, rel=1e-4)
    assert errors[15] == pytest.approx(0.5 / 16.5, rel=1e-4)
    assert figures["ladder_ohms"] == pytest.approx(16.5 * 62.5, rel=1e-4)


def test_top_segment_long_reads_from_tap_15(tmp_path):
    # segment 16 at 1.25 R: tap k sits k/65 LSB low
    code, figures, errors = run("top_segment_1p25.sp", tmp_path)
    assert code == 0
    assert figures["tap_error_lsb"] == pytest.approx(15 / 65, rel=1e-4)
    assert errors[15] == pytest.approx(-15 / 65, rel=1e-4)
    assert errors[1] == pytest.approx(-1 / 65, rel=1e-4)
    assert figures["ladder_ohms"] == pytest.approx(16.25 * 62.5, rel=1e-4)


def test_ladder_with_a_port_missing_gives_no_figure(tmp_path):
    code, figures, _ = run("open_tap.sp", tmp_path)
    assert code != 0 or "tap_error_lsb" not in figures
