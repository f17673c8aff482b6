"""Tests of the loop equations."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_loop", ROOT / "model" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

# Plan values: ring gain at 5.25 GHz, ICP at code 16, ratio 21, the held parts
# of the schematic, switches of 10 milliohm and no capacitor on mid
CLOSED = 0.01
PLAN = {"filter_r": 1.8e3, "filter_r2a": 3.6e3, "filter_c1": 77e-12, "filter_c2": 6.9e-12,
        "filter_r3": 5e3, "filter_c3": 0.8e-12, "filter_c_mid": 0.0, "filter_held": [8 / 9, 8 / 9 + 0.8 / (8 * 6.9), 7 / 8],
        "filter_lock_r": [CLOSED] * 4, "filter_hold_r": [CLOSED] * 4, "filter_preset_r": [CLOSED] * 3,
        "filter_trim_r": CLOSED}
ICP, KV, RATIO = 35e-6, 9.1e9, 21

RING = {"vdd": 0.7, "ring_volts": [0.25, 0.30, 0.35, 0.40, 0.45],
        "ring_t0": [113e-12, 101e-12, 93e-12, 86e-12, 81e-12],
        "ring_unit": [11.8e-12, 10.6e-12, 9.5e-12, 8.7e-12, 8.2e-12],
        "ring_weights": [0.93, 1.94, 3.9, 7.98, 16.25],
        "pump_unit_a": 1.9e-6, "pump_offset": 2.8, "pump_volts": [0.25, 0.30, 0.35, 0.40, 0.45],
        "pump_up_scale": [1.03, 1.02, 1.0, 0.98, 0.95], "pump_dn_scale": [0.94, 0.98, 1.0, 1.01, 1.02],
        "tap_volts": [0.3, 0.35, 0.4]}


# open loop with known answers
def test_second_order_loop_without_delay_matches_its_closed_form():
    print("second-order loop, R in series with C, no delay")
    r, c = 2e3, 50e-12
    gain = ICP * KV / RATIO
    omega = math.sqrt(((gain * r) ** 2 + math.sqrt((gain * r) ** 4 + 4 * (gain / c) ** 2)) / 2)

    def impedance(s):
        return r + 1 / (s * c)
    found = loop.crossover(impedance, ICP, KV, RATIO, delay=0.0)
    assert found == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    margin = loop.phase_margin(impedance, ICP, KV, RATIO, delay=0.0)
    assert margin == pytest.approx(math.degrees(math.atan(omega * r * c)), abs=1e-4)


def test_first_order_loop_with_delay_loses_its_phase_to_the_delay():
    print("first-order loop, a resistor, half a reference period of delay")
    r = 1e3

    def impedance(s):
        return r + 0 * s
    omega = ICP * r * KV / RATIO
    assert loop.crossover(impedance, ICP, KV, RATIO) == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    expected = 90 - math.degrees(omega * loop.SAMPLING_DELAY)
    assert loop.phase_margin(impedance, ICP, KV, RATIO) == pytest.approx(expected, abs=1e-4)
    assert loop.SAMPLING_DELAY == pytest.approx(2e-9)


def test_doubled_current_moves_the_crossover():
    impedance = loop.lock_impedance(PLAN)
    single = loop.crossover(impedance, ICP, KV, RATIO)
    double = loop.crossover(impedance, 2 * ICP, KV, RATIO)
    assert 1.5 < double / single < 2.5


# filter states with the plan's values
def test_plan_crossover_and_margin_in_both_states():
    lock = loop.margins(PLAN, "lock", ICP, KV, RATIO)
    wide = loop.margins(PLAN, "wide", ICP, KV, RATIO)
    print(f"lock {lock[0] / 1e6:.2f} MHz {lock[1]:.1f} deg, wide {wide[0] / 1e6:.2f} MHz {wide[1]:.1f} deg")
    assert lock[0] == pytest.approx(3.9e6, rel=0.03)
    assert lock[1] == pytest.approx(48, abs=1.5)
    assert wide[0] == pytest.approx(12.0e6, rel=0.03)
    assert wide[1] == pytest.approx(49, abs=1.5)
    assert 2.7 < wide[0] / lock[0] < 3.3


def lock_closed_form(params, bypass):
    """R with R2a and the bypass in parallel to C1, C2 shunt, and R3 to C3, as one ladder."""
    series = params["filter_r"] + 1 / (1 / params["filter_r2a"] + 1 / bypass)
    c1, c2 = params["filter_c1"], params["filter_c2"]
    r3, c3 = params["filter_r3"], params["filter_c3"]

    def impedance(s):
        admittance = s * c1 / (1 + s * series * c1) + s * c2 + s * c3 / (1 + s * r3 * c3)
        return 1 / (admittance * (1 + s * r3 * c3))
    return impedance


def test_lock_impedance_matches_its_ladder_with_a_real_bypass():
    print("lock network with a 100 ohm bypass against the closed form")
    params = dict(PLAN, filter_lock_r=[100.0, CLOSED, CLOSED, CLOSED])
    network = loop.lock_impedance(params)
    ladder = lock_closed_form(params, 100.0)
    for f in (1e4, 1e6, 4e6, 40e6, 250e6):
        assert network(2j * math.pi * f) == pytest.approx(ladder(2j * math.pi * f), rel=1e-4)
    ideal = lock_closed_form(params, CLOSED)
    zero = 1 / (2 * math.pi * params["filter_r"] * params["filter_c1"])
    assert abs(network(2j * math.pi * zero)) / abs(ideal(2j * math.pi * zero)) > 1.02


def test_wide_impedance_keeps_only_the_fixed_parts():
    params = dict(PLAN, filter_held=[0.8, 0.9, 0.75])
    c1 = params["filter_c1"] * 0.2
    shunt = params["filter_c2"] * 0.1 + params["filter_c3"] * 0.25
    series = params["filter_r"] + params["filter_r2a"]
    wide = loop.wide_impedance(params)
    for f in (1e3, 1e6, 12e6, 100e6):
        s = 2j * math.pi * f
        assert wide(s) == pytest.approx(1 / (s * shunt + s * c1 / (1 + s * series * c1)), rel=1e-5)
    with pytest.raises(ValueError):
        loop.impedance_of(params, "narrow")


def test_held_nodes_follow_hold_through_their_switches_in_the_wide_state():
    params = dict(PLAN, filter_hold_r=[50.0, 800.0, 2000.0, CLOSED])
    response = loop.filter_response(params, "wide")
    capacitance = loop.filter_capacitances(params)
    for node, resistance in (("zero_held", 50.0), ("shunt_held", 800.0), ("pole_held", 2000.0)):
        f = 1 / (2 * math.pi * resistance * capacitance[node])
        assert response(2j * math.pi * f, current=0.0, hold=1.0)[node] == pytest.approx(1 / (1 + 1j), rel=1e-6)
    assert abs(response(2j * math.pi * 1e6, current=0.0, hold=1.0)["cp"]) < 1e-9


def test_crossover_outside_the_search_range_is_refused():
    with pytest.raises(ValueError):
        loop.crossover(lambda s: 1e-9 + 0 * s, ICP, KV, RATIO)


# ring and pump as the model interpolates them
def test_curve_passes_through_its_points_and_follows_a_straight_line():
    curve = loop.Curve([0.0, 1.0, 2.0, 3.0, 4.0], [1.0, 3.0, 5.0, 7.0, 9.0])
    for x in (0.0, 0.3, 1.7, 4.0):
        assert curve.value(x) == pytest.approx(1 + 2 * x)
        assert curve.derivative(x) == pytest.approx(2.0)
    assert curve.value(5.0) == pytest.approx(11.0)
    faded = loop.Curve([0.0, 1.0, 2.0, 3.0, 4.0], [1.0, 3.0, 5.0, 7.0, 9.0], fade=0.1)
    assert faded.value(10.0) == pytest.approx(9.0 + 2 * 0.1, rel=1e-6)


def test_curve_stays_monotone_between_uneven_points():
    curve = loop.Curve([0.25, 0.30, 0.35, 0.40, 0.45], [1.0, 1.01, 1.5, 1.51, 1.52])
    values = [curve.value(0.25 + k * 0.001) for k in range(201)]
    assert all(b >= a - 1e-12 for a, b in zip(values, values[1:]))


def test_ring_period_at_the_table_points_and_its_gain():
    band = 0b10110
    units = RING["ring_weights"][1] + RING["ring_weights"][2] + RING["ring_weights"][4]
    assert loop.band_units(RING, band) == pytest.approx(units)
    for k, volts in enumerate(RING["ring_volts"]):
        expected = RING["ring_t0"][k] + units * RING["ring_unit"][k]
        assert loop.ring_period(RING, band, volts) == pytest.approx(expected, rel=1e-12)
    for volts in (0.27, 0.35, 0.43):
        step = 1e-6
        numeric = (loop.ring_hz(RING, band, volts + step) - loop.ring_hz(RING, band, volts - step)) / (2 * step)
        assert loop.ring_kv(RING, band, volts) == pytest.approx(numeric, rel=1e-5)
        assert loop.ring_kv(RING, band, volts) > 0
    assert loop.ring_kv(RING, band, 0.8) == 0


def test_lock_point_gives_the_target_frequency():
    band, volts = loop.lock_point(RING, 21)
    assert loop.ring_hz(RING, band, volts) == pytest.approx(21 * 250e6, rel=1e-9)
    assert 0.25 < volts < 0.45


def test_pump_currents_follow_the_dac_law_and_scales():
    up, dn = loop.pump_currents(RING, 16, 0.30)
    assert up == pytest.approx(1.9e-6 * 18.8 * 1.02)
    assert dn == pytest.approx(1.9e-6 * 18.8 * 0.98)
    assert loop.pump_icp(RING, 16, 0.35) == pytest.approx(1.9e-6 * 18.8)
    assert loop.pump_currents(RING, 16, 0.7)[0] == 0
