"""Tests of the charge, zero-crossing, tone and spur measurements of the pump bench."""
import math

import numpy as np
import pytest

import pump
from ingra import measure
from ingra.measure import MeasureError

PERIOD = 4e-9


def pulse_train(starts, width, height, leak=0.0, stop=12e-9, step=1e-12):
    """A current of height for width after each start, with one-step ramps, on top of a steady leak.

    The trapezoidal area of each pulse is exactly height times width.
    """
    time = np.arange(round(stop / step) + 1) * step
    current = np.full(time.size, leak)
    for start in starts:
        first = round(start / step)
        current[first + 1:first + round(width / step) + 1] += height
    return time, current


# charge per window
def test_pulse_and_leak_charges_are_exact():
    time, current = pulse_train([1e-9, 5e-9], 20e-12, 5e-6, leak=-1e-9)
    charges = measure.window_charges(time, current, [0.0, 4e-9], PERIOD)
    assert charges == pytest.approx([100e-18 - 4e-18, 100e-18 - 4e-18], abs=0.2e-18)


def test_charge_keeps_the_sign_and_stays_in_its_window():
    time, current = pulse_train([1e-9], 40e-12, -2e-6)
    charges = measure.window_charges(time, current, [0.0, 4e-9], PERIOD)
    assert charges[0] == pytest.approx(-80e-18, abs=0.2e-18)
    assert charges[1] == pytest.approx(0.0, abs=1e-21)


def test_ringing_from_sample_to_sample_carries_no_charge():
    time = np.arange(0.0, 8e-9 + 1e-15, 50e-12)
    current = np.where(np.arange(time.size) % 2 == 0, 1e-6, -1e-6)
    charges = measure.window_charges(time, current, [0.51e-9, 1.0e-9], PERIOD)
    assert np.all(np.abs(charges) < 1e-22)


def test_charges_refuse_garbled_input():
    time, current = pulse_train([1e-9], 20e-12, 5e-6)
    with pytest.raises(MeasureError):
        measure.window_charges(time, current[:-1], [0.0], PERIOD)
    with pytest.raises(MeasureError):
        measure.window_charges(time, np.where(time > 2e-9, np.nan, current), [0.0], PERIOD)
    with pytest.raises(MeasureError):
        measure.window_charges(time[::-1], current, [0.0], PERIOD)
    with pytest.raises(MeasureError):
        measure.window_charges(time, current, [10e-9], PERIOD)
    with pytest.raises(MeasureError):
        measure.window_charges(time, current, [0.0], 0.0)
    with pytest.raises(MeasureError):
        measure.window_charges(time, current, [], PERIOD)
    with pytest.raises(MeasureError):
        measure.window_charges([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], [0.0], 1e-9)


# zero-charge offset
def test_zero_offset_interpolates_in_either_order():
    offsets = np.array([-20e-12, 0.0, 20e-12])
    charges = 5e-6 * (offsets + 7e-12)
    assert measure.zero_offset(offsets, charges) == pytest.approx(-7e-12, abs=1e-16)
    assert measure.zero_offset(offsets[::-1], charges[::-1]) == pytest.approx(-7e-12, abs=1e-16)


def test_zero_offset_takes_the_bracketing_pair_of_a_kinked_curve():
    offsets = np.array([-25e-12, 0.0, 25e-12])
    slopes = np.where(offsets < 0, 4e-6, 6e-6)
    charges = 30e-18 + slopes * offsets
    assert measure.zero_offset(offsets, charges) == pytest.approx(-7.5e-12, abs=1e-16)
    assert measure.zero_offset([0.0, 25e-12], [-30e-18, 120e-18]) == pytest.approx(5e-12, abs=1e-16)


def test_zero_offset_at_a_measured_point():
    assert measure.zero_offset([0.0, 25e-12], [0.0, 100e-18]) == 0.0
    assert measure.zero_offset([-25e-12, 0.0], [-100e-18, 0.0]) == 0.0


def test_zero_outside_the_offsets_gives_none():
    assert measure.zero_offset([0.0, 25e-12], [10e-18, 150e-18]) is None
    assert measure.zero_offset([-25e-12, 0.0], [-150e-18, -10e-18]) is None


def test_zero_offset_refuses_falling_or_garbled_pairs():
    with pytest.raises(MeasureError):
        measure.zero_offset([-25e-12, 25e-12], [100e-18, -100e-18])
    with pytest.raises(MeasureError):
        measure.zero_offset([0.0, 0.0], [-1e-18, 1e-18])
    with pytest.raises(MeasureError):
        measure.zero_offset([0.0], [1e-18])
    with pytest.raises(MeasureError):
        measure.zero_offset([0.0, 25e-12], [1e-18])
    with pytest.raises(MeasureError):
        measure.zero_offset([0.0, math.nan], [-1e-18, 1e-18])


