import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_adc  # noqa: E402


def instances(text):
    """Instance lines by name, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}


def test_core_ports_start_with_the_supplies():
    ports = gen_adc.core_ports()
    assert len(ports) == 127
    assert ports[:7] == ["vdd", "vss", "vin", "refp", "refn", "clk", "cal"]
    assert ports[7] == "t0" and ports[111] == "t104"
    assert ports[112] == "q1" and ports[-1] == "q15"


def test_core_subcircuit_carries_every_port_once():
    joined = " ".join(line[1:] if line.startswith("+") else line for line in gen_adc.core().splitlines())
    header = joined[joined.index(".subckt core"):].split()
    ports = header[2:2 + 127]
    assert ports == gen_adc.core_ports()
    assert header[2 + 127].startswith("x")


def test_core_joins_the_blocks_as_the_top_level_does():
    top = instances(gen_adc.netlist(gen_adc.wire_loads()))
    core = instances(gen_adc.core())
    assert len(core) == 3 + 15
    renamed = {"0": "vss", "adc_clk": "clk_out"}
    for name, nodes in top.items():
        expected = [renamed.get(node, node.removeprefix("adc_")) for node in nodes]
        assert core[name.replace("xadc_", "x")] == expected


def test_slice_five_takes_its_own_trim_bits_and_tap():
    core = instances(gen_adc.core())
    assert core["xs5"][:11] == ["vin", "tap5", "tap5", "cal", "t28", "t29", "t30", "t31", "t32", "t33", "t34"]
    assert core["xs5"][11:] == ["clk_out", "nbias", "q5", "vdd", "vss", "slice"]


def test_committed_core_is_current():
    written = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_adc.py"), "--core"],
                             capture_output=True, text=True, check=True).stdout
    assert (ROOT / "analog" / "core.sp").read_text() == written
