#!/usr/bin/env python3
"""INGRA logic flow bench."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGE = ("asap7", "ingra_logic", "base")
CORNERS = ("slow", "fast")

SLACK = re.compile(r"^(setup|hold)_(\w+)_ns = (\S+)$", re.MULTILINE)
GROUP_SLACK = re.compile(r"^(setup|hold)_(slow|fast)_(\w+)_ns = (\S+)$")
CLOCKS = ("ref", "fb")
# The corner report prints four decimals
SLACK_ROUNDING = 1e-4
VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.$", re.MULTILINE)
USAGE_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\S+)\s*$")
PHYSICAL = ("Fill cell", "Tap cell")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_HEADER = (re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$"),
                re.compile(r"^Power\s+Power\s+Power\s+Power \(Watts\)$"))
POWER_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%$")
POWER_SHARES = re.compile(r"^(\S+)%\s+(\S+)%\s+(\S+)%$")
# report_power prints three significant digits
POWER_ROUNDING = 0.015


class FlowReportError(RuntimeError):
    """A flow report that is missing, incomplete or unreadable."""


def log(message):
    print(f"[flow] {message}", file=sys.stderr, flush=True)


def number(text, what):
    try:
        return float(text)
    except ValueError as error:
        raise FlowReportError(f"{what}: '{text}' is not a number") from error


def corner_slacks(text):
    """Worst slack of each check and corner from 7_corners.rpt, in ns."""
    slacks = {}
    for check, corner, value in SLACK.findall(text):
        slacks[(check, corner)] = number(value, f"{check} slack at {corner}")
    for line in text.splitlines():
        if line.strip() and not SLACK.match(line):
            raise FlowReportError(f"corner report: unread line '{line.strip()}'")
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    """Worst slack of one check over the corners; a missing corner raises."""
    missing = [corner for corner in corners if (check, corner) not in slacks]
    if missing:
        raise FlowReportError(f"no {check} slack for {', '.join(missing)}")
    return min(slacks[(check, corner)] for corner in corners)


def group_slacks(text):
    """Worst slack of each check, corner and path group from 7_groups.rpt, in ns."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = GROUP_SLACK.match(line.strip())
        if not match:
            raise FlowReportError(f"group report: unread line '{line.strip()}'")
        check, corner, group, value = match.groups()
        if (check, corner, group) in slacks:
            raise FlowReportError(f"group report: {check} slack of {group} at {corner} given twice")
        slacks[(check, corner, group)] = number(value, f"{check} slack of {group} at {corner}")
    return slacks


def worst_group_slacks(slacks, corner_slacks_found):
    """Worst slack of each path group over the corners, checked against the corner report.

    Every clock must have both checks at both corners, every other group must
    have a check at both corners or at neither, and the worst group at each
    corner must agree with the corner's own worst slack.
    """
    groups = sorted({group for _, _, group in slacks})
    for clock in CLOCKS:
        if clock not in groups:
            raise FlowReportError(f"group report: no paths of clock {clock}")
    worst = {}
    for group in groups:
        for check in ("setup", "hold"):
            found = [corner for corner in CORNERS if (check, corner, group) in slacks]
            if not found and group not in CLOCKS:
                continue
            if len(found) != len(CORNERS):
                missing = [corner for corner in CORNERS if corner not in found]
                raise FlowReportError(f"group report: no {check} slack of {group} at {', '.join(missing)}")
            worst[(check, group)] = min(slacks[(check, corner, group)] for corner in CORNERS)
    for check in ("setup", "hold"):
        for corner in CORNERS:
            groups_worst = min((value for (each_check, each_corner, _), value in slacks.items()
                                if each_check == check and each_corner == corner), default=None)
            overall = worst_slack(corner_slacks_found, check, (corner,))
            if groups_worst is None or abs(groups_worst - overall) > SLACK_ROUNDING:
                raise FlowReportError(f"group report: worst {check} slack at {corner} is {groups_worst}, "
                                      f"the corner report gives {overall}")
    return worst


def route_violations(route_log, drc_report):
    """Violations left by the detailed router: the last count of its log, checked against its DRC report."""
    counts = VIOLATIONS.findall(route_log)
    if not counts:
        raise FlowReportError("the route log holds no violation count")
    count = number(counts[-1], "violations in the route log")
    if count != int(count) or count < 0:
        raise FlowReportError(f"violations in the route log: {counts[-1]} is not a count")
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != count:
        raise FlowReportError(f"the route log ends at {int(count)} violations, its DRC report lists {listed}")
    return int(count)


def design_area(report_log):
    """Cell area in um2 and utilisation in percent from the final report's log."""
    found = AREA.findall(report_log)
    if not found:
        raise FlowReportError("the final report holds no design area")
    area, utilisation = found[-1]
    return number(area, "design area"), number(utilisation, "utilisation")


