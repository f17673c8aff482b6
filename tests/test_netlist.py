"""Tests of the netlist reader and the threshold offsets."""
import math
from pathlib import Path

import numpy as np
import pytest

from ingra import netlist

ROOT = Path(__file__).resolve().parents[1]
CELL = """* two cells
.subckt first a b vdd vss
* mirror
Nleft a a vss vss nmos_lvt l=40n nfin=4 $ four fins
Nright b a vss vss nmos_lvt
+ l=40n nfin=16 $ continued line
Cload b vss {10f*cap_scale}
Cw_a a vss {wire_cap}
.ends
.subckt second x vss
Nonly x x vss vss nmos_lvt l=20n nfin=1
.ends
"""


def test_transistors_in_order_with_fins():
    assert netlist.transistors(CELL, "first") == [("nleft", 4), ("nright", 16)]
    assert netlist.transistors(CELL, "second") == [("nonly", 1)]


def test_capacitor_nodes_leave_out_wire_loads():
    assert netlist.capacitor_nodes(CELL, "first") == {"b"}


def test_missing_subcircuit_and_fins_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.transistors(CELL, "third")
    with pytest.raises(netlist.NetlistError):
        netlist.transistors(CELL.replace("nfin=16", "nfin=x"), "first")
    with pytest.raises(netlist.NetlistError):
        netlist.transistors(CELL.replace(" nfin=4", ""), "first")


def test_offsets_scale_with_fins_and_repeat_with_the_seed():
    devices = [("n.x1.wide", 100), ("n.x1.narrow", 1)] * 2000
    first = netlist.offsets(devices, 0.010, 3)
    assert first == netlist.offsets(devices, 0.010, 3)
    assert first != netlist.offsets(devices, 0.010, 4)
    draws = np.random.default_rng(3).standard_normal(len(devices))
    assert first["n.x1.narrow"] == pytest.approx(0.010 * draws[-1])
    assert first["n.x1.wide"] == pytest.approx(0.001 * draws[-2])


def test_offset_sigma_is_sigma_over_root_fins():
    devices = [(f"n.x{index}.unit", 16) for index in range(20000)]
    values = np.array(list(netlist.offsets(devices, 0.010, 1).values()))
    assert np.std(values) == pytest.approx(0.010 / math.sqrt(16), rel=0.03)
    assert abs(np.mean(values)) < 0.0001


def test_nominal_seed_and_bad_sigma_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.offsets([("n.x1.a", 1)], 0.010, 0)
    with pytest.raises(netlist.NetlistError):
        netlist.offsets([("n.x1.a", 1)], 0.0, 1)


def test_instance_paths_and_alter_lines():
    devices = netlist.instance_devices(CELL, {"xtop.xfirst": "first"})
    assert devices == [("n.xtop.xfirst.nleft", 4), ("n.xtop.xfirst.nright", 16)]
    assert netlist.alter_lines({"n.x1.a": 0.0025}) == ["alter @n.x1.a[delvtrand] = 2.500000e-03"]


def test_every_product_transistor_has_fins():
    for path in sorted((ROOT / "spice").glob("*.sp")):
        text = path.read_text()
        if path.stem != "pll":
            assert netlist.transistors(text, path.stem)
