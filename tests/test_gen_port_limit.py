import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import gen_port_limit  # noqa: E402


def instance_nodes(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("xwide"))
    words = lines[start].split()[1:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    assert words[-1] == "wide"
    return words[:-1]


def test_clash_at_100():
    text = gen_port_limit.deck("clash", 127, 100, "vdd", True, False)
    nodes = instance_nodes(text)
    assert len(nodes) == 127
    assert nodes[99] == "vdd" and nodes.count("vdd") == 1
    assert nodes[98] == "n99" and nodes[100] == "n101"
    assert ".param vdd=1.8" in text.splitlines()
    assert sum(line.startswith("rfeed") for line in text.splitlines()) == 127
    assert "r100 p100 0 1000" in text.splitlines()
    assert "rfeed100 vdd feed 1000" in text.splitlines()
    assert "let level = v(vdd)" in text.splitlines()
    assert "let joined = -i(vfeed) * 1000" in text.splitlines()
    assert "set num_threads=1" in text.splitlines()
    assert "listing e" in text.splitlines()


def test_wrapped_matches_one_line():
    single = instance_nodes(gen_port_limit.deck("a", 127, 100, "vdd", True, False))
    wrapped_text = gen_port_limit.deck("a", 127, 100, "vdd", True, True)
    assert instance_nodes(wrapped_text) == single
    assert max(len(line.split()) for line in wrapped_text.splitlines() if line.startswith("+")) == 11


def test_plain_and_no_param():
    plain = gen_port_limit.deck("plain", 98, None, None, False, False)
    assert instance_nodes(plain) == [f"n{k}" for k in range(1, 99)]
    assert not any(line.startswith(".param") for line in plain.splitlines())
    first = instance_nodes(gen_port_limit.deck("first", 127, 1, "vdd", True, False))
    last = instance_nodes(gen_port_limit.deck("last", 127, 127, "vdd", True, False))
    assert first[0] == "vdd" and last[-1] == "vdd" and first[-1] == "n127" and last[0] == "n1"


def test_folder(tmp_path):
    assert gen_port_limit.main([str(tmp_path / "hsa"), "--mode", "hsa"]) == 0
    assert (tmp_path / "hsa" / ".spiceinit").read_text() == "set num_threads=1\nset ngbehavior=hsa\n"
    assert gen_port_limit.main([str(tmp_path / "default")]) == 0
    assert "ngbehavior" not in (tmp_path / "default" / ".spiceinit").read_text()
    assert sorted(path.stem for path in (tmp_path / "hsa").glob("*.sp")) \
        == sorted(case[0] for case in gen_port_limit.CASES)


def test_other_name():
    text = gen_port_limit.deck("vref", 127, 100, "vref", True, False)
    assert instance_nodes(text)[99] == "vref"
    assert ".param vref=1.8" in text.splitlines() and ".param vdd=1.8" not in text.splitlines()
    assert "node vref (a .param) at position 100" in text


@pytest.mark.parametrize("ports, position, node", [(98, 100, "vdd"), (127, 0, "vdd"), (0, None, None),
                                                   (127, 100, ""), (127, 100, "n5")])
def test_bad_case(ports, position, node):
    with pytest.raises(ValueError):
        gen_port_limit.deck("bad", ports, position, node, True, False)


def test_bad_mode(tmp_path):
    with pytest.raises(SystemExit):
        gen_port_limit.main([str(tmp_path), "--mode", "spectre"])
    with pytest.raises(ValueError):
        gen_port_limit.write(tmp_path, "spectre")


def test_unwritable_folder(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert gen_port_limit.main([str(blocker / "runs")]) == 2
