"""Tests of the shared waveform measurements."""
from pathlib import Path

import numpy as np
import pytest

from ingra import measure
from ingra.measure import MeasureError

CASES = Path(__file__).with_name("cases")


def square(frequency, duty, stop, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where((time >= delay) & (phase < duty), 0.7, 0.0)


# wrdata reader
def test_reader_gives_named_columns():
    time, signals = measure.read_wrdata(CASES / "two_signals.wrdata", ["sine", "flat"])
    assert time[0] == 0.0 and time[-1] == pytest.approx(1e-9)
    assert np.allclose(signals["flat"], 0.3)
    assert signals["sine"].max() == pytest.approx(0.7, abs=1e-3)


def test_reader_refuses_garbled_missing_and_short_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "garbled.wrdata", ["a", "b"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.wrdata", ["a"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "one_column_pair.wrdata", ["a", "b"])


# edges and frequency
def test_crossings_of_a_sine_are_at_known_times():
    time, signals = measure.read_wrdata(CASES / "two_signals.wrdata", ["sine", "flat"])
    rising = measure.crossings(time, signals["sine"], 0.35, "rise")
    falling = measure.crossings(time, signals["sine"], 0.35, "fall")
    assert np.allclose(rising[:3], [200e-12, 400e-12, 600e-12], atol=0.5e-12)
    assert np.allclose(falling[:3], [100e-12, 300e-12, 500e-12], atol=0.5e-12)


def test_frequency_of_a_square_wave():
    time, value = square(5e9, 0.4, 4e-9)
    edges = measure.crossings(time, value, 0.35)
    assert measure.frequency(edges) == pytest.approx(5e9, rel=1e-3)


def test_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9, 2e-9])


# phase error
def test_late_feedback_gives_positive_error_and_early_negative():
    reference = np.arange(10) * 4e-9 + 1e-9
    late = measure.phase_errors(reference, reference + 30e-12)
    early = measure.phase_errors(reference, reference - 50e-12)
    assert np.allclose(late, 30e-12)
    assert np.allclose(early, -50e-12)


def test_missing_feedback_edge_gives_nan():
    reference = np.arange(5) * 4e-9
    errors = measure.phase_errors(reference, reference[[0, 1, 3, 4]] + 10e-12)
    assert np.isnan(errors[2]) and np.allclose(errors[[0, 1, 3, 4]], 10e-12)


# lock and settling
def test_held_from_finds_the_last_unbroken_run():
    assert measure.held_from([0, 1, 0, 1, 1]) == 4
    assert measure.held_from([1, 1, 1]) == 1
    assert measure.held_from([1, 1, 0]) == 4
    assert measure.held_from([0, 0], none=151) == 151
    with pytest.raises(MeasureError):
        measure.held_from([])


def test_settle_cycle_uses_the_magnitude():
    errors = [200e-12, -30e-12, 10e-12, -25e-12, 5e-12, -3e-12]
    assert measure.settle_cycle(errors, 20e-12) == 5
    assert measure.settle_cycle(list(reversed(errors)), 20e-12) == 7


