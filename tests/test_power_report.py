import os
import re
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import power_report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "power_report")

# internal and switching power in W; the case views put VPWR at 1.8, 1.6 and 2.0 V
POWER = {
    ("tt", "cal"): (1.5e-3, 0.9e-3),
    ("tt", "convert"): (1.2e-3, 0.6e-3),
    ("tt", "whole"): (1.25e-3, 0.65e-3),
    ("slow", "cal"): (1.0e-3, 0.6e-3),
    ("slow", "convert"): (0.9e-3, 0.3e-3),
    ("slow", "whole"): (0.92e-3, 0.32e-3),
    ("fast", "cal"): (2.0e-3, 1.0e-3),
    ("fast", "convert"): (1.6e-3, 0.8e-3),
    ("fast", "whole"): (1.65e-3, 0.85e-3),
}
LEAKAGE = 1e-9
GROUPS = {"sequential": 0.4, "combinational": 0.15, "clock": 0.45}


def write_logs(folder, power):
    template = open(os.path.join(CASES, "power_template.log")).read()
    for (corner, window), (internal, switching) in power.items():
        columns = [internal, switching, LEAKAGE, internal + switching + LEAKAGE]
        groups = {group: [share * column for column in columns] for group, share in GROUPS.items()}
        text = template.format(corner=corner, window=window, liberty=folder / f"view_{corner}.lib",
                               database="/flow/results/6_final.odb",
                               vcd=f"/flow/power/adc_logic_{window}.vcd", internal=internal,
                               switching=switching, leakage=LEAKAGE,
                               total=internal + switching + LEAKAGE, **groups)
        (folder / f"power_{corner}_{window}.log").write_text(text)


@pytest.fixture
def run(tmp_path):
    for name in os.listdir(CASES):
        if name != "power_template.log":
            shutil.copy(os.path.join(CASES, name), tmp_path / name)
    write_logs(tmp_path, POWER)
    return tmp_path


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def printed_lines(capsys):
    return capsys.readouterr().out.splitlines()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def edit_line(path, pattern, new):
    text, found = re.subn(pattern, new, path.read_text(), flags=re.M)
    assert found == 1
    path.write_text(text)


def test_known_answer(run, capsys):
    assert power_report.main([str(run)]) == 0
    figures = printed(capsys)
    assert figures["logic_power_tt_convert_mw"] == pytest.approx(1.8, abs=1e-4)
    assert figures["logic_current_tt_convert_ma"] == pytest.approx(1.0, abs=1e-4)
    assert figures["logic_current_slow_convert_ma"] == pytest.approx(0.75, abs=1e-4)
    assert figures["logic_current_fast_cal_ma"] == pytest.approx(1.5, abs=1e-4)
    assert figures["logic_current_tt_cal_ma"] == pytest.approx(2.4 / 1.8, abs=1e-4)
    assert figures["logic_current_convert_ma"] == pytest.approx(1.2, abs=1e-4)
    assert figures["logic_current_cal_ma"] == pytest.approx(1.5, abs=1e-4)


def test_corner_summary(run, capsys):
    assert power_report.main([str(run)]) == 0
    lines = printed_lines(capsys)
    assert "| slow | 1.60 | 1.2000 | 0.7500 | 1.6000 | 1.0000 |" in lines
    assert "| fast | 2.00 | 2.4000 | 1.2000 | 3.0000 | 1.5000 |" in lines
    assert "| tt | convert | 0.7200 | 0.2700 | 0.8100 |" in lines
    assert "highest current in conversion at the fast corner" in lines
    assert "highest current in calibration at the fast corner" in lines


def test_columns_and_windows(run):
    result = power_report.figures(str(run))
    row = next(row for row in result["rows"] if row["corner"] == "slow" and row["window"] == "cal")
    assert row["internal"] == pytest.approx(1.0e-3)
    assert row["switching"] == pytest.approx(0.6e-3)
    assert row["leakage"] == pytest.approx(LEAKAGE)
    assert row["voltage"] == pytest.approx(1.6)
    assert row["pins"] == 5817
    assert row["groups"]["Clock"] == pytest.approx(0.45 * 1.6e-3, rel=1e-5)
    assert row["groups"]["Combinational"] == pytest.approx(0.15 * 1.6e-3, rel=1e-5)
    assert result["windows"]["cal"]["cycles"] == 29
    assert result["windows"]["convert"]["start_ns"] == pytest.approx(327.0)
    assert result["database"] == "/flow/results/6_final.odb"


# the highest conversion current is picked wherever it lies, and never from the other windows
@pytest.mark.parametrize("corner, power, current", [
    ("tt", (2.2e-3, 1.4e-3), 2.0),
    ("slow", (2.0e-3, 0.4e-3), 1.5),
    ("fast", (1.6e-3, 0.8e-3), 1.2),
])
def test_worst_conversion_in_every_place(run, capsys, corner, power, current):
    write_logs(run, {**POWER, (corner, "convert"): power})
    assert power_report.main([str(run)]) == 0
    figures = printed(capsys)
    assert figures["logic_current_convert_ma"] == pytest.approx(current, abs=1e-4)
    assert figures["logic_current_cal_ma"] == pytest.approx(1.5, abs=1e-4)


