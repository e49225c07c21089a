import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "core_taps"
BENCH = ROOT / "benches" / "core_taps.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(case, tmp_path):
    """The bench around a stand-in core of ideal resistors at vdd = 1.8 V: (return code, figures,
    tap errors, nbias in mV)."""
    title, _, bench = BENCH.read_text().partition("\n")
    bench = bench[:bench.rindex(".end")]
    deck = f"{title}\n.param vdd=1.8\n{bench}{(CASES / case).read_text()}.end\n"
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    errors = {int(k): float(value) for k, value in re.findall(r"^tap (\d+) error (\S+) lsb$", result.stdout, re.M)}
    nbias = re.findall(r"^nbias at (\S+) mV$", result.stdout, re.M)
    return result.returncode, figures, errors, float(nbias[0]) if nbias else None


def test_long_bottom_segment_reads_high_from_tap_1(tmp_path):
    # segment 1 at 1.5 R: tap k sits (8 - k/2)/16.5 LSB high
    code, figures, errors, nbias = run("bottom_segment_1p5.sp", tmp_path)
    assert code == 0
    assert figures["tap_error_lsb"] == pytest.approx(7.5 / 16.5, rel=1e-4)
    assert errors[1] == pytest.approx(7.5 / 16.5, rel=1e-4)
    assert errors[15] == pytest.approx(0.5 / 16.5, rel=1e-4)
    assert nbias == pytest.approx(900, rel=1e-4)


def test_long_top_segment_reads_low_from_tap_15(tmp_path):
    # segment 16 at 1.25 R: tap k sits k/65 LSB low
    code, figures, errors, _ = run("top_segment_1p25.sp", tmp_path)
    assert code == 0
    assert figures["tap_error_lsb"] == pytest.approx(15 / 65, rel=1e-4)
    assert errors[15] == pytest.approx(-15 / 65, rel=1e-4)
    assert errors[1] == pytest.approx(-1 / 65, rel=1e-4)


def test_core_without_a_tap_fails_the_row(tmp_path):
    code, figures, errors, _ = run("no_tap8.sp", tmp_path)
    assert code != 0 or figures["tap_error_lsb"] >= 1000
    assert errors.get(8, 1000) >= 1000
    assert abs(errors[7]) < 1e-6
