"""Tests of the pump bench's detector start from its seed's state and its check against the lead cycle."""
from types import SimpleNamespace

import numpy as np
import pytest

import pump
from ingra.measure import MeasureError

DETECTOR = """* detector
.subckt pfd ref fb m0 m1 up upb dn dnb near vdd vss
Narm1 arm refb a1 vss nmos_slvt l=20n nfin=2 $ stacked
Narm2 a1 rstb vss vss nmos_slvt l=20n nfin=2 $ stacked
Nkeep near nearb vdd vdd pmos_lvt l=40n nfin=1
+ $ continued
Cw_a1 a1 vss {wire_cap}
.ends
"""


def test_detector_nodes_are_its_own_and_near(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(DETECTOR)
    nodes = pump.detector_nodes(SimpleNamespace(netlist=path))
    assert nodes == ["near", "xpfd.a1", "xpfd.arm", "xpfd.nearb", "xpfd.refb", "xpfd.rstb"]


def test_detector_nodes_need_the_detector(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(DETECTOR.replace("pfd", "other"))
    with pytest.raises(MeasureError):
        pump.detector_nodes(SimpleNamespace(netlist=path))


def test_hold_lines_hold_each_node_at_its_state_source_before_the_transient():
    lines = pump.hold_lines(["near", "xpfd.a1"])
    assert lines[0] == "Vstate0 state0 0 0"
    assert lines[3].startswith("Bstate1 xpfd.a1 0 i = time > 0 ? 0 : ")
    assert lines[3].endswith("*(v(xpfd.a1) - v(state1))")


def test_state_lines_follow_the_node_order():
    nodes = ["near", "xpfd.a1"]
    assert pump.state_lines(nodes, {"xpfd.a1": 0.0123, "near": 0.7}) == [
        "alter vstate0 dc = 0.7", "alter vstate1 dc = 0.0123"]
    with pytest.raises(MeasureError):
        pump.state_lines(nodes, {"near": 0.7})


def result(code, seed, zero, lead=0):
    case = pump.Case(0.25, code, seed, lead=lead)
    return pump.Result(case, np.zeros(2), np.zeros(2), 0.0, zero)


@pytest.mark.parametrize("change", [0.08e-12, -0.08e-12])
def test_start_check_passes_a_small_change_either_way(change):
    trials = [result(0, 1, -12.6e-12, 1), result(31, 2, -5.2e-12, 1)]
    forced = [result(0, 1, -12.6e-12 + change), result(31, 2, -5.2e-12), result(0, 2, -15.0e-12)]
    assert pump.start_check(trials, forced) == pytest.approx(abs(change))


@pytest.mark.parametrize("change", [0.12e-12, -0.12e-12])
def test_start_check_refuses_a_large_change_either_way(change):
    trials = [result(0, 1, -12.6e-12, 1), result(31, 2, -5.2e-12, 1)]
    forced = [result(0, 1, -12.6e-12), result(31, 2, -5.2e-12 + change)]
    with pytest.raises(MeasureError):
        pump.start_check(trials, forced)


def test_start_check_needs_both_zeros():
    trials = [result(0, 1, -12.6e-12, 1)]
    with pytest.raises(MeasureError):
        pump.start_check(trials, [result(0, 2, -12.6e-12)])
    with pytest.raises(MeasureError):
        pump.start_check(trials, [result(0, 1, None)])
    with pytest.raises(MeasureError):
        pump.start_check([result(0, 1, None, 1)], [result(0, 1, -12.6e-12)])
