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


def test_logic_power_follows_the_power_row_at_typical_only():
    values = {("phase_error", "tt"): 15.0, ("margin_lock", "tt"): 45.0, ("spur", "tt"): -97.0,
              ("power", "tt"): 1.36}
    lines = datasheet.table(ROWS, values, {}, "tt", 0.464)
    names = [line.split("|")[1].strip() for line in lines[2:]]
    assert names == ["phase_error", "margin_lock", "power", "logic_power", "spur"]
    found = rows_of(lines)
    assert found["power"][3:6] == ["1.36 mW", "met", "schematic, loop bench"]
    assert found["logic_power"][2:6] == ["none", "0.464 mW", "not judged", "routed layout of the logic, flow bench"]
    slow = {("phase_error", "slow"): 15.0, ("margin_lock", "slow"): 45.0, ("spur", "slow"): -97.0}
    assert "logic_power" not in rows_of(datasheet.table(ROWS, slow, {}, "slow"))


def test_logic_power_without_a_power_row_fails():
    values = {("phase_error", "slow"): 15.0, ("margin_lock", "slow"): 45.0, ("spur", "slow"): -97.0}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(ROWS, values, {}, "slow", 0.464)


def test_logic_power_read_from_the_flow_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("[flow] 26.10 CPU minutes in the flow\nsetup_slack_ns = 0.2079\nlogic_power_mw = 0.4640\n"
                    "cpu_minutes = 26.1\n")
    assert datasheet.read_logic_power(path) == 0.464


@pytest.mark.parametrize("text", ["setup_slack_ns = 0.2079\n", "logic_power_mw = 0.46O\n",
                                  "logic_power_mw = 0.464\nlogic_power_mw = 0.464\n", "logic_power_mw = 0\n",
                                  "logic_power_mw = -0.464\n", "logic_power_mw = nan\n",
                                  "logic_power_mw = inf\n"])
def test_a_flow_log_without_one_good_logic_power_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_logic_power(path)


def test_a_missing_flow_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_logic_power(tmp_path / "command.log")


def test_headline_takes_the_worst_corner_in_both_orders():
    values = {("phase_error", "tt"): 15.0, ("phase_error", "slow"): 15.9, ("phase_error", "fast"): 13.8,
              ("margin_lock", "tt"): 46.8, ("margin_lock", "slow"): 43.4, ("margin_lock", "fast"): 49.0}
    lines = datasheet.headline(ROWS, values, "a run", ["phase_error", "margin_lock"])
    found = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]]
             for line in lines if line.startswith("| ") and "---" not in line and "Row" not in line}
    assert found["Static phase error"][1:4] == ["≤ 25 ps", "15.9 ps", "slow"]
    assert found["Lock margin"][1:4] == ["≥ 40 deg", "43.4 deg", "slow"]
    reordered = dict(reversed(list(values.items())))
    assert datasheet.headline(ROWS, reordered, "a run", ["phase_error", "margin_lock"]) == lines


def test_headline_of_a_row_with_both_limits_takes_the_nearer_edge():
    row = {"name": "bw", "figure": "model.bw_lock_mhz", "min": 3.2, "max": 4.8, "unit": "MHz", "about": "Bandwidth"}
    lines = datasheet.headline([row], {("bw", "tt"): 4.5, ("bw", "slow"): 3.6}, "a run", ["bw"])
    assert "| 4.5 MHz | tt |" in lines[-3]


def test_headline_without_a_value_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.headline(ROWS, {("phase_error", "tt"): 15.0}, "a run", ["phase_error", "margin_lock"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.headline(ROWS, {("phase_error", "tt"): 15.0}, "a run", ["nothing"])


def test_project_rows_join_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "duty"\nfigure = "duty.error_pct"\nmax = 3\nabout = "Duty error"\n')
    project = tmp_path / "project.toml"
    project.write_text('[[spec]]\nname = "duty_margin"\nfigure = "duty.loop_margin_deg"\nmin = 45\n'
                       'about = "Duty loop margin"\n')
    rows = datasheet.read_limits(limits, project)
    assert [row["name"] for row in rows] == ["duty", "duty_margin"]
    assert rows[1]["about"] == "Duty loop margin (project row)"
    project.write_text('[[spec]]\nname = "duty"\nfigure = "duty.error_pct"\nmax = 3\nabout = "Again"\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_limits(limits, project)