# power
def test_mean_power_of_a_delivering_source_is_positive():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.mean_power(time, current, 0.7, 5e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-6)
    assert measure.mean_power(time, current, 0.7, 0, 4.5e-9) == pytest.approx(0.7e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.mean_power(time, current, 0.7, 5e-9, 20e-9)


# switch step
def test_switch_step_has_the_sign_of_the_jump():
    time = np.linspace(0, 40e-9, 4001)
    value = 0.35 + np.where(time > 8e-9, 0.005, 0.0)
    assert measure.switch_step(time, value, 8e-9, 4e-9, 5) == pytest.approx(0.005, abs=1e-9)
    assert measure.switch_step(time, -value, 8e-9, 4e-9, 5) == pytest.approx(-0.005, abs=1e-9)


def test_switch_step_catches_a_slow_step_under_ripple():
    time = np.linspace(0, 80e-9, 80001)
    ripple = 0.002 * np.sin(2 * np.pi * time / 4e-9)
    slow = np.where(time > 8e-9, 0.006 * (1 - np.exp(-(time - 8e-9) / 10e-9)), 0.0)
    step = measure.switch_step(time, 0.35 + ripple + slow, 8e-9, 4e-9, 10)
    mean_last = 0.006 * (1 - 10e-9 / 4e-9 * (np.exp(-36e-9 / 10e-9) - np.exp(-40e-9 / 10e-9)))
    assert step == pytest.approx(mean_last, rel=1e-3)
    assert 0.0055 < step < 0.006


def test_switch_step_picks_the_larger_move_in_either_order():
    time = np.linspace(0, 40e-9, 4001)
    up_first = 0.35 + np.where((time > 8e-9) & (time < 12e-9), 0.003, 0.0) + np.where(time > 16e-9, -0.005, 0.0)
    down_first = 0.35 + np.where((time > 8e-9) & (time < 12e-9), -0.005, 0.0) + np.where(time > 16e-9, 0.003, 0.0)
    assert measure.switch_step(time, up_first, 8e-9, 4e-9, 5) == pytest.approx(-0.005, abs=5e-5)
    assert measure.switch_step(time, down_first, 8e-9, 4e-9, 5) == pytest.approx(-0.005, abs=5e-5)


def test_switch_step_outside_the_run_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError):
        measure.switch_step(time, np.full_like(time, 0.35), 8e-9, 4e-9, 5)


# band cover and gain
def test_cover_counts_the_fewest_bands():
    reach = {0: (6.0e9, 9.0e9), 1: (5.0e9, 7.5e9), 2: (3.0e9, 6.5e9), 3: (3.2e9, 5.5e9)}
    assert measure.cover(reach, 3.5e9, 7.0e9) == 2
    reach[2] = (3.6e9, 6.5e9)
    assert measure.cover(reach, 3.5e9, 7.0e9) == 1


def test_band_reach_in_either_order():
    table = {0: [(0.25, 8e9), (0.35, 9e9), (0.45, 10e9)], 1: [(0.45, 9e9), (0.25, 7e9), (0.35, 8e9)]}
    reach = measure.band_reach(table, 0.25, 0.45)
    assert reach == {0: (8e9, 10e9), 1: (7e9, 9e9)}
    with pytest.raises(MeasureError):
        measure.band_reach({0: [(0.25, 8e9)]}, 0.25, 0.45)


def test_kv_ratio_picks_the_steepest_segment_in_either_order():
    rising_top = [(0.25, 5.0e9), (0.35, 5.5e9), (0.45, 7.0e9)]
    rising_bottom = [(0.25, 5.0e9), (0.35, 6.5e9), (0.45, 7.0e9)]
    assert measure.kv_ratio(rising_top, 0.25, 0.45) == pytest.approx(1.5)
    assert measure.kv_ratio(rising_bottom, 0.25, 0.45) == pytest.approx(1.5)
    assert measure.kv_ratio(list(reversed(rising_top)), 0.25, 0.45) == pytest.approx(1.5)


def test_solve_control_interpolates_and_refuses_outside():
    points = [(0.30, 6.5e9), (0.35, 7.0e9), (0.40, 7.6e9)]
    assert measure.solve_control(points, 7.3e9) == pytest.approx(0.375)
    with pytest.raises(MeasureError):
        measure.solve_control(points, 8e9)
    with pytest.raises(MeasureError):
        measure.solve_control([(0.3, 7e9), (0.4, 6e9)], 6.5e9)


# divider periods
# periods over a modulus sequence
def modulus_run(moduli, clock_period=0.1e-9, high=2.5):
    """Clock and fb edges of a counter that divides each period by its modulus, fb high for high clock periods."""
    clock = np.arange(sum(moduli) + 40) * clock_period
    rises = clock[3] + 0.01e-9 + clock_period * np.cumsum([0] + list(moduli))
    return clock, rises, rises + high * clock_period