# worst case, as the bench picks it
def test_worst_offset_in_both_orders():
    assert measure.worst_deviation([-18.2e-12, 15.8e-12], 0.0) == (0, pytest.approx(-18.2e-12))
    assert measure.worst_deviation([15.8e-12, -18.2e-12], 0.0) == (1, pytest.approx(-18.2e-12))
    assert measure.worst_deviation([3e-12, 12e-12], 0.0) == (1, pytest.approx(12e-12))
    assert measure.worst_deviation([12e-12, 3e-12], 0.0) == (0, pytest.approx(12e-12))


# spur
def test_spur_of_known_ripple_and_gain():
    assert measure.spur_dbc(1e-3, 1e9, 250e6) == pytest.approx(20 * math.log10(2e-3), abs=1e-9)
    assert measure.spur_dbc(2e-3, 1e9, 250e6) - measure.spur_dbc(1e-3, 1e9, 250e6) == pytest.approx(6.0206, abs=1e-3)


def test_spur_refuses_missing_ripple_or_gain():
    with pytest.raises(MeasureError):
        measure.spur_dbc(0.0, 1e9, 250e6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(math.nan, 1e9, 250e6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(1e-3, -1e9, 250e6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(1e-3, 1e9, 0.0)


# tone with a settling drift, and the same fit where nothing is
def settling(amplitude=0.0, empty=0.0, drift=17e-6, ring=1e-3, stop=16.2e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    value = 0.35 + drift * np.exp(-time / 6e-9) + ring * np.sin(2 * np.pi * 6.9994e9 * time)
    value += amplitude * np.sin(2 * np.pi * 250e6 * time + 0.3) + empty * np.sin(2 * np.pi * 375e6 * time + 1.1)
    return time, value


def test_window_tone_finds_a_small_tone_under_drift_and_ring():
    time, value = settling(0.15e-6)
    assert measure.window_tone(time, value, 250e6, 4e-9, 16e-9) == pytest.approx(0.15e-6, rel=0.03)
    time, value = settling(0.30e-6)
    assert measure.window_tone(time, value, 250e6, 4e-9, 16e-9) == pytest.approx(0.30e-6, rel=0.03)


def test_quadratic_drift_leaks_less_than_a_line():
    time, value = settling()
    quadratic = measure.window_tone(time, value, 250e6, 4e-9, 16e-9)
    line = measure.window_tone(time, value, 250e6, 4e-9, 16e-9, degree=1)
    assert quadratic < 0.01e-6
    assert line > 3 * quadratic


def test_tone_and_empty_frequency_are_told_apart():
    time, value = settling(empty=0.5e-6)
    assert measure.window_tone(time, value, 375e6, 4e-9, 16e-9) == pytest.approx(0.5e-6, rel=0.02)
    assert measure.window_tone(time, value, 625e6, 4e-9, 16e-9) < 0.1 * 0.5e-6
    time, value = settling(0.5e-6)
    assert measure.window_tone(time, value, 250e6, 4e-9, 16e-9) == pytest.approx(0.5e-6, rel=0.02)
    assert measure.window_tone(time, value, 625e6, 4e-9, 16e-9) < 0.1 * 0.5e-6


def test_window_tone_refuses_bad_windows_and_input():
    time, value = settling(1e-6)
    with pytest.raises(MeasureError):
        measure.window_tone(time, value, 250e6, 4e-9, 6e-9)
    with pytest.raises(MeasureError):
        measure.window_tone(time, value, 250e6, 8e-9, 20e-9)
    with pytest.raises(MeasureError):
        measure.window_tone(time, value, 250e6, 4e-9, 4e-9)
    with pytest.raises(MeasureError):
        measure.window_tone(time, value, 0.0, 4e-9, 16e-9)
    with pytest.raises(MeasureError):
        measure.window_tone(time, value, 250e6, 4e-9, 16e-9, degree=-1)
    with pytest.raises(MeasureError):
        measure.window_tone(time, np.where(time > 9e-9, np.nan, value), 250e6, 4e-9, 16e-9)
    with pytest.raises(MeasureError):
        measure.window_tone(time[:-1], value, 250e6, 4e-9, 16e-9)
    with pytest.raises(MeasureError):
        measure.window_tone(time[::-1], value, 250e6, 4e-9, 16e-9)


def test_spur_takes_the_floor_where_the_ripple_is_not_above_it():
    assert pump.spur_level(0.14e-6, 0.05e-6) == pytest.approx(0.14e-6)
    assert pump.spur_level(0.05e-6, 0.14e-6) == pytest.approx(0.14e-6)
