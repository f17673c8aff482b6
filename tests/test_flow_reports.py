"""Tests of the flow report reading."""
import shutil
from pathlib import Path

import pytest

import flow
from flow import FlowReportError

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_corner_slacks_reads_every_check_and_corner():
    slacks = flow.corner_slacks(text("corners_slow_worse.rpt"))
    assert slacks == {("setup", "slow"): 0.1836, ("hold", "slow"): 0.0624,
                      ("setup", "fast"): 0.6072, ("hold", "fast"): 0.0183}


def test_worst_slack_takes_the_slow_corner_when_it_is_worse():
    slacks = flow.corner_slacks(text("corners_slow_worse.rpt"))
    assert flow.worst_slack(slacks, "setup") == 0.1836
    assert flow.worst_slack(slacks, "hold") == 0.0183


def test_worst_slack_takes_the_fast_corner_when_it_is_worse():
    slacks = flow.corner_slacks(text("corners_fast_worse.rpt"))
    assert flow.worst_slack(slacks, "setup") == -0.0310
    assert flow.worst_slack(slacks, "hold") == -0.0045


def test_worst_slack_does_not_depend_on_the_corner_order():
    slacks = flow.corner_slacks(text("corners_fast_worse.rpt"))
    assert flow.worst_slack(slacks, "setup", ("fast", "slow")) == flow.worst_slack(slacks, "setup")


def test_a_missing_corner_raises():
    slacks = flow.corner_slacks(text("corners_no_fast_hold.rpt"))
    with pytest.raises(FlowReportError):
        flow.worst_slack(slacks, "hold")


@pytest.mark.parametrize("name", ["corners_garbled.rpt", "corners_stray_line.rpt"])
def test_a_garbled_corner_report_raises(name):
    with pytest.raises(FlowReportError):
        flow.corner_slacks(text(name))


def test_an_empty_corner_report_gives_no_slack():
    with pytest.raises(FlowReportError):
        flow.worst_slack(flow.corner_slacks(""), "setup")


def test_group_slacks_read_every_check_corner_and_group():
    slacks = flow.group_slacks(text("groups_slow_worse.rpt"))
    assert len(slacks) == 14
    assert slacks[("setup", "slow", "fb")] == 0.2410
    assert slacks[("hold", "fast", "asynchronous")] == 0.0950
    assert ("hold", "slow", "path_delay") not in slacks


def test_worst_group_slacks_take_the_worse_corner_of_each_group():
    corners = flow.corner_slacks(text("corners_slow_worse.rpt"))
    worst = flow.worst_group_slacks(flow.group_slacks(text("groups_slow_worse.rpt")), corners)
    assert worst[("setup", "fb")] == 0.2410
    assert worst[("hold", "fb")] == 0.0301
    assert worst[("setup", "ref")] == 0.1836
    assert worst[("setup", "path_delay")] == 0.3320
    assert ("hold", "path_delay") not in worst


def test_worst_group_slacks_when_the_fb_clock_is_worst():
    corners = flow.corner_slacks(text("corners_fast_worse.rpt"))
    worst = flow.worst_group_slacks(flow.group_slacks(text("groups_fast_worse.rpt")), corners)
    assert worst[("setup", "fb")] == -0.0310
    assert worst[("hold", "fb")] == -0.0045
    assert ("setup", "asynchronous") not in worst


@pytest.mark.parametrize("name", ["groups_no_fb.rpt", "groups_no_fast_fb_hold.rpt", "groups_one_corner.rpt",
                                  "groups_disagree.rpt"])
def test_an_incomplete_group_report_raises(name):
    corners = flow.corner_slacks(text("corners_slow_worse.rpt"))
    with pytest.raises(FlowReportError):
        flow.worst_group_slacks(flow.group_slacks(text(name)), corners)


@pytest.mark.parametrize("name", ["groups_garbled.rpt", "groups_stray_line.rpt", "groups_doubled.rpt"])
def test_a_garbled_group_report_raises(name):
    with pytest.raises(FlowReportError):
        flow.group_slacks(text(name))


def test_an_empty_group_report_raises():
    corners = flow.corner_slacks(text("corners_slow_worse.rpt"))
    with pytest.raises(FlowReportError):
        flow.worst_group_slacks(flow.group_slacks(""), corners)


def test_route_violations_reads_the_last_iteration():
    assert flow.route_violations(text("route_clean.log"), "") == 0


def test_route_violations_left_agree_with_the_drc_report():
    assert flow.route_violations(text("route_left.log"), text("route_left_drc.rpt")) == 2


def test_route_violations_that_disagree_with_the_drc_report_raise():
    with pytest.raises(FlowReportError):
        flow.route_violations(text("route_clean.log"), text("route_left_drc.rpt"))


