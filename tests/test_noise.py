"""Tests of the impulse sensitivity, noise fit, loop shaping and jitter functions."""
import math

import numpy as np
import pytest

from ingra import noise
from ingra.noise import NoiseError

PERIOD = 1 / 7e9


# ISF from kicks
def synthetic_runs(shifts, kicks, drift=0.0, edges_per_period=6, periods=40):
    """Reference and kicked edge times of a ring that each kick delays by its shift, with an optional drift."""
    reference = np.arange(periods * edges_per_period) * PERIOD / edges_per_period
    moved = reference + drift * reference
    for kick, shift in zip(kicks, shifts):
        moved = np.where(reference > kick, moved + shift, moved)
    return [reference], [moved]


def test_kick_shifts_recover_each_step_with_its_sign():
    kicks = np.array([5.3, 9.1, 13.6]) * PERIOD
    shifts = np.array([120e-15, -80e-15, 300e-15])
    reference, kicked = synthetic_runs(shifts, kicks)
    times, delays = noise.matched_delays(reference, kicked)
    found = noise.kick_shifts(times, delays, kicks, PERIOD, 1, kicks[0] - 2 * PERIOD)
    assert found == pytest.approx(shifts, abs=1e-18)


def test_kick_shifts_take_out_a_steady_drift():
    kicks = np.array([5.3, 9.1, 13.6]) * PERIOD
    shifts = np.array([120e-15, -80e-15, 300e-15])
    reference, kicked = synthetic_runs(shifts, kicks, drift=2e-5)
    times, delays = noise.matched_delays(reference, kicked)
    found = noise.kick_shifts(times, delays, kicks, PERIOD, 1, kicks[0] - 2 * PERIOD)
    assert found == pytest.approx(shifts, abs=1e-17)


def test_a_delay_gives_a_negative_isf_and_an_advance_a_positive_one():
    charge = 1e-15
    delayed, advanced = noise.impulse_sensitivity([PERIOD / 100, -PERIOD / 100], [charge, charge], PERIOD)
    assert delayed == pytest.approx(-2 * math.pi / 100 / charge)
    assert advanced == pytest.approx(2 * math.pi / 100 / charge)


def test_kick_phases_are_fractions_of_the_local_period():
    rises = np.array([0.0, 1.0, 2.0, 3.0]) * PERIOD
    kicks = np.array([0.25, 1.5, 2.9]) * PERIOD
    assert noise.kick_phases(kicks, rises) == pytest.approx([0.25, 0.5, 0.9])


def test_kick_outside_the_edges_and_kicks_too_close_are_refused():
    rises = np.array([0.0, 1.0, 2.0]) * PERIOD
    with pytest.raises(NoiseError):
        noise.kick_phases([2.5 * PERIOD], rises)
    reference, kicked = synthetic_runs([1e-13, 1e-13], [5.3 * PERIOD, 5.8 * PERIOD])
    times, delays = noise.matched_delays(reference, kicked)
    with pytest.raises(NoiseError):
        noise.kick_shifts(times, delays, [5.3 * PERIOD, 5.8 * PERIOD], PERIOD, 1, 3 * PERIOD)


def test_sine_isf_has_known_rms_and_mean():
    phases = np.arange(48) / 48
    rms, mean = noise.isf_summary(phases, np.sin(2 * math.pi * phases))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=3e-3)
    assert mean == pytest.approx(0.0, abs=1e-9)
    rms, mean = noise.isf_summary(phases, 0.3 + np.cos(2 * math.pi * phases))
    assert mean == pytest.approx(0.3, rel=1e-6)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=3e-3)


def test_periodic_value_wraps_and_refuses_shared_phases():
    phases = np.array([0.1, 0.5, 0.9])
    values = np.array([1.0, 3.0, 5.0])
    assert noise.periodic_value(phases, values, 1.0) == pytest.approx(3.0)
    assert noise.periodic_value(phases, values, -0.5) == pytest.approx(3.0)
    with pytest.raises(NoiseError):
        noise.periodic_value([0.1, 0.1, 0.5], values, 0.3)


def test_linearity_error_is_the_worst_in_either_order():
    single = np.array([1.0, -10.0, 4.0])
    double = np.array([1.2, -10.0, 4.0])
    assert noise.linearity_error(single, double) == pytest.approx(0.02)
    assert noise.linearity_error(single[::-1], double[::-1]) == pytest.approx(0.02)
    assert noise.linearity_error(double, single) == pytest.approx(0.02)
    with pytest.raises(NoiseError):
        noise.linearity_error(single, double[:2])


