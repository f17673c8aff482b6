"""Phase noise and jitter from impulse sensitivity, device noise and the loop."""
import math

import numpy as np


class NoiseError(ValueError):
    """An input that can't give a phase noise or jitter figure."""


def finite_array(values, name, positive=False):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} is empty or not finite")
    if positive and np.any(array <= 0):
        raise NoiseError(f"{name} is not positive")
    return array


def log_grid(start, stop, per_decade):
    """Frequencies from start to stop, evenly spaced on a log scale."""
    if not 0 < start < stop or per_decade < 1:
        raise NoiseError(f"no log grid from {start:g} to {stop:g}")
    count = max(2, int(round(math.log10(stop / start) * per_decade)) + 1)
    return np.logspace(math.log10(start), math.log10(stop), count)


# Impulse sensitivity from charge kicks

def matched_delays(reference, kicked):
    """Kicked minus reference crossing time of each edge, at the reference times.

    Both arguments hold one array of crossing times for each node and edge, in
    the same order. The two runs must keep the same edges, so only the count
    common to both is taken.
    """
    if len(reference) != len(kicked) or not reference:
        raise NoiseError("the runs give different sets of edges")
    times, delays = [], []
    for base, moved in zip(reference, kicked):
        base = finite_array(base, "reference edges")
        moved = finite_array(moved, "kicked edges")
        count = min(base.size, moved.size)
        times.append(base[:count])
        delays.append(moved[:count] - base[:count])
    times = np.concatenate(times)
    order = np.argsort(times)
    return times[order], np.concatenate(delays)[order]


def kick_shifts(times, delays, kicks, period, settle, start):
    """Delay added by each kick, in seconds, positive when the kicked ring falls behind.

    The delay of the kicked run is read over the edges from `settle` periods
    after a kick to the next kick, as a straight line, so that a slow drift
    between the runs is carried across to the next window and taken out.
    The window before the first kick begins at start.
    """
    times = finite_array(times, "edge times")
    delays = finite_array(delays, "delays")
    kicks = finite_array(kicks, "kick times")
    if times.shape != delays.shape:
        raise NoiseError("edge times and delays differ in length")
    if np.any(np.diff(kicks) <= 0) or not start < kicks[0]:
        raise NoiseError("kicks must follow start in rising order")
    if not period > 0:
        raise NoiseError("the period is not positive")
    bounds = [(start, kicks[0])] + [(kick + settle * period, after)
                                    for kick, after in zip(kicks, list(kicks[1:]) + [math.inf])]
    lines = []
    for begin, end in bounds:
        inside = (times >= begin) & (times < end)
        if np.count_nonzero(inside) < 3 or np.ptp(times[inside]) < period / 2:
            raise NoiseError(f"too few edges from {begin * 1e9:.3f} ns to the next kick")
        centre = times[inside].mean()
        slope, value = np.polyfit(times[inside] - centre, delays[inside], 1)
        lines.append((centre, value, slope))
    return np.array([value - (before + slope * (centre - middle))
                     for (middle, before, slope), (centre, value, _) in zip(lines, lines[1:])])


def kick_phases(kicks, rises):
    """Phase of each kick as a fraction of the period, from the last rising edge before it to the next."""
    kicks = finite_array(kicks, "kick times")
    rises = finite_array(rises, "rising edges")
    index = np.searchsorted(rises, kicks, side="right") - 1
    if np.any(index < 0) or np.any(index + 1 >= rises.size):
        raise NoiseError("a kick lies outside the rising edges")
    return (kicks - rises[index]) / (rises[index + 1] - rises[index])


def impulse_sensitivity(shifts, charges, period):
    """Phase advance per charge, 2 pi (advance / T) / q, in rad/C: the ISF over q_max."""
    shifts = finite_array(shifts, "shifts")
    charges = finite_array(charges, "charges")
    if np.any(charges == 0) or not period > 0:
        raise NoiseError("a kick has no charge or the period is not positive")
    return -2 * math.pi * shifts / period / charges


def periodic_value(phases, values, at):
    """Linear interpolation of a function of phase with period 1."""
    phases = finite_array(phases, "phases") % 1.0
    values = finite_array(values, "values")
    if phases.shape != values.shape or phases.size < 3:
        raise NoiseError("a periodic function needs three or more points")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two points share a phase")
    wrapped = np.concatenate([[phases[-1] - 1], phases, [phases[0] + 1]])
    extended = np.concatenate([[values[-1]], values, [values[0]]])
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, extended)


def isf_summary(phases, values, points=4096):
    """RMS and mean of a periodic function over one period."""
    grid = np.arange(points) / points
    sampled = periodic_value(phases, values, grid)
    return float(np.sqrt(np.mean(sampled ** 2))), float(np.mean(sampled))


def linearity_error(single, double):
    """Largest difference between the sensitivity from a kick and from a kick twice as large, over the peak.

    Both arguments are sensitivities per charge at the same phases.
    """
    single = finite_array(single, "small-kick sensitivities")
    double = finite_array(double, "large-kick sensitivities")
    if single.shape != double.shape:
        raise NoiseError("the kick sizes were not checked at the same phases")
    peak = np.max(np.abs(np.concatenate([single, double])))
    if peak == 0:
        raise NoiseError("no kick moved the phase")
    return float(np.max(np.abs(double - single)) / peak)


# Device noise

