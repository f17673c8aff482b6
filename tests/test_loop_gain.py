"""Tests of the tone, loop-gain and phase-margin measurements of the duty bench."""
import numpy as np
import pytest

from ingra import measure
from ingra.measure import MeasureError

TONES = 25e6 * np.array([1, 3, 5, 7, 9, 11, 13, 15, 19])
CLOCK = 7e9
STEP = 1e-12
START = 10e-9
STOP = 50e-9


def integrator(crossover, pole, sign=1.0):
    """Loop gain of an integrator with unity gain at crossover and one pole."""
    def gain(frequency):
        s = 2j * np.pi * frequency
        return sign * 2 * np.pi * crossover / s / (1 + s / (2 * np.pi * pole))
    return gain


def waveforms(loop, ripple=1e-3, drift=0.0, extra=None):
    """Drive and back nodes of a series injection of 1 mV tones into loop, with clock ripple and a drift."""
    time = np.arange(0.0, 60e-9, STEP)
    drive = 0.35 + ripple * np.sin(2 * np.pi * CLOCK * time) + drift * time
    back = 0.35 + 2 * ripple * np.cos(2 * np.pi * CLOCK * time) + drift * time
    for index, frequency in enumerate(TONES):
        injected = 1e-3 * np.exp(1j * np.pi * index ** 2 / TONES.size)
        gain = loop(frequency)
        phase = np.exp(2j * np.pi * frequency * time)
        drive += (injected / (1 + gain) * phase).real
        back += (-gain * injected / (1 + gain) * phase).real
    if extra is not None:
        back += extra(time)
    return time, drive, back


def exact_margin(loop):
    """Crossover and margin of loop on a fine grid."""
    grid = np.logspace(6, 9.5, 400001)
    crossing = grid[np.argmin(np.abs(np.abs(loop(grid)) - 1))]
    return crossing, 180 + np.degrees(np.angle(loop(crossing)))


# phasors of known tones
def test_phasors_give_amplitude_and_phase_through_ripple_and_drift():
    time = np.arange(0.0, 60e-9, STEP)
    value = (0.3 + 5e6 * time + 2e-3 * np.cos(2 * np.pi * 75e6 * (time - START) + 0.7)
             - 1e-3 * np.sin(2 * np.pi * 175e6 * (time - START)) + 4e-3 * np.sin(2 * np.pi * CLOCK * time))
    phasors, residual = measure.tone_phasors(time, value, [75e6, 175e6], START, STOP, smooth=1 / CLOCK)
    assert phasors[0] == pytest.approx(2e-3 * np.exp(0.7j) * np.sinc(75e6 / CLOCK) * np.exp(-1j * np.pi * 75e6 / CLOCK),
                                       abs=2e-6)
    assert phasors[1] == pytest.approx(1e-3 * np.exp(0.5j * np.pi) * np.sinc(175e6 / CLOCK)
                                       * np.exp(-1j * np.pi * 175e6 / CLOCK), abs=2e-6)
    assert residual < 0.01


# loop gain and margin with a known answer
def test_loop_gain_and_margin_of_a_known_loop():
    loop = integrator(100e6, 200e6)
    time, drive, back = waveforms(loop)
    gains = measure.loop_gains(time, drive, back, TONES, START, STOP, smooth=1 / CLOCK)
    assert np.max(np.abs(gains / loop(TONES) - 1)) < 1e-4
    crossing, margin = exact_margin(loop)
    found_margin, found_crossing = measure.phase_margin(TONES, gains)
    assert found_margin == pytest.approx(margin, abs=0.5)
    assert found_crossing == pytest.approx(crossing, rel=0.02)


def test_margin_follows_the_loop_gain():
    # twice the gain moves the crossover up and takes margin off
    time, drive, back = waveforms(integrator(200e6, 200e6))
    gains = measure.loop_gains(time, drive, back, TONES, START, STOP, smooth=1 / CLOCK)
    crossing, margin = exact_margin(integrator(200e6, 200e6))
    found_margin, found_crossing = measure.phase_margin(TONES, gains)
    assert found_margin == pytest.approx(margin, abs=0.5)
    assert found_crossing == pytest.approx(crossing, rel=0.02)
    assert found_margin < 60 < exact_margin(integrator(100e6, 200e6))[1]


