import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model", "scripts"))
import model_param_table as table_script  # noqa: E402
from model_param_table import TableError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model_param_table")


def row(text, name):
    for line in text.splitlines():
        if line.startswith(f"| {name} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row {name}")


def test_known_answer():
    text = table_script.table(os.path.join(CASES, "good"))
    assert row(text, "Ladder, sum of the 16 segments")[2:] == ["1000.0"] * 3
    assert row(text, "Tap 1 and tap 15, 0.8 and 1.0 V behind 50 ohm")[2:] == ["0.8205 / 0.9795"] * 3
    assert row(text, "Balance at code value 0 and 71, conversion")[2:] == ["+45.00 / -45.00"] * 3
    assert row(text, "Balance at code value 35, calibration and conversion")[2:] == ["+1.234 / +0.634"] * 3
    low, high = (float(value) for value in row(text, "Smallest and largest step of the balance")[2].split("/"))
    assert low == pytest.approx(1.2676, abs=2e-3) and high == pytest.approx(1.2676, abs=2e-3)
    assert row(text, "Input-referred noise (noise_rms)")[2:] == ["200.0"] * 3
    assert row(text, "Raw offset spread (offset_sigma)")[2:] == ["3.000"] * 3
    assert text.startswith(table_script.BEGIN) and text.endswith(table_script.END)


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "swapped"])
def test_bad_folders_fail(case):
    with pytest.raises(TableError):
        table_script.table(os.path.join(CASES, case))


def test_replace_keeps_the_rest():
    document = f"head\n{table_script.BEGIN}\nold\n{table_script.END}\ntail\n"
    out = table_script.replace(document, f"{table_script.BEGIN}\nnew\n{table_script.END}")
    assert out == f"head\n{table_script.BEGIN}\nnew\n{table_script.END}\ntail\n"


@pytest.mark.parametrize("document", [
    "no markers\n",
    f"{table_script.END}\n{table_script.BEGIN}\n",
    f"{table_script.BEGIN}\n{table_script.BEGIN}\n{table_script.END}\n",
])
def test_replace_needs_one_pair_in_order(document):
    with pytest.raises(TableError):
        table_script.replace(document, "x")