def test_wrong_moduli_takes_each_modulus_from_the_falling_edge_before():
    moduli = [12, 15, 11, 31, 20, 28]
    clock, rises, falls = modulus_run(moduli)
    assert measure.wrong_moduli(rises, falls, clock, moduli, skip=0) == ([], 6)
    assert measure.wrong_moduli(rises, falls, clock, moduli, skip=2) == ([], 4)


def test_wrong_moduli_names_the_step_into_a_miss():
    moduli = [12, 15, 11, 31, 20, 28]
    clock, rises, falls = modulus_run(moduli)
    swallowed = np.delete(clock, 12 + 15 + 11 + 5)
    assert measure.wrong_moduli(rises, falls, swallowed, moduli, skip=0) == ([(3, 11, 31, 30)], 6)


def test_wrong_moduli_catches_doubled_and_shifted_moduli():
    moduli = [12, 15, 11, 31, 20, 28]
    clock, rises, falls = modulus_run(moduli)
    misses, _ = measure.wrong_moduli(rises, falls, clock, [2 * modulus for modulus in moduli], skip=0)
    assert len(misses) == 6

    # falls taken for rises shift every modulus by one period
    misses, _ = measure.wrong_moduli(falls, rises, clock, moduli, skip=0)
    assert len(misses) == 5


def test_modulus_periods_give_each_period_its_modulus_and_the_one_before():
    moduli = [12, 15, 15, 11, 31]
    clock, rises, falls = modulus_run(moduli)
    assert measure.modulus_periods(rises, falls, clock, moduli) == [
        (12, 12, 12), (15, 12, 15), (15, 15, 15), (11, 15, 11), (31, 11, 31)]


def test_held_periods_take_only_static_straps_after_the_start():
    periods = [(28, 28, 28), (28, 28, 28), (27, 28, 27), (27, 27, 26), (27, 27, 27), (15, 27, 15), (28, 15, 28)]
    assert measure.held_periods(periods, 28, skip=0) == [28, 28]
    assert measure.held_periods(periods, 28, skip=2) == []
    assert measure.held_periods(periods, 27, skip=2) == [26, 27]
    assert measure.held_periods(periods, 15, skip=0) == []


def test_wrong_moduli_refuses_garbled_edges_and_short_runs():
    moduli = [12, 15, 11, 31, 20, 28]
    clock, rises, falls = modulus_run(moduli)
    with pytest.raises(MeasureError):
        measure.wrong_moduli(rises, np.sort(np.append(falls, falls[2] + 0.05e-9)), clock, moduli)
    with pytest.raises(MeasureError):
        measure.wrong_moduli(np.where(rises == rises[3], np.nan, rises), falls, clock, moduli)
    with pytest.raises(MeasureError):
        measure.wrong_moduli(rises, falls, clock, [12.0, 15.0, 11.0, 31.0, 20.0, 28.0])
    with pytest.raises(MeasureError):
        measure.wrong_moduli(rises[:-2], falls[:-2], clock, moduli)


# settled cycles at the end of a run
def test_settled_cycles_counts_from_the_end():
    errors = np.array([200, 90, -30, 25, 19, -19, 5, 0, -20, 12]) * 1e-12
    assert measure.settled_cycles(errors, 20e-12) == 6
    assert measure.settled_cycles(errors[::-1], 20e-12) == 0


def test_settled_cycles_is_zero_when_the_last_cycle_is_outside():
    errors = np.array([0, 0, 0, 21]) * 1e-12
    assert measure.settled_cycles(errors, 20e-12) == 0
    assert measure.settled_cycles(-errors, 20e-12) == 0


def test_settled_cycles_stops_at_a_missing_edge():
    errors = np.array([0, np.nan, 1, 2]) * 1e-12
    assert measure.settled_cycles(errors, 20e-12) == 2
    with pytest.raises(MeasureError):
        measure.settled_cycles([], 20e-12)


