"""Tests of the readers of the tables that signoff sim leaves."""
import pytest

from ingra import sweeps

VALUES = """row,where,value,unit,netlist
margin_lock,slow wire_cap=3e-16,40.64,deg,configured
margin_lock,fast wire_cap=3e-16,47.7,deg,configured
"""
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| margin_lock | at least 40 | 40.64 | deg | slow wire_cap=3e-16 | 40.64 | 47.7 | met on the schematic |
| range_low | at most 3.5 | 3.6 | GHz | slow temp=-40.0 | 2.1 | 3.6 | missed |
"""


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = sweeps.read_values(path)
    assert values == {("margin_lock", "slow"): 40.64, ("margin_lock", "fast"): 47.7}


def test_table_rows(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = sweeps.read_table(path)
    assert [row["Row"] for row in rows] == ["margin_lock", "range_low"]
    assert rows[1]["Status"] == "missed" and rows[1]["Worst"] == "3.6"


@pytest.mark.parametrize("text", ["", "row,where,value\n", "row,where,value\nmargin_lock,slow,forty\n",
                                  "row,where,value\nmargin_lock,,40\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_values(path)


@pytest.mark.parametrize("text", ["", TABLE.replace("| Status |", "| State |", 1),
                                  TABLE.replace("| met on the schematic |", "|", 1), TABLE.splitlines()[0]])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_table(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_values(tmp_path / "values.csv")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_table(tmp_path / "table.md")