# the same for calibration, where the tt case puts a conversion above every calibration
@pytest.mark.parametrize("corner, power, convert, current", [
    ("tt", (2.2e-3, 1.4e-3), (2.5e-3, 1.5e-3), 2.0),
    ("slow", (2.6e-3, 1.2e-3), (0.9e-3, 0.3e-3), 2.375),
    ("fast", (2.0e-3, 1.0e-3), (0.9e-3, 0.3e-3), 1.5),
])
def test_worst_calibration_in_every_place(run, capsys, corner, power, convert, current):
    write_logs(run, {**POWER, (corner, "cal"): power, (corner, "convert"): convert})
    assert power_report.main([str(run)]) == 0
    assert printed(capsys)["logic_current_cal_ma"] == pytest.approx(current, abs=1e-4)


def test_worst_in_both_orders(run, capsys):
    swapped = {**POWER, ("slow", "convert"): POWER[("fast", "convert")],
               ("fast", "convert"): POWER[("slow", "convert")]}
    write_logs(run, swapped)
    assert power_report.main([str(run)]) == 0
    figures = printed(capsys)
    assert figures["logic_current_convert_ma"] == pytest.approx(1.5, abs=1e-4)
    assert figures["logic_current_fast_convert_ma"] == pytest.approx(0.6, abs=1e-4)


def test_worst_calibration_in_both_orders(run, capsys):
    swapped = {**POWER, ("slow", "cal"): POWER[("fast", "cal")], ("fast", "cal"): POWER[("slow", "cal")]}
    write_logs(run, swapped)
    assert power_report.main([str(run)]) == 0
    lines = printed_lines(capsys)
    assert "highest current in calibration at the slow corner" in lines
    assert "logic_current_cal_ma = 1.8750" in lines
    assert "logic_current_fast_cal_ma = 0.8000" in lines


@pytest.mark.parametrize("name", ["sim_cal.log", "sim_whole.log", "power_tt_cal.log",
                                  "power_fast_whole.log", "view_slow.lib"])
def test_missing_file_fails(run, name):
    os.remove(run / name)
    assert power_report.main([str(run)]) == 2


@pytest.mark.parametrize("old, new", [
    ("failures = 0", "failures = 1"),
    ("unknown_outputs = 0", "unknown_outputs = 3"),
    ("failures = 0\n", ""),
    ("window_cycles = 512", "window_cycles = 256"),
    ("window_end_ns = 5447.000", "window_end_ns = abc"),
    ("window_cycles = 512", "window_cycles = 512\nwindow_cycles = 512"),
])
def test_bad_bench_fails(run, old, new):
    edit(run / "sim_convert.log", old, new)
    assert power_report.main([str(run)]) == 2


@pytest.mark.parametrize("old, new", [
    ("unannotated     0", "unannotated    12"),
    ("unannotated     0", "unannotated     0\ndefault        40"),
    ("vcd          5817", "vcd          5800"),
    ("vcd          5817\n", ""),
    ("Annotated 5817 pin activities.", "Annotated 0 pin activities."),
    ("Annotated 5817 pin activities.\n", ""),
    ("power_port_pins_mismatched 0", "power_port_pins_mismatched 3"),
    ("power_port_pins_checked 249", "power_port_pins_checked 0"),
    ("power_port_pins_checked 249\n", ""),
    ("power_corner slow", "power_corner fast"),
    ("power_window cal", "power_window convert"),
    ("adc_logic_cal.vcd", "adc_logic_whole.vcd"),
    ("power_database /flow/results/6_final.odb", "power_database /other/6_final.odb"),
    ("power_port_pins_checked", "[WARNING STA-1452] clock clk vcd period 20.000 differs from SDC "
                                "clock period 10.000\npower_port_pins_checked"),
    ("Total                1.000000e-03", "Total                2.000000e-03"),
    ("Total                1.000000e-03", "Total                abc"),
    ("Total                1.000000e-03", "Sum                  1.000000e-03"),
    ("Clock                4.500000e-04", "Clock                "),
    ("Clock                4.500000e-04", "Clock                abc"),
])
def test_garbled_power_log_fails(run, old, new):
    edit(run / "power_slow_cal.log", old, new)
    assert power_report.main([str(run)]) == 2


# a group that is lost, doubled or negative no longer sums to the total
@pytest.mark.parametrize("new", [
    "",
    "Clock                9.000000e-04 5.400000e-04 9.000000e-10 1.440001e-03  45.0%",
    "Clock                4.500000e-04 2.700000e-04 4.500000e-10 -7.200005e-04  45.0%",
])
def test_bad_group_fails(run, new):
    edit_line(run / "power_slow_cal.log", r"^Clock\s.*$", new)
    assert power_report.main([str(run)]) == 2


@pytest.mark.parametrize("old, new", [
    ('voltage_map("VPWR", 1.6000000000);', ""),
    ('voltage_map("VPWR", 1.6000000000);', 'voltage_map("VPWR", 0.0);'),
    ('voltage_map("VPWR", 1.6000000000);', 'voltage_map("VPWR", 1.6);\n    voltage_map("VPWR", 1.8);'),
])
def test_bad_liberty_fails(run, old, new):
    edit(run / "view_slow.lib", old, new)
    assert power_report.main([str(run)]) == 2


def test_wrong_arguments_fail():
    assert power_report.main([]) == 2
