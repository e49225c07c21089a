import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wire_loads"
sys.path.insert(0, str(ROOT / "scripts"))

import gen_adc  # noqa: E402
import wire_loads  # noqa: E402
from merge_units import NetlistError  # noqa: E402

BLOCKS = {"slice": CASES / "slice.spice", "ladder": CASES / "ladder.spice"}


def loads(core):
    rows = wire_loads.loads(CASES / core, [CASES / "core.sp"], BLOCKS, ["vin"])
    return {net: (core_ff, blocks_ff, wire_ff) for net, core_ff, blocks_ff, wire_ff in rows}


def test_wire_is_the_core_less_both_slices_and_the_ladder():
    found = loads("core.spice")
    assert list(found) == ["vin", "tap1", "tap2"]
    # vin: 2 + 0.2 fF in each slice, 10.4 fF in the core
    assert found["vin"] == pytest.approx((10.4, 4.4, 6.0))
    # a tap: the ladder's share, the slice's tap and tapn, and never the coupling between those two
    assert found["tap1"] == pytest.approx((13.4, 11.9, 1.5))
    assert found["tap2"] == pytest.approx((16.4, 13.9, 2.5))


def test_blocks_that_hold_more_than_the_core_fail():
    with pytest.raises(NetlistError, match="tap2"):
        loads("core_light_tap.spice")


def test_core_extraction_without_a_port_fails():
    with pytest.raises(NetlistError, match="vin"):
        loads("core_no_vin.spice")


def test_garbled_capacitor_fails():
    with pytest.raises(NetlistError, match="two nodes and a value"):
        loads("core_garbled.spice")


def test_command_writes_the_table_that_gen_adc_reads(tmp_path):
    table = tmp_path / "wire_loads.txt"
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "wire_loads.py"), str(CASES / "core.spice"), str(table),
         "--schematic", str(CASES / "core.sp"), "--block", f"slice={BLOCKS['slice']}",
         "--block", f"ladder={BLOCKS['ladder']}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# written by make wire-loads")
    assert lines[1].split() == gen_adc.WIRE_COLUMNS
    assert lines[3].split() == ["tap1", "13.400", "11.900", "1.500"]


def table(tmp_path, rows):
    path = tmp_path / "wire_loads.txt"
    path.write_text("# test table\nnet core_ff blocks_ff wire_ff\n" + "".join(f"{row}\n" for row in rows))
    return path


def full_rows():
    rows = ["vin 70.000 10.000 60.000", "clk_out 150.000 130.000 20.000", "nbias 165.000 140.000 25.000"]
    return rows + [f"tap{k} {46 + k / 10:.3f} 44.000 {2 + k / 10:.3f}" for k in range(1, 16)]


def test_top_level_takes_each_load_on_its_own_net(tmp_path):
    found = gen_adc.wire_loads(table(tmp_path, full_rows()))
    assert found["vin"] == 60.0 and found["clk_out"] == 20.0 and found["tap15"] == pytest.approx(3.5)
    text = gen_adc.netlist(found)
    assert "cwire_vin vin 0 60f" in text
    assert "cwire_clk adc_clk 0 20f" in text
    assert "cwire_nbias adc_nbias 0 25f" in text
    assert "cwire_tap1 adc_tap1 0 2.1f" in text and "cwire_tap15 adc_tap15 0 3.5f" in text


def test_table_without_a_tap_fails(tmp_path):
    rows = [row for row in full_rows() if not row.startswith("tap9 ")]
    with pytest.raises(SystemExit, match="tap9"):
        gen_adc.wire_loads(table(tmp_path, rows))


def test_table_whose_wire_is_not_the_difference_fails(tmp_path):
    rows = full_rows()
    rows[0] = "vin 70.000 10.000 6.000"
    with pytest.raises(SystemExit, match="vin"):
        gen_adc.wire_loads(table(tmp_path, rows))


def test_garbled_or_missing_table_fails(tmp_path):
    rows = full_rows()
    rows[1] = "clk_out 150.000 130.000"
    with pytest.raises(SystemExit):
        gen_adc.wire_loads(table(tmp_path, rows))
    with pytest.raises(SystemExit, match="cannot read"):
        gen_adc.wire_loads(tmp_path / "absent.txt")


def test_committed_top_level_is_current():
    written = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_adc.py")],
                             capture_output=True, text=True, check=True).stdout
    assert (ROOT / "analog" / "adc.sp").read_text() == written