# Noise fit
def test_fit_recovers_white_and_flicker():
    frequencies = noise.log_grid(1e3, 1e9, 2)
    white, flicker = noise.fit_white_flicker(frequencies, 1e-22 + 1e-17 / frequencies)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(1e-17, rel=1e-6)


def test_fit_of_pure_parts_gives_no_negative_part():
    frequencies = noise.log_grid(1e3, 1e9, 2)
    white, flicker = noise.fit_white_flicker(frequencies, np.full(frequencies.shape, 4e-23))
    assert white == pytest.approx(4e-23, rel=1e-9) and flicker == pytest.approx(0.0, abs=1e-30)
    white, flicker = noise.fit_white_flicker(frequencies, 3e-16 / frequencies)
    assert white >= 0 and flicker == pytest.approx(3e-16, rel=1e-6)


def test_fit_refuses_missing_garbled_and_negative_input():
    frequencies = noise.log_grid(1e3, 1e9, 2)
    density = np.full(frequencies.shape, 1e-22)
    for bad in (density[:2], np.where(frequencies > 1e6, np.nan, density), -density, []):
        with pytest.raises(NoiseError):
            noise.fit_white_flicker(frequencies[:len(bad)] if len(bad) < frequencies.size else frequencies, bad)
    with pytest.raises(NoiseError):
        noise.fit_white_flicker(-frequencies, density)


# Cyclostationary terms and the free ring
def test_white_term_weights_each_instant_by_the_isf_squared():
    isf = np.array([[1.0, 0.0, -1.0, 0.0], [0.0, 2.0, 0.0, 0.0]])
    white = np.array([[1.0, 5.0, 3.0, 5.0], [7.0, 1.0, 7.0, 7.0]])
    assert noise.white_term(isf, white) == pytest.approx((1 + 3) / 4 + 4 / 4)


def test_flicker_term_adds_parts_of_a_device_as_amplitudes():
    isf = np.array([[1.0, -1.0]])
    same_device = np.array([[[4.0, 4.0]]])
    two_devices = np.array([[[4.0, 0.0], [0.0, 4.0]]])
    assert noise.flicker_term(isf, same_device) == pytest.approx(0.0)
    assert noise.flicker_term(isf, two_devices) == pytest.approx(2.0)
    with pytest.raises(NoiseError):
        noise.flicker_term(isf, np.array([[[4.0, 4.0, 4.0]]]))


def test_ring_phase_noise_falls_20_db_a_decade_and_30_below_the_corner():
    offsets = np.array([1e5, 1e6, 1e7])
    white = noise.decibels(noise.ring_phase_noise(offsets, 1e5, 0.0))
    assert np.diff(white) == pytest.approx([-20.0, -20.0])
    assert white[1] == pytest.approx(10 * math.log10(1e5 / (2 * (2 * math.pi * 1e6) ** 2)))
    corner = noise.ring_phase_noise(np.array([1e3, 1e4]), 1e5, 1e5 * 1e9)
    assert noise.decibels(corner[1]) - noise.decibels(corner[0]) == pytest.approx(-30.0, abs=0.01)


# Loop shaping
def first_order(offsets, corner):
    return corner / (1j * offsets)


def test_ring_noise_is_high_passed_by_a_first_order_loop():
    offsets = np.array([1e5, 1e6, 1e7])
    shaped = noise.ring_output(np.ones(3), first_order(offsets, 1e6))
    assert shaped == pytest.approx([1 / 101, 0.5, 100 / 101])


def test_pump_noise_is_low_passed_with_n_and_icp():
    offsets = np.array([1e4, 1e6, 1e8])
    shaped = noise.pump_output(np.full(3, 1e-24), first_order(offsets, 1e6), 28, 35e-6)
    inband = (28 * 2 * math.pi / 35e-6) ** 2 * 1e-24 / 2
    assert shaped[0] == pytest.approx(inband, rel=1e-3)
    assert shaped[1] == pytest.approx(inband / 2)
    assert shaped[2] == pytest.approx(inband * 1e-4, rel=1e-3)


def test_filter_noise_follows_kv_over_f_above_the_loop():
    offsets = np.array([1e4, 1e8])
    shaped = noise.filter_output(np.full(2, 1e-16), first_order(offsets, 1e6), 20e9, offsets)
    assert shaped[1] == pytest.approx((20e9 / 1e8) ** 2 * 1e-16 / 2, rel=1e-3)
    assert shaped[0] == pytest.approx((20e9 / 1e6) ** 2 * 1e-16 / 2, rel=1e-3)


