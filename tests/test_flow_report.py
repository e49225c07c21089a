import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import flow_report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow_report")


@pytest.fixture
def reports(tmp_path):
    for name in os.listdir(CASES):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    return tmp_path


def arguments(folder, slow="timing_slow.log", fast="timing_fast.log"):
    return [str(folder / "route.json"), str(folder / "final.json"), str(folder / slow), str(folder / fast)]


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_known_answer(reports, capsys):
    assert flow_report.main(arguments(reports)) == 0
    figures = printed(capsys)
    assert figures["route_violations"] == 6
    assert figures["setup_slack_ns"] == pytest.approx(0.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.1)
    assert figures["logic_power_slow_mw"] == pytest.approx(2.5)
    assert figures["logic_power_fast_mw"] == pytest.approx(4.0)


def test_worst_in_both_orders(reports, capsys):
    assert flow_report.main(arguments(reports, slow="timing_fast.log", fast="timing_slow.log")) == 0
    figures = printed(capsys)
    assert figures["setup_slack_ns"] == pytest.approx(0.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.1)


def test_negative_slack_keeps_its_sign(reports, capsys):
    path = reports / "timing_fast.log"
    path.write_text(path.read_text().replace("worst slack min 0.100", "worst slack min -0.250"))
    assert flow_report.main(arguments(reports)) == 0
    assert printed(capsys)["hold_slack_ns"] == pytest.approx(-0.25)


def test_every_count_is_added(reports, capsys):
    route = json.loads((reports / "route.json").read_text())
    route["detailedroute__antenna__violating__nets"] = 5
    (reports / "route.json").write_text(json.dumps(route))
    assert flow_report.main(arguments(reports)) == 0
    assert printed(capsys)["route_violations"] == 10


@pytest.mark.parametrize("name", ["route.json", "final.json", "timing_slow.log", "timing_fast.log"])
def test_missing_file_fails(reports, name):
    os.remove(reports / name)
    assert flow_report.main(arguments(reports)) == 2


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.500", "worst slack max inf"),
    ("worst slack max 0.500", "worst slack max abc"),
    ("worst slack max 0.500", ""),
    ("worst slack min 0.300", "worst slack min 0.300\nworst slack min 0.200"),
    ("Total                1.5", "Sum                  1.5"),
])
def test_garbled_timing_fails(reports, old, new):
    path = reports / "timing_slow.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    assert flow_report.main(arguments(reports)) == 2


@pytest.mark.parametrize("text", [
    "{",
    '{"detailedroute__route__drc_errors": 2}',
    '{"detailedroute__route__drc_errors": "2", "detailedroute__antenna__violating__nets": 1}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 1}',
])
def test_garbled_route_fails(reports, text):
    (reports / "route.json").write_text(text)
    assert flow_report.main(arguments(reports)) == 2


def test_real_run_format_is_read():
    # the line shapes of OpenROAD 26Q2, typed from build/flow of a run of make flow
    text = ("worst slack max 0.721\nworst slack min 0.383\n"
            "Total                1.578805e-03 9.475636e-04 1.522058e-09 2.526370e-03 100.0%\n")
    assert flow_report.number("x", r"^worst slack max (\S+)\s*$", text, "setup") == pytest.approx(0.721)
    assert flow_report.number("x", r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, "power") == pytest.approx(2.52637e-3)