def test_a_route_log_without_a_count_raises():
    with pytest.raises(FlowReportError):
        flow.route_violations(text("route_no_count.log"), "")


def test_area_and_cells_from_the_final_report():
    report = text("final_report.log")
    assert flow.design_area(report) == (470.0, 46.0)
    usage = flow.cell_usage(report)
    assert usage["Sequential cell"] == 393
    assert flow.cell_count(usage) == 9864 - 5545 - 296


def test_a_final_report_without_area_raises():
    with pytest.raises(FlowReportError):
        flow.design_area(text("final_report_no_area.log"))


def test_a_final_report_without_cell_usage_raises():
    with pytest.raises(FlowReportError):
        flow.cell_usage("Design area 470 um^2 46% utilization.\n")


def test_logic_power_is_the_total_in_milliwatts():
    assert flow.logic_power(text("power_typical.rpt")) == pytest.approx(0.464, abs=1e-9)


def test_power_table_reads_every_group():
    table = flow.power_table(text("power_typical.rpt"))
    assert table["Clock"] == (9.08e-05, 7.99e-05, 3.02e-08, 1.71e-04)
    assert table["Sequential"][2] == 7.25e-08 and table["Pad"] == (0.0, 0.0, 0.0, 0.0)


@pytest.mark.parametrize("name", ["power_garbled.rpt", "power_group_doubled.rpt", "power_no_total.rpt",
                                  "power_other_unit.rpt", "power_cut.rpt"])
def test_a_garbled_power_report_raises(name):
    with pytest.raises(FlowReportError):
        flow.logic_power(text(name))


@pytest.mark.parametrize("old, new", [
    ("2.71e-04   1.93e-04   4.17e-07   4.64e-04", "2.71e-04   1.93e-04   4.17e-07   9.28e-04"),
    ("1.11e-04   6.89e-06   7.25e-08   1.18e-04", "1.18e-04   6.89e-06   7.25e-08   1.11e-04"),
    ("6.84e-05   1.06e-04   3.15e-07   1.75e-04", "6.84e-05  -1.06e-04   3.15e-07   1.75e-04"),
])
def test_a_power_total_that_does_not_add_up_raises(old, new):
    report = text("power_typical.rpt")
    assert old in report
    with pytest.raises(FlowReportError):
        flow.logic_power(report.replace(old, new))


def test_an_empty_power_report_raises():
    with pytest.raises(FlowReportError):
        flow.logic_power("")


def make_run(folder, corners="corners_slow_worse.rpt", groups="groups_slow_worse.rpt"):
    """Lay out a finished run folder from the case files."""
    reports = folder.joinpath("reports", *flow.STAGE)
    logs = folder.joinpath("logs", *flow.STAGE)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / corners, reports / "7_corners.rpt")
    shutil.copy(CASES / groups, reports / "7_groups.rpt")
    shutil.copy(CASES / "route_clean.log", logs / "5_2_route.log")
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "final_report.log", logs / "6_report.log")
    shutil.copy(CASES / "power_typical.rpt", reports / "7_power.rpt")
    return reports, logs


def test_figures_of_a_finished_run(tmp_path):
    make_run(tmp_path, "corners_fast_worse.rpt", "groups_fast_worse.rpt")
    found = flow.figures(tmp_path)
    assert found["setup_slack_ns"] == -0.0310
    assert found["hold_slack_ns"] == -0.0045
    assert found["route_violations"] == 0
    assert found["cells"] == 4023
    assert found["area_um2"] == 470.0
    assert found["hold_slack_slow_ns"] == -0.0045
    assert found["logic_power_mw"] == pytest.approx(0.464, abs=1e-9)
    assert found["setup_slack_fb_ns"] == -0.0310
    assert found["hold_slack_ref_ns"] == 0.0220
    assert found["setup_slack_path_delay_ns"] == 1.1000


def test_figures_of_a_run_whose_groups_disagree_with_its_corners_raise(tmp_path):
    make_run(tmp_path, "corners_fast_worse.rpt", "groups_slow_worse.rpt")
    with pytest.raises(FlowReportError):
        flow.figures(tmp_path)


@pytest.mark.parametrize("missing", ["7_corners.rpt", "7_groups.rpt", "5_route_drc.rpt", "5_2_route.log",
                                     "6_report.log", "7_power.rpt"])
def test_a_missing_report_raises(tmp_path, missing):
    reports, logs = make_run(tmp_path)
    for folder in (reports, logs):
        if (folder / missing).exists():
            (folder / missing).unlink()
    with pytest.raises(FlowReportError):
        flow.figures(tmp_path)