# Jitter and figures
def test_flat_phase_noise_gives_known_rms_jitter():
    offsets = noise.log_grid(1e4, 1e8, 50)
    rms = noise.rms_jitter(offsets, np.full(offsets.shape, 1e-12), 7e9)
    assert rms == pytest.approx(math.sqrt(2 * 1e-12 * (1e8 - 1e4)) / (2 * math.pi * 7e9), rel=1e-9)
    assert rms * 1e12 == pytest.approx(0.3215, abs=1e-4)


def test_jitter_refuses_missing_garbled_and_unordered_input():
    offsets = noise.log_grid(1e4, 1e8, 10)
    flat = np.full(offsets.shape, 1e-12)
    with pytest.raises(NoiseError):
        noise.rms_jitter(offsets, flat[:-1], 7e9)
    with pytest.raises(NoiseError):
        noise.rms_jitter(offsets[::-1], flat, 7e9)
    with pytest.raises(NoiseError):
        noise.rms_jitter(offsets, np.where(offsets > 1e6, np.nan, flat), 7e9)
    with pytest.raises(NoiseError):
        noise.rms_jitter(offsets, -flat, 7e9)
    with pytest.raises(NoiseError):
        noise.rms_jitter([], [], 7e9)


def test_figure_of_merit_of_a_known_oscillator():
    assert noise.figure_of_merit(-100.0, 1e6, 1e9, 1e-3) == pytest.approx(-160.0)
    assert noise.figure_of_merit(-100.0, 1e6, 1e9, 10e-3) == pytest.approx(-150.0)


# Calibrated code and decks of the jitter bench
def calibration_rows():
    return [{"ratio": 27.0, "band": 1.0, "dac": 20.0, "failed": 0.0},
            {"ratio": 28.0, "band": 3.0, "dac": 17.0, "failed": 0.0}]


@pytest.mark.parametrize("order", [1, -1])
def test_calibrated_code_is_that_of_ratio_28_in_either_order(order):
    import jitter
    assert jitter.ratio_codes(calibration_rows()[::order], 28) == (3, 17)
    assert jitter.ratio_codes(calibration_rows()[::order], 27) == (1, 20)


def test_calibrated_code_refuses_a_failed_missing_or_garbled_row():
    import jitter
    from ingra.measure import MeasureError
    rows = calibration_rows()
    with pytest.raises(MeasureError):
        jitter.ratio_codes(rows, 14)
    with pytest.raises(MeasureError):
        jitter.ratio_codes([rows[0], {**rows[1], "failed": 1.0}], 28)
    with pytest.raises(MeasureError):
        jitter.ratio_codes([rows[0], {**rows[1], "dac": math.nan}], 28)
    with pytest.raises(MeasureError):
        jitter.ratio_codes([rows[0], {key: value for key, value in rows[1].items() if key != "band"}], 28)
    with pytest.raises(MeasureError):
        jitter.ratio_codes(rows + [rows[1]], 28)


class DeckSetup:
    vdd = 0.7

    @staticmethod
    def includes():
        return ".include header\n.include cells\n"


def deck_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.strip()}


def test_pump_deck_sets_code_bits_low_first_and_both_sides_on():
    from ingra import fit
    lines = deck_lines(fit.pump_circuit(DeckSetup(), "pump", 19, "both", 0.36))
    assert [lines[f"Vd{k}"][-1] for k in range(5)] == ["{vdd}", "{vdd}", "0", "0", "{vdd}"]
    assert [lines[name][-1] for name in ("Vup", "Vupb", "Vdn", "Vdnb")] == ["{vdd}", "0", "{vdd}", "0"]
    assert lines["Vcp"] == ["cp", "0", "0.36"]
    lines = deck_lines(fit.pump_circuit(DeckSetup(), "pump"))
    assert [lines[f"Vd{k}"][-1] for k in range(5)] == ["0"] * 5
    assert [lines[name][-1] for name in ("Vup", "Vupb", "Vdn", "Vdnb")] == ["0", "{vdd}", "0", "{vdd}"]
    with pytest.raises(fit.FitError):
        fit.pump_circuit(DeckSetup(), "pump", 16, "up")


def test_ring_supply_feeds_the_ring_alone():
    from ingra import oscillator
    lines = deck_lines(oscillator.fixture(DeckSetup(), 3, 0.36, prescaler=False, ring_supply=True))
    assert lines["Vring_supply"] == ["ring_vdd", "0", "{vdd}"]
    assert lines["Xring"][-3:] == ["ring_vdd", "0", "ring"]
    assert lines["Xbuffer"][-3:] == ["vdd", "0", "buffer"]
    lines = deck_lines(oscillator.fixture(DeckSetup(), 3, 0.36, prescaler=False))
    assert "Vring_supply" not in lines
    assert lines["Xring"][-3:] == ["vdd", "0", "ring"]