def test_a_drift_does_not_move_the_margin():
    loop = integrator(100e6, 200e6)
    time, drive, back = waveforms(loop, drift=2e5)
    gains = measure.loop_gains(time, drive, back, TONES, START, STOP, smooth=1 / CLOCK)
    assert measure.phase_margin(TONES, gains)[0] == pytest.approx(exact_margin(loop)[1], abs=0.5)


# signs and swapped nodes
def test_a_loop_of_the_wrong_sign_reads_180_degrees_less():
    time, drive, back = waveforms(integrator(100e6, 200e6, sign=-1.0))
    gains = measure.loop_gains(time, drive, back, TONES, START, STOP, smooth=1 / CLOCK)
    assert measure.phase_margin(TONES, gains)[0] == pytest.approx(exact_margin(integrator(100e6, 200e6))[1] - 180,
                                                                abs=0.5)


def test_swapped_nodes_read_a_negative_margin():
    time, drive, back = waveforms(integrator(100e6, 200e6))
    gains = measure.loop_gains(time, back, drive, TONES, START, STOP, smooth=1 / CLOCK)
    assert measure.phase_margin(TONES, gains)[0] < -45


# the worst of several crossings, either way round
def test_the_worst_crossing_is_taken_in_both_orders():
    frequencies = np.array([50e6, 100e6, 200e6, 400e6])
    # crosses down between 50 and 100 MHz, up between 100 and 200, down between 200 and 400
    magnitudes = np.array([2.0, 0.5, 2.0, 0.5])
    for early, late, worst in ((-120.0, -160.0, 20.0), (-160.0, -120.0, 20.0)):
        phases = np.radians([early, early, late, late])
        gains = magnitudes * np.exp(1j * phases)
        margin, crossing = measure.phase_margin(frequencies, gains)
        assert margin == pytest.approx(worst)
        assert (crossing < 100e6) == (early < late)


# missing and garbled input
def test_missing_and_garbled_waveforms_raise():
    time, drive, back = waveforms(integrator(100e6, 200e6))
    with pytest.raises(MeasureError):
        measure.loop_gains(time[:-1], drive, back, TONES, START, STOP)
    with pytest.raises(MeasureError):
        measure.loop_gains(time, np.where(time > 30e-9, np.nan, drive), back, TONES, START, STOP)
    with pytest.raises(MeasureError):
        measure.loop_gains(time[::-1], drive, back, TONES, START, STOP)
    with pytest.raises(MeasureError):
        measure.loop_gains(time, drive, back, TONES, START, 70e-9)
    with pytest.raises(MeasureError):
        measure.loop_gains(time, drive, back, TONES, 1e-12, 40e-9, smooth=1 / CLOCK)
    with pytest.raises(MeasureError):
        measure.loop_gains(time, drive, back, TONES, START, 45e-9)
    with pytest.raises(MeasureError):
        measure.loop_gains(time, drive, back, [], START, STOP)
    with pytest.raises(MeasureError):
        measure.loop_gains([], [], [], TONES, START, STOP)
    with pytest.raises(MeasureError):
        measure.loop_gains(time, np.full_like(drive, 0.35), back, TONES, START, STOP)


def test_a_ringing_loop_is_refused():
    # a 290 MHz limit cycle of 5 mV on the back node, between two tones
    time, drive, back = waveforms(integrator(100e6, 200e6), extra=lambda t: 5e-3 * np.sin(2 * np.pi * 290e6 * t))
    with pytest.raises(MeasureError):
        measure.loop_gains(time, drive, back, TONES, START, STOP, smooth=1 / CLOCK)


def test_a_margin_needs_a_crossing_and_clean_gains():
    loop = integrator(100e6, 200e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(TONES[:2], loop(TONES[:2]))
    with pytest.raises(MeasureError):
        measure.phase_margin(TONES[-3:], loop(TONES[-3:]))
    with pytest.raises(MeasureError):
        measure.phase_margin(TONES[::-1], loop(TONES[::-1]))
    with pytest.raises(MeasureError):
        measure.phase_margin(TONES, np.where(TONES > 200e6, np.nan, loop(TONES)))
    with pytest.raises(MeasureError):
        measure.phase_margin(TONES[:1], loop(TONES[:1]))
    with pytest.raises(MeasureError):
        measure.phase_margin(TONES, loop(TONES)[:-1])