def fit_white_flicker(frequencies, density):
    """White level A and flicker coefficient B of a power density A + B / f, by relative least squares.

    density is in units squared per hertz. A part that comes out negative is
    dropped and the other fitted alone.
    """
    frequencies = finite_array(frequencies, "frequencies", positive=True)
    density = finite_array(density, "noise density")
    if frequencies.shape != density.shape or frequencies.size < 3:
        raise NoiseError("a noise fit needs three or more points of frequency and density")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    if np.all(density == 0):
        return 0.0, 0.0
    weight = 1 / np.where(density > 0, density, density[density > 0].min())
    columns = np.stack([np.ones_like(frequencies), 1 / frequencies], axis=1) * weight[:, None]
    white, flicker = np.linalg.lstsq(columns, density * weight, rcond=None)[0]
    if white < 0:
        white, flicker = 0.0, float(np.sum(density * weight ** 2 / frequencies) / np.sum((weight / frequencies) ** 2))
    elif flicker < 0:
        white, flicker = float(np.sum(density * weight ** 2) / np.sum(weight ** 2)), 0.0
    return float(white), float(flicker)


def white_term(isf, white):
    """Mean over the instants of the sum over the nodes of ISF^2 times the white density (rad^2/s).

    isf and white have one row a node and one column an instant spread evenly over a period.
    """
    isf = finite_array(isf, "ISF")
    white = finite_array(white, "white densities")
    if isf.shape != white.shape or isf.ndim != 2:
        raise NoiseError("the ISF and the white densities differ in shape")
    if np.any(white < 0):
        raise NoiseError("a white density is negative")
    return float(np.sum(np.mean(isf ** 2 * white, axis=1)))


def flicker_term(isf, flicker):
    """Sum over nodes and devices of the squared mean of ISF times the root of the flicker coefficient.

    flicker has one entry a node, a device and an instant. Each device's slow
    noise is one source modulated over the cycle, so its parts add as
    amplitudes, while devices add as powers.
    """
    isf = finite_array(isf, "ISF")
    flicker = finite_array(flicker, "flicker coefficients")
    if flicker.ndim != 3 or flicker.shape[0] != isf.shape[0] or flicker.shape[2] != isf.shape[1]:
        raise NoiseError("the ISF and the flicker coefficients differ in shape")
    if np.any(flicker < 0):
        raise NoiseError("a flicker coefficient is negative")
    weighted = np.mean(isf[:, None, :] * np.sqrt(flicker), axis=2)
    return float(np.sum(weighted ** 2))


def ring_phase_noise(offsets, white, flicker):
    """Free-running single-sideband phase noise L(f), linear, from the white and flicker terms."""
    offsets = finite_array(offsets, "offsets", positive=True)
    if white < 0 or flicker < 0:
        raise NoiseError("a noise term is negative")
    omega = 2 * math.pi * offsets
    return (white + flicker / offsets) / (2 * omega ** 2)


# Loop shaping

def ring_output(phase_noise, gain):
    """Ring phase noise at the output, high-passed by 1 / (1 + G)."""
    return np.asarray(phase_noise) * np.abs(1 / (1 + np.asarray(gain))) ** 2


def pump_output(current_density, gain, ratio, icp):
    """Phase noise at the output from a pump noise current density (A^2/Hz), through N G / (1 + G) 2 pi / ICP."""
    if not icp > 0 or not ratio > 0:
        raise NoiseError("ICP and the ratio must be positive")
    gain = np.asarray(gain)
    transfer = ratio * gain / (1 + gain) * 2 * math.pi / icp
    return np.abs(transfer) ** 2 * np.asarray(current_density) / 2


def filter_output(voltage_density, gain, kv, offsets):
    """Phase noise at the output from a control voltage noise density (V^2/Hz), through 2 pi KV / s / (1 + G)."""
    if not kv > 0:
        raise NoiseError("the ring gain must be positive")
    offsets = finite_array(offsets, "offsets", positive=True)
    transfer = 2 * math.pi * kv / (2j * math.pi * offsets) / (1 + np.asarray(gain))
    return np.abs(transfer) ** 2 * np.asarray(voltage_density) / 2


# Figures

def rms_jitter(offsets, phase_noise, carrier):
    """RMS jitter in seconds, sqrt(2 integral L df) / (2 pi f0), by the trapezoid rule over the offsets."""
    offsets = finite_array(offsets, "offsets", positive=True)
    phase_noise = finite_array(phase_noise, "phase noise")
    if offsets.shape != phase_noise.shape or offsets.size < 2:
        raise NoiseError("offsets and phase noise differ in length")
    if np.any(np.diff(offsets) <= 0):
        raise NoiseError("offsets must rise")
    if np.any(phase_noise < 0):
        raise NoiseError("a phase noise density is negative")
    if not carrier > 0:
        raise NoiseError("the carrier frequency is not positive")
    area = np.sum((phase_noise[1:] + phase_noise[:-1]) / 2 * np.diff(offsets))
    return math.sqrt(2 * area) / (2 * math.pi * carrier)


def decibels(phase_noise):
    phase_noise = finite_array(phase_noise, "phase noise", positive=True)
    return 10 * np.log10(phase_noise)


def figure_of_merit(phase_noise_dbc, offset, carrier, power):
    """Oscillator figure of merit L(f) - 20 log(f0 / f) + 10 log(P / 1 mW), in dB."""
    if not offset > 0 or not carrier > 0 or not power > 0:
        raise NoiseError("offset, carrier and power must be positive")
    return phase_noise_dbc - 20 * math.log10(carrier / offset) + 10 * math.log10(power / 1e-3)
