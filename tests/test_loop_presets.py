"""Tests of the nodes that the loop run presets."""
import importlib.util
from pathlib import Path

import pytest

from ingra.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
loop_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_bench)

FILTER = """.subckt filter cp vctrl mid hold wide preset trim vdd vss
Rzero cp mid 1k
Czero_fixed c1 vss 15p
Cshunt_fixed cp vss 1p
Cpole_fixed vctrl vss 0.4p
Cpole_held pole_held vss 2.8p
.ends
"""
FOLLOWER = """.subckt follower vin tap0 tap1 hold ifollow vdd vss
Rbeta_bottom sense beta 750
Cbeta beta vss 2.27p
.ends
"""


class Setup:
    def __init__(self, path):
        self.netlist = path


def nodes_of(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return loop_bench.filter_nodes(Setup(path))


def test_presets_hold_the_filter_and_the_follower_copy(tmp_path):
    print("reading the preset nodes of a filter and follower")
    nodes = nodes_of(tmp_path, FILTER + FOLLOWER)
    assert nodes == sorted(["xpll.cp", "vctrl", "xpll.hold", "xpll.xfilter.c1", "xpll.xfilter.pole_held",
                            "xpll.xfollower.beta"])


def test_follower_without_its_copy_fails(tmp_path):
    print("refusing a follower with no capacitor on beta")
    with pytest.raises(MeasureError, match="beta"):
        nodes_of(tmp_path, FILTER + FOLLOWER.replace("Cbeta beta vss 2.27p\n", ""))


def test_missing_follower_fails(tmp_path):
    print("refusing a netlist with no follower")
    with pytest.raises(MeasureError):
        nodes_of(tmp_path, FILTER)
