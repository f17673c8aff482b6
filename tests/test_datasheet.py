"""Tests of the datasheet tables made from a run's values."""
import pytest

import datasheet

ROWS = [
    {"name": "phase_error", "figure": "pump.phase_error_ps", "max": 25, "unit": "ps", "about": "Static phase error"},
    {"name": "margin_lock", "figure": "model.pm_lock_deg", "min": 40, "unit": "deg", "about": "Lock margin"},
    {"name": "power", "figure": "loop.power_mw", "max": 15, "unit": "mW", "corners": ["tt"], "about": "Power"},
    {"name": "spur", "figure": "pump.spur_dbc", "max": -35, "unit": "dBc", "stretch": True, "about": "Spur"},
]


def rows_of(lines):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]]
            for line in lines[2:]}


def test_values_limits_and_sources():
    values = {("phase_error", "slow"): 15.91, ("margin_lock", "slow"): 39.9, ("spur", "slow"): -90.0}
    found = rows_of(datasheet.table(ROWS, values, {}, "slow"))
    assert found["phase_error"][3:6] == ["15.91 ps", "met", "schematic, pump bench"]
    assert found["margin_lock"][3:6] == ["39.9 deg", "missed", "model, model bench"]
    assert found["spur"][4] == "met (stretch)"
    assert found["phase_error"][2] == "≤ 25 ps" and found["margin_lock"][2] == "≥ 40 deg"


def test_typical_only_rows_stay_out_of_other_corners():
    values = {("phase_error", "fast"): 13.0, ("margin_lock", "fast"): 47.0, ("spur", "fast"): -91.0,
              ("power", "tt"): 1.36}
    assert "power" not in rows_of(datasheet.table(ROWS, values, {}, "fast"))
    values.update({("phase_error", "tt"): 15.0, ("margin_lock", "tt"): 45.0, ("spur", "tt"): -97.0})
    assert rows_of(datasheet.table(ROWS, values, {}, "tt"))["power"][3] == "1.36 mW"


def test_bounds_at_both_edges():
    assert datasheet.judge({"min": 40}, 40.0) and not datasheet.judge({"min": 40}, 39.99)
    assert datasheet.judge({"max": 25}, 25.0) and not datasheet.judge({"max": 25}, 25.01)
    assert not datasheet.judge({"min": 3.2, "max": 4.8}, 4.9) and not datasheet.judge({"min": 3.2, "max": 4.8}, 3.1)


def test_missing_value_needs_a_pending_row():
    values = {("phase_error", "tt"): 15.0, ("spur", "tt"): -97.0, ("power", "tt"): 1.36}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(ROWS, values, {}, "tt")
    found = rows_of(datasheet.table(ROWS, values, {"margin_lock": "not built"}, "tt"))
    assert found["margin_lock"][3:5] == ["not measured", "pending: not built"]


def test_unknown_bench_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source({"name": "other", "figure": "nobench.x"})


def test_rewrite_keeps_the_text_around(tmp_path):
    path = tmp_path / "sheet.md"
    path.write_text(f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n")
    datasheet.rewrite(path, [datasheet.BEGIN, "new", datasheet.END])
    assert path.read_text() == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"
    path.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rewrite(path, ["x"])


def test_pending_rows_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# rows\ningra:spec:jitter   the bench is not built\nflow   not built\n")
    assert datasheet.read_pending(path) == {"jitter": "the bench is not built"}