# band steps
def test_band_step_takes_adjacent_codes_in_the_range():
    table = {0: [(0.25, 8.0e9), (0.45, 12.0e9)], 1: [(0.45, 11.0e9), (0.25, 7.5e9)],
             2: [(0.25, 7.0e9), (0.45, 10.0e9)], 4: [(0.25, 3.0e9), (0.45, 4.0e9)]}
    assert measure.band_step(table, 3.5e9, 7.0e9) == pytest.approx(7.5 / 7.0 - 1)
    assert measure.band_step(table, 3.5e9, 20e9) == pytest.approx(11.0 / 10.0 - 1)


def test_band_step_needs_a_pair_in_the_range():
    table = {0: [(0.25, 8.0e9)], 1: [(0.25, 7.5e9)]}
    with pytest.raises(MeasureError):
        measure.band_step(table, 3.5e9, 7.0e9)
    with pytest.raises(MeasureError):
        measure.band_step({0: [(0.25, 4e9)], 1: [(0.25, float("nan"))]}, 3.5e9, 7.0e9)


# model against transistors
def test_settling_error_is_the_largest_gap_in_percent_of_the_step():
    schematic = np.array([200, 120, 40, -10, 5]) * 1e-12
    model = np.array([200, 100, 50, -12, 4]) * 1e-12
    assert measure.settling_error(schematic, model, 200e-12) == pytest.approx(10.0)
    assert measure.settling_error(model, schematic, 200e-12) == pytest.approx(10.0)
    assert measure.settling_error(-schematic, -model, 200e-12) == pytest.approx(10.0)


def test_settling_error_refuses_unequal_runs_and_missing_cycles():
    with pytest.raises(MeasureError):
        measure.settling_error([1e-12, 2e-12], [1e-12], 200e-12)
    with pytest.raises(MeasureError):
        measure.settling_error([1e-12, np.nan], [1e-12, 2e-12], 200e-12)
    with pytest.raises(MeasureError):
        measure.settling_error([1e-12], [1e-12], 0)


# where a charging node stops rising
def approach(stop=600e-9, step=0.5e-9, top=0.7, start=0.45, tau=80e-9):
    time = np.arange(0.0, stop + step / 2, step)
    return time, top - (top - start) * np.exp(-time / tau)


def test_last_rise_of_a_known_approach():
    time, value = approach()
    highest, rise = measure.last_rise(time, value, 4e-9)
    expected = 0.25 * (np.exp(-596e-9 / 80e-9) - np.exp(-600e-9 / 80e-9))
    assert highest == pytest.approx(value[-1], abs=1e-12)
    assert rise == pytest.approx(expected, rel=1e-3)
    half = time.size // 2 + 1
    assert time[half - 1] == pytest.approx(300e-9)
    _, earlier = measure.last_rise(time[:half], value[:half], 4e-9)
    assert earlier / rise == pytest.approx(np.exp(300 / 80), rel=1e-3)


def test_last_rise_takes_the_peak_wherever_it_lies():
    time, value = approach()
    early = value + 0.2 * np.exp(-((time - 50e-9) / 10e-9) ** 2)
    late = value + 0.02 * np.exp(-((time - 590e-9) / 10e-9) ** 2)
    _, plain = measure.last_rise(time, value, 4e-9)
    highest, rise = measure.last_rise(time, early, 4e-9)
    assert highest == pytest.approx(early.max()) and highest > value[-1] + 0.05
    assert rise == pytest.approx(plain, rel=1e-6)
    highest, rise = measure.last_rise(time, late, 4e-9)
    assert highest == pytest.approx(late.max())
    assert rise < 0


def test_last_rise_refuses_garbled_input():
    time, value = approach()
    with pytest.raises(MeasureError):
        measure.last_rise(time, value[:-1], 4e-9)
    with pytest.raises(MeasureError):
        measure.last_rise(time, np.where(time > 300e-9, np.nan, value), 4e-9)
    with pytest.raises(MeasureError):
        measure.last_rise(time[::-1], value, 4e-9)
    with pytest.raises(MeasureError):
        measure.last_rise(time, value, 0.0)
    with pytest.raises(MeasureError):
        measure.last_rise(time, value, 1e-6)
