"""Tests of the charge curve and the reference spur with the offset sink on."""
import math

import numpy as np
import pytest

import pump
from ingra import fit, measure
from ingra.fit import FitError
from ingra.measure import MeasureError

PERIOD = 4e-9
STEP = 1e-12
UP = 36e-6
RESET = 40e-12
LEAD = 0.8e-9


def sink_run(offsets, sink=0.2, up=UP, step=STEP):
    """Edges and current into cp of the frac run's timeline: a lead cycle, then one cycle an offset.

    Each cycle pumps up from the reference edge to the feedback edge and
    both ways for the reset pulse, while the sink draws a fifth of the up
    current throughout, so the charge is up (offset - 0.8 ns) exactly.
    """
    cycles = [offsets[0], *offsets]
    stop = (len(cycles)) * PERIOD + 0.2e-9
    time = np.arange(round(stop / step) + 1) * step
    current = np.full(time.size, -sink * up)
    reference = np.zeros(time.size)
    feedback = np.zeros(time.size)
    for k, offset in enumerate(cycles):
        rise = fit.FRAC_OPENS + k * PERIOD
        first, last = round(rise / step), round((rise + offset) / step)
        current[first + 1:last + 1] += up
        reference[first + 1:round((rise + PERIOD / 2) / step) + 1] = 0.7
        feedback[last + 1:round((rise + PERIOD / 2) / step) + 1] = 0.7
    return time, reference, feedback, current


# charge curve
def test_ideal_sink_gives_the_offset_less_its_lead():
    time, reference, feedback, current = sink_run(fit.FRAC_OFFSETS)
    print("fitting the charge curve of an ideal sink")
    found = fit.frac_curve(time, reference, feedback, current, 0.35, UP)
    assert len(found["frac_offset_s"]) == fit.COUNTS["frac_offset_s"] == 8
    assert np.allclose(found["frac_offset_s"], fit.FRAC_OFFSETS, atol=1.5e-12)
    assert np.allclose(np.array(found["frac_charge_s"]) - np.array(found["frac_offset_s"]), -LEAD, atol=2e-12)
    assert measure.zero_offset(found["frac_offset_s"], found["frac_charge_s"]) == pytest.approx(LEAD, abs=2e-12)


def test_a_swapped_current_sign_is_caught():
    time, reference, feedback, current = sink_run(fit.FRAC_OFFSETS)
    with pytest.raises(FitError):
        fit.frac_curve(time, reference, feedback, -current, 0.35, UP)
    with pytest.raises(MeasureError):
        measure.charge_curve([0.2e-9, 0.4e-9], [1e-15, -1e-15], UP)


def test_a_wrong_current_or_a_curve_without_zero_is_refused():
    time, reference, feedback, current = sink_run(fit.FRAC_OFFSETS)
    with pytest.raises(FitError):
        fit.frac_curve(time, reference, feedback, current, 0.35, 3 * UP)
    time, reference, feedback, current = sink_run(fit.FRAC_OFFSETS, sink=0.0)
    with pytest.raises(FitError):
        fit.frac_curve(time, reference, feedback, current, 0.35, UP)


def test_a_missing_feedback_edge_is_refused():
    time, reference, feedback, current = sink_run(fit.FRAC_OFFSETS)
    feedback[round(9e-9 / STEP):round(11.5e-9 / STEP)] = 0.0
    with pytest.raises(FitError):
        fit.frac_curve(time, reference, feedback, current, 0.35, UP)


def test_charge_curve_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.charge_curve([0.2e-9, 0.4e-9], [1e-15], UP)
    with pytest.raises(MeasureError):
        measure.charge_curve([0.2e-9, 0.4e-9], [1e-15, math.nan], UP)
    with pytest.raises(MeasureError):
        measure.charge_curve([0.4e-9, 0.2e-9], [-1e-15, 1e-15], UP)
    with pytest.raises(MeasureError):
        measure.charge_curve([0.2e-9, 0.4e-9], [-1e-15, 1e-15], 0.0)
    with pytest.raises(MeasureError):
        measure.charge_curve([0.2e-9], [-1e-15], UP)


# reference spur with the sink on
def sawtooth_control(level_dbc, gain, stop=16.2e-9, step=1e-12):
    """vctrl with a 250 MHz tone at a spur level, its second harmonic, a settling drift and the ring's feedthrough."""
    amplitude = 2 * 250e6 * 10 ** (level_dbc / 20) / gain
    time = np.arange(0.0, stop, step)
    value = 0.35 + 20e-6 * np.exp(-time / 6e-9) + 1e-3 * np.sin(2 * np.pi * 6.9994e9 * time)
    value += amplitude * np.sin(2 * np.pi * 250e6 * time + 0.7) + 0.4 * amplitude * np.sin(2 * np.pi * 500e6 * time)
    return time, value


@pytest.mark.parametrize("level", [-40.0, -48.0])
def test_known_tone_gives_its_spur_within_half_a_decibel(level):
    gain = 2.9e9
    time, value = sawtooth_control(level, gain)
    print(f"fitting a {level:g} dBc tone")
    ripple, floor = measure.reference_ripple(time, value, 250e6, 4e-9, 16e-9, pump.EMPTY)
    assert measure.spur_dbc(pump.spur_level(ripple, floor), gain, 250e6) == pytest.approx(level, abs=0.5)
    assert measure.spur_dbc(floor, gain, 250e6) < level - 10


def test_reference_ripple_refuses_garbled_input():
    time, value = sawtooth_control(-40.0, 2.9e9)
    with pytest.raises(MeasureError):
        measure.reference_ripple(time, np.where(time > 9e-9, np.nan, value), 250e6, 4e-9, 16e-9, pump.EMPTY)
    with pytest.raises(MeasureError):
        measure.reference_ripple(time[:-1], value, 250e6, 4e-9, 16e-9, pump.EMPTY)
    with pytest.raises(MeasureError):
        measure.reference_ripple(time, value, 250e6, 4e-9, 16e-9, ())


# the pump bench's edges with the sink on
def test_bench_finds_a_late_feedback_edge_with_the_sink_on():
    case = pump.Case(0.35, 31, 1, pump.FRAC_OFFSETS, pump.LEAD, frac=True)
    pump.timeline(case)
    reference, early, _ = pump.edge_waves(type("Setup", (), {"vdd": 0.7})(), case)
    grid = np.arange(0.0, case.rises[-1] + PERIOD, STEP)
    signals = {"ref": np.interp(grid, *zip(*reference)), "fb": np.interp(grid, *zip(*early))}
    found = pump.edge_offsets(grid, signals, 0.35, case)
    assert found == pytest.approx(pump.FRAC_OFFSETS, abs=1e-12)
