import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "net_report.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def couplings(case):
    result = run("couplings", CASES / "net_report" / case)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("coupling_mismatch_ff"):
            found["worst"] = float(line.split(" = ")[1])
            continue
        clock, _, first, _, first_ff, _, _, second, _, second_ff = line.replace(",", "").split()[:10]
        found[clock, first] = float(first_ff)
        found[clock, second] = float(second_ff)
    return found


def test_couplings_known_answer():
    found = couplings("couplings.spice")
    assert found["clk", "xlatch_on"] == pytest.approx(0.1322)
    assert found["clk", "xlatch_op"] == pytest.approx(0.1836)
    # two capacitors between xlatch_clkb and xlatch_op, written in either node order, add up
    assert found["xlatch_clkb", "xlatch_op"] == pytest.approx(0.954)
    assert found["xlatch_clkb", "xlatch_dn"] == pytest.approx(1.2)
    assert found["clk", "xlatch_dp"] == pytest.approx(0.05)
    assert found["worst"] == pytest.approx(0.3262)


def test_couplings_sides_exchanged():
    found = couplings("exchanged.spice")
    assert found["xlatch_clkb", "xlatch_on"] == pytest.approx(0.954)
    assert found["xlatch_clkb", "xlatch_dp"] == pytest.approx(1.2)
    assert found["worst"] == pytest.approx(0.3262)


@pytest.mark.parametrize("case, message", [
    ("missing_net.spice", "no net xlatch_dp"),
    ("garbled.spice", "cannot read the value"),
    ("absent.spice", "cannot read"),
])
def test_couplings_bad_input_fails(case, message):
    result = run("couplings", CASES / "net_report" / case)
    assert result.returncode != 0
    assert message in result.stderr


def junctions(*arguments):
    result = run("junctions", *arguments)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[0] == "junction_difference":
            found["difference"] = float(fields[2])
        else:
            found[fields[0], fields[1]] = (float(fields[4]), float(fields[7]))
    return found


def test_junctions_known_answer():
    found = junctions(CASES / "merge_units" / "symmetric.spice")
    # drain and source areas go to their own nets, also on units drawn the other way round
    assert found["outp", "p"] == pytest.approx((0.522, 5.34))
    assert found["xpre_sp", "p"] == pytest.approx((0.522, 5.34))
    assert found["outp", "n"] == pytest.approx((6.96, 50.32))
    assert found["outn", "n"] == pytest.approx((6.96, 50.32))
    assert found["xpre_tail", "n"] == pytest.approx((6.96, 50.32))


def test_junctions_against_itself_and_another():
    case = CASES / "merge_units" / "symmetric.spice"
    assert junctions(case, "--against", case)["difference"] == 0
    other = CASES / "merge_units" / "four_units.spice"
    assert junctions(case, "--against", other)["difference"] == pytest.approx(50.32)
