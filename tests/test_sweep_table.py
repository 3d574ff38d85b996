import sys
from pathlib import Path

import pytest

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sweep_table  # noqa: E402

VALUES = CASES / "sweep" / "values.csv"
ROW = "phase_spread_uncompensated"


def test_worst_corner_of_each_setting():
    lines = sweep_table.worst_by_setting(sweep_table.read_values(VALUES, [ROW]), ROW, "max")
    assert lines[0] == "| Setting | ss_hot | tt | Worst |"
    # the worst corner is tt for one setting and ss_hot for the other
    assert lines[2] == "| lm1=1n lm2=0.8n | 1.500 | 2.500 | 2.500 |"
    assert lines[3] == "| lm1=1n lm2=1.2n | 3.500 | 1.000 | 3.500 |"


def test_worst_as_lowest():
    lines = sweep_table.worst_by_setting(sweep_table.read_values(VALUES, [ROW]), ROW, "min")
    assert lines[2].endswith("| 1.500 |") and lines[3].endswith("| 1.000 |")


def test_corner_table():
    lines = sweep_table.corner_table(sweep_table.read_values(VALUES, ["gain_max"]), ["gain_max"])
    assert lines[2:] == ["| ss_hot | 15.500 |", "| tt | 20.000 |"]


def test_missing_row_fails():
    with pytest.raises(ValueError):
        sweep_table.read_values(VALUES, ["phase_spread"])


@pytest.mark.parametrize("text", ["nan", "", "1.2.3"])
def test_garbled_value_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace(",2.5,", f",{text},"))
    with pytest.raises(ValueError):
        sweep_table.read_values(path, [ROW])


def test_setting_without_every_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in VALUES.read_text().splitlines() if "ss_hot lm1=1n lm2=1.2n" not in line))
    with pytest.raises(ValueError):
        sweep_table.worst_by_setting(sweep_table.read_values(path, [ROW]), ROW, "max")