def cell_usage(report_log):
    """Count of each cell type in the last table of report_cell_usage."""
    start = report_log.rfind("Cell type report:")
    if start < 0:
        raise FlowReportError("the final report holds no cell usage")
    usage = {}
    for line in report_log[start:].splitlines()[1:]:
        match = USAGE_ROW.match(line)
        if not match:
            break
        usage[match.group(1)] = int(match.group(2))
    if "Total" not in usage:
        raise FlowReportError("the cell usage table has no total")
    return usage


def cell_count(usage):
    """Cells that carry logic or clock: the total without fill and tap cells."""
    return usage["Total"] - sum(usage.get(kind, 0) for kind in PHYSICAL)


def registers(usage):
    if "Sequential cell" not in usage:
        raise FlowReportError("the cell usage table has no sequential cells")
    return usage["Sequential cell"]


def power_table(text):
    """{group: (internal, switching, leakage, total)} in W from report_power, Total included."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or not all(pattern.match(line) for pattern, line in zip(POWER_HEADER, lines)):
        raise FlowReportError("power report: no report_power header in watts")
    table = {}
    for line in lines[2:]:
        if set(line) == {"-"} or POWER_SHARES.match(line):
            continue
        match = POWER_ROW.match(line)
        if not match:
            raise FlowReportError(f"power report: unread line '{line}'")
        group = match.group(1)
        if group in table or group not in POWER_GROUPS + ("Total",):
            raise FlowReportError(f"power report: unexpected row '{group}'")
        table[group] = tuple(number(value, f"{group} power") for value in match.groups()[1:5])
    missing = [group for group in POWER_GROUPS + ("Total",) if group not in table]
    if missing:
        raise FlowReportError(f"power report: no row for {', '.join(missing)}")
    return table


def close(value, parts):
    return abs(value - sum(parts)) <= POWER_ROUNDING * max(abs(value), 1e-12)


def logic_power(text):
    """Total power of the routed logic in mW, checked against its groups and components."""
    table = power_table(text)
    for group, row in table.items():
        if any(value < 0 for value in row) or not close(row[3], row[:3]):
            raise FlowReportError(f"power report: {group} row does not add up")
    for column in range(4):
        if not close(table["Total"][column], [table[group][column] for group in POWER_GROUPS]):
            raise FlowReportError("power report: the groups do not add up to the total")
    if table["Total"][3] <= 0:
        raise FlowReportError("power report: no power")
    return table["Total"][3] * 1e3


def read(path):
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(folder):
    """Run the flow script from scratch in folder, echoing its stages; return the exit status."""
    if folder == ROOT or folder in ROOT.parents:
        raise SystemExit(f"[flow] {folder} holds the project, so it can't be a run folder")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    log(f"running {SCRIPT.relative_to(ROOT)} in {folder}")
    with open(folder / "flow.log", "w") as record:
        process = subprocess.Popen([str(SCRIPT), str(folder)], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            record.write(line)
            if line.startswith("Running ") or "Elapsed time" in line:
                log(line.rstrip())
        return process.wait()


def figures(folder):
    """Every figure of a finished run folder."""
    reports = folder.joinpath("reports", *STAGE)
    logs = folder.joinpath("logs", *STAGE)
    slacks = corner_slacks(read(reports / "7_corners.rpt"))
    groups = worst_group_slacks(group_slacks(read(reports / "7_groups.rpt")), slacks)
    final = read(logs / "6_report.log")
    area, utilisation = design_area(final)
    usage = cell_usage(final)
    found = {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "route_violations": route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt")),
        "cells": cell_count(usage),
        "registers": registers(usage),
        "area_um2": area,
        "utilisation_pct": utilisation,
        "logic_power_mw": logic_power(read(reports / "7_power.rpt")),
    }
    for corner in CORNERS:
        for check in ("setup", "hold"):
            found[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)]
    for (check, group), value in sorted(groups.items(), key=lambda item: (item[0][1], item[0][0] == "hold")):
        found[f"{check}_slack_{group}_ns"] = value
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR/flow or build/flow)")
    args = parser.parse_args()
    if args.folder:
        folder = args.folder.resolve()
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        folder = ROOT / "build" / "flow"

    # run the flow
    status = run_flow(folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (cpu.ru_utime + cpu.ru_stime) / 60
    log(f"{minutes:.2f} CPU minutes in the flow")
    if status != 0:
        for line in (folder / "flow.log").read_text(errors="replace").splitlines()[-15:]:
            log(f"  {line}")
        log(f"the flow failed (exit {status}), see {folder / 'flow.log'}")
        return 1

    # read its reports
    try:
        found = figures(folder)
    except FlowReportError as error:
        log(f"unreadable flow report: {error}")
        return 1
    found["cpu_minutes"] = minutes
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
