import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge_units"
SCRIPT = ROOT / "scripts" / "merge_units.py"


def run(case, output, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(output), *options],
                          capture_output=True, text=True)


def slice_ports():
    for line in (ROOT / "analog" / "slice.sp").read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "slice"]:
            return fields[2:]
    raise AssertionError("no .subckt slice in analog/slice.sp")


def merged(case, tmp_path):
    output = tmp_path / "own.spice"
    result = run(case, output)
    assert result.returncode == 0, result.stderr
    summary = dict(line.split(" = ") for line in result.stdout.splitlines())
    lines = [line for line in output.read_text().splitlines() if line and not line.startswith("*")]
    return summary, lines


def instances(lines):
    found = {}
    for line in lines:
        if line[0] in "Xx":
            fields = line.split()
            nodes = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.split("=") for field in fields if "=" in field)
            found[fields[0]] = (nodes, parameters)
    return found


def test_four_units_known_answer(tmp_path):
    summary, lines = merged("four_units.spice", tmp_path)
    assert summary == {"devices_in": "5", "instances_out": "2", "capacitors": "6",
                       "capacitance_ff": "1.1730"}
    assert lines[0] == ".subckt slice " + " ".join(slice_ports())
    assert lines[-1] == ".ends slice"

    devices = instances(lines)
    assert sorted(devices) == ["X0", "X4"]
    nodes, parameters = devices["X0"]
    assert nodes == ["outp", "outp", "s6", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert parameters["m"] == "4" and parameters["mult"] == "4"
    assert float(parameters["w"]) == 0.6 and float(parameters["l"]) == 0.21
    # outp side of every unit against the s6 side, with two units drawn the other way round
    assert float(parameters["ad"]) == pytest.approx(0.087, abs=1e-9)
    assert float(parameters["pd"]) == pytest.approx(0.89, abs=1e-9)
    assert float(parameters["as"]) == pytest.approx(0.1305, abs=1e-9)
    assert float(parameters["ps"]) == pytest.approx(1.335, abs=1e-9)

    assert devices["X4"] == (["tail", "nbias", "vss", "vss", "sky130_fd_pr__nfet_01v8"],
                             {"ad": "1.16", "pd": "8.58", "as": "1.16", "ps": "8.58", "w": "4", "l": "1"})
    capacitors = [line for line in lines if line[0] in "Cc"]
    assert capacitors == ["C0 outp s6 0.77666f", "C1 outp vdd 0.15415f", "C2 tail nbias 0",
                          "C3 s6 vdd 0.0597f", "C4 outp VSUBS 0.10897f", "C5 tail VSUBS 0.0735f"]


@pytest.mark.parametrize("case, first", [("groups_3_5.spice", "s3"), ("groups_5_3.spice", "s5")])
def test_unequal_groups_either_order(tmp_path, case, first):
    summary, lines = merged(case, tmp_path)
    assert summary["devices_in"] == "8" and summary["instances_out"] == "2"
    assert summary["capacitors"] == "4" and summary["capacitance_ff"] == "0.9120"

    counts = {}
    order = []
    for nodes, parameters in instances(lines).values():
        assert parameters["m"] == parameters["mult"]
        source = ({nodes[0], nodes[2]} - {"outn"}).pop()
        counts[source] = int(parameters["m"])
        order.append(source)
    assert counts == {"s3": 3, "s5": 5}
    assert order[0] == first


def test_swapped_units_keep_areas_by_node(tmp_path):
    summary, lines = merged("swapped.spice", tmp_path)
    assert summary["devices_in"] == "3" and summary["instances_out"] == "1"
    (nodes, parameters), = instances(lines).values()
    assert nodes[:4] == ["on", "op", "dn", "vss"]
    assert parameters["m"] == "3" and parameters["mult"] == "3"
    assert float(parameters["ad"]) == pytest.approx(0.1, abs=1e-9)
    assert float(parameters["pd"]) == pytest.approx(0.9, abs=1e-9)
    assert float(parameters["as"]) == pytest.approx(0.3, abs=1e-9)
    assert float(parameters["ps"]) == pytest.approx(2.1, abs=1e-9)


def test_devices_that_differ_stay_apart(tmp_path):
    summary, lines = merged("distinct.spice", tmp_path)
    assert summary["devices_in"] == "7" and summary["instances_out"] == "7"
    for nodes, parameters in instances(lines).values():
        assert "m" not in parameters and "mult" not in parameters


@pytest.mark.parametrize("case, message", [
    ("unknown_line.spice", "unknown line"),
    ("missing_size.spice", "has no l"),
    ("truncated.spice", "has no w"),
    ("bad_value.spice", "cannot read the value"),
    ("missing_port.spice", "lacks the port(s) clk"),
    ("extra_port.spice", "not in slice: VSUBS"),
    ("no_subcircuit.spice", "outside the subcircuit"),
    ("empty.spice", "no subcircuit"),
    ("absent.spice", "cannot read"),
])
def test_bad_input_fails(tmp_path, case, message):
    output = tmp_path / "own.spice"
    result = run(case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()



def net_totals(path):
    sys.path.insert(0, str(ROOT / "scripts"))
    from net_report import junction_totals
    return {key: tuple(value) for key, value in junction_totals(path).items()}


@pytest.mark.parametrize("case", ["four_units.spice", "groups_3_5.spice", "swapped.spice",
                                  "symmetric.spice", "distinct.spice"])
def test_net_junction_totals_kept(tmp_path, case):
    merged(case, tmp_path)
    before = net_totals(CASES / case)
    after = net_totals(tmp_path / "own.spice")
    assert set(after) == set(before)
    for key, (area, perimeter) in before.items():
        assert after[key] == pytest.approx((area, perimeter), rel=1e-5), key


def test_symmetric_nets_stay_symmetric(tmp_path):
    summary, lines = merged("symmetric.spice", tmp_path)
    assert summary["devices_in"] == "10" and summary["instances_out"] == "4"
    totals = net_totals(tmp_path / "own.spice")
    assert totals["outp", "p"] == pytest.approx(totals["outn", "p"])
    assert totals["xpre_sp", "p"] == pytest.approx(totals["xpre_sn", "p"])
    assert totals["outp", "n"] == pytest.approx(totals["outn", "n"])
    assert totals["outp", "p"] == pytest.approx((0.522, 5.34))


def pruned(tmp_path, case="prune.spice", *options):
    output = tmp_path / "own.spice"
    result = run(case, output, "--prune", *options)
    assert result.returncode == 0, result.stderr
    summary = dict(line.split(" = ") for line in result.stdout.splitlines())
    capacitors = {}
    for line in output.read_text().splitlines():
        if line[:1] in ("C", "c"):
            name, first, second, value = line.split()
            capacitors[name] = (first, second, float(value.rstrip("f")) if value != "0" else 0.0)
    return summary, capacitors


def grounded(capacitors, net):
    return sum(value for first, second, value in capacitors.values()
               if {first, second} == {net, "vss"})


def test_prune_dummies_leave(tmp_path):
    summary, _ = pruned(tmp_path)
    assert summary["devices_in"] == "3"
    assert summary["dummies_removed"] == "2"
    assert summary["instances_out"] == "1"


def test_prune_small_coupling_moves_to_ground_on_both_nets(tmp_path):
    _, capacitors = pruned(tmp_path)
    assert "C0" not in capacitors and "C8" not in capacitors and "C6" not in capacitors
    # tb3 keeps its own 0.5 fF to ground and gains 0.09 fF from t3 and 0.04 fF from clk
    assert grounded(capacitors, "tb3") == pytest.approx(0.63)
    assert grounded(capacitors, "t3") == pytest.approx(0.09)
    assert grounded(capacitors, "clk") == pytest.approx(0.04)
    assert grounded(capacitors, "xlatch_on") == pytest.approx(0.03)
    assert grounded(capacitors, "xbankp_s6") == pytest.approx(0.03)


def test_prune_keeps_clock_couplings_into_the_latch(tmp_path):
    _, capacitors = pruned(tmp_path)
    assert capacitors["C1"] == ("xlatch_clkb", "xlatch_op", 0.09)
    assert capacitors["C5"] == ("xlatch_op", "clk", 0.05)
    assert capacitors["C7"] == ("q", "xlatch_qs", 0.01)
    assert capacitors["C4"] == ("tb3", "xbankp_s6", 0.2)


def test_prune_drops_zero_capacitors(tmp_path):
    summary, capacitors = pruned(tmp_path)
    assert "C2" not in capacitors
    assert summary["capacitors_in"] == "9"
    assert summary["capacitors"] == "9"
    assert summary["grounded_couplings"] == "3"
    assert float(summary["capacitance_in_ff"]) == pytest.approx(1.01)
    assert float(summary["capacitance_ff"]) == pytest.approx(1.17)


def net_capacitance(path):
    totals = {}
    for line in path.read_text().splitlines():
        if line[:1] in ("C", "c"):
            _, first, second, value = line.lower().split("$")[0].split()
            farads = float(value.rstrip("f")) if value != "0" else 0.0
            for net in {first, second} - {"vss"}:
                totals[net] = totals.get(net, 0.0) + farads
    return totals


@pytest.mark.parametrize("case", ["prune.spice", "four_units.spice", "symmetric.spice"])
def test_prune_keeps_every_net_total(tmp_path, case):
    pruned(tmp_path, case)
    before = net_capacitance(CASES / case)
    after = net_capacitance(tmp_path / "own.spice")
    assert set(after) == {net for net, value in before.items() if value > 0}
    for net, value in after.items():
        assert value == pytest.approx(before[net]), net


def test_prune_without_the_latch_or_preamplifier_fails(tmp_path):
    output = tmp_path / "own.spice"
    result = run("prune.spice", output, "--prune", "--schematic", str(CASES / "no_blocks.sp"))
    assert result.returncode != 0
    assert "no instance of latch or preamp" in result.stderr
    assert not output.exists()
