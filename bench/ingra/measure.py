"""Waveform measurements shared by the INGRA benches."""
import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that can't give the figure asked for."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file of (time, value) column pairs into named arrays."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if raw.shape[0] < 2 or raw.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns for {names}, found {raw.shape[1]}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: non-numeric value")
    time = raw[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: raw[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings need two equal arrays of at least two points")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, first=1):
    """Mean frequency from rising-edge times, skipping the first edges."""
    edges = np.asarray(edges, dtype=float)[first:]
    if edges.size < 3:
        raise MeasureError(f"too few edges for a frequency ({edges.size})")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus the nearest reference edge, one value a reference edge.

    Positive means the feedback is late. A reference edge with no feedback edge
    within half a period gives nan.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("need two reference edges")
    half = 0.5 * np.median(np.diff(ref_edges))
    errors = np.full(ref_edges.size, np.nan)
    if fb_edges.size == 0:
        return errors
    for index, edge in enumerate(ref_edges):
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < half:
            errors[index] = nearest - edge
    return errors


def held_from(flags, none=None):
    """First 1-based position from which every flag to the end is true."""
    flags = [bool(flag) for flag in flags]
    if not flags:
        raise MeasureError("no flags")
    if none is None:
        none = len(flags) + 1
    if not flags[-1]:
        return none
    position = len(flags)
    while position > 1 and flags[position - 2]:
        position -= 1
    return position


def settle_cycle(errors, tolerance, none=None):
    """First 1-based cycle from which |error| stays within tolerance to the end."""
    errors = np.asarray(errors, dtype=float)
    return held_from(np.isfinite(errors) & (np.abs(errors) <= tolerance), none)


def settled_cycles(errors, tolerance):
    """Cycles at the end of a run with |error| within tolerance; 0 when the last one is outside."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no phase errors")
    inside = np.isfinite(errors) & (np.abs(errors) <= tolerance)
    count = 0
    for flag in inside[::-1]:
        if not flag:
            break
        count += 1
    return count


def settling_error(errors, reference, step):
    """Largest difference between two runs' phase errors, cycle by cycle, in percent of the step."""
    errors = np.asarray(errors, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if errors.shape != reference.shape or errors.size == 0:
        raise MeasureError(f"phase errors of {errors.size} and {reference.size} cycles can't be compared")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(reference))):
        raise MeasureError("a cycle has no phase error")
    if not step > 0:
        raise MeasureError("the step must be positive")
    return float(np.max(np.abs(errors - reference))) / step * 100


def mean_power(time, current, supply, start, stop):
    """Mean power drawn between start and stop, from the supply source's current.

    ngspice gives a voltage source's current flowing into its positive node, so
    a source that delivers power shows a negative current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = np.interp(grid, time, -current)
    return supply * np.trapezoid(drawn, grid) / (stop - start)


def window_mean(time, value, start, stop):
    """Time-weighted mean of value between start and stop."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def waveform(time, value, what):
    """time and value as float arrays, refused unless equal, finite, at least two points and in time order."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError(f"{what} needs two equal arrays of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a time or value is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def last_rise(time, value, window):
    """Highest value of a run and its rise over the run's last window, as (highest, rise).

    A rise at or below a tolerance says that the waveform has stopped rising.
    """
    time, value = waveform(time, value, "a rise")
    if not 0 < window <= time[-1] - time[0]:
        raise MeasureError(f"a window of {window:g} s does not fit a run of {time[-1] - time[0]:g} s")
    rise = value[-1] - np.interp(time[-1] - window, time, value)
    return float(np.max(value)), float(rise)


def switch_step(time, value, moment, period, cycles):
    """Largest move of the period mean of value over the cycles after moment, against the period before.

    Period means remove the ripple of each reference cycle, and several cycles
    catch the slow part of a step, as the C1 node settles against vctrl. The
    move keeps its sign.
    """
    before = window_mean(time, value, moment - period, moment)
    moves = [window_mean(time, value, moment + k * period, moment + (k + 1) * period) - before
             for k in range(cycles)]
    return max(moves, key=abs)


def band_reach(table, low, high):
    """Frequency range of each band over the control range, from its sampled curve.

    table maps a band code to a list of (vctrl, frequency) points.
    """
    reach = {}
    for code, points in table.items():
        inside = [f for v, f in points if low - 1e-9 <= v <= high + 1e-9]
        if len(inside) < 2 or not all(math.isfinite(f) for f in inside):
            raise MeasureError(f"band {code}: fewer than two valid points in {low} to {high} V")
        reach[code] = (min(inside), max(inside))
    return reach


def cover(reach, f_low, f_high, points=701):
    """Fewest band codes that reach any frequency from f_low to f_high."""
    if not reach:
        raise MeasureError("no bands")
    fewest = None
    for target in np.linspace(f_low, f_high, points):
        count = sum(1 for low, high in reach.values() if low <= target <= high)
        fewest = count if fewest is None else min(fewest, count)
    return fewest


def kv_ratio(points, low, high):
    """Largest local gain over the secant from low to high, for one band's curve."""
    points = sorted((v, f) for v, f in points if low - 1e-9 <= v <= high + 1e-9)
    if len(points) < 3:
        raise MeasureError("need three points for a local gain")
    volts = np.array([v for v, _ in points])
    freqs = np.array([f for _, f in points])
    secant = (freqs[-1] - freqs[0]) / (volts[-1] - volts[0])
    if secant == 0:
        raise MeasureError("flat curve")
    local = np.diff(freqs) / np.diff(volts)
    return float(np.max(local / secant))


def solve_control(points, target):
    """Control voltage at which one band's curve reaches target, by linear interpolation."""
    points = sorted(points)
    volts = np.array([v for v, _ in points])
    freqs = np.array([f for _, f in points])
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("frequency does not rise with the control voltage")
    if not freqs[0] <= target <= freqs[-1]:
        raise MeasureError(f"{target:g} Hz is outside {freqs[0]:g} to {freqs[-1]:g} Hz")
    return float(np.interp(target, freqs, volts))


def modulus_periods(rises, falls, clock_edges, moduli):
    """Each feedback period as (modulus, modulus before, clock edges counted), from the first rising edge.

    moduli[0] holds from the start and moduli[k] from the k-th falling fb edge
    on, the last one to the end. A period runs from one rising fb edge to the
    next and takes the modulus of the last falling edge before it. A run that
    ends before the last modulus has had its period raises.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    moduli = np.asarray(moduli)
    for edges in (rises, falls, clock_edges):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError("edge times must be finite and rising")
    if moduli.ndim != 1 or moduli.size < 2 or moduli.dtype.kind not in "iu" or np.any(moduli < 1):
        raise MeasureError("moduli must be a list of two or more positive integers")
    if rises.size < 3:
        raise MeasureError(f"too few feedback edges ({rises.size})")

    # one falling edge between rising edges
    applied = np.searchsorted(falls, rises)
    if np.any(np.diff(applied) != 1):
        raise MeasureError("rising and falling feedback edges do not alternate")

    # count the clock edges of each period against its modulus
    counts = np.searchsorted(clock_edges, rises[1:]) - np.searchsorted(clock_edges, rises[:-1])
    index = applied[:-1]
    if index[-1] < moduli.size - 1:
        raise MeasureError(f"the run ends at modulus {index[-1] + 1} of {moduli.size}")
    index = np.minimum(index, moduli.size - 1)
    return [(int(moduli[index[period]]), int(moduli[max(index[period] - 1, 0)]), int(counts[period]))
            for period in range(counts.size)]


def wrong_moduli(rises, falls, clock_edges, moduli, skip=1):
    """Feedback periods that do not hold their modulus of clock edges, as (misses, periods checked).

    Each miss is (period, modulus before, modulus, clock edges counted), with
    periods taken as modulus_periods takes them. The first skip periods are
    not checked.
    """
    periods = modulus_periods(rises, falls, clock_edges, moduli)
    if len(periods) <= skip:
        raise MeasureError(f"too few feedback periods ({len(periods)})")
    misses = [(period, before, modulus, counted)
              for period, (modulus, before, counted) in enumerate(periods)
              if period >= skip and counted != modulus]
    return misses, len(periods) - skip


def held_periods(periods, ratio, skip=1):
    """Clock edges counted in each period at ratio whose modulus before was the same, after the first skip periods."""
    return [counted for index, (modulus, before, counted) in enumerate(periods)
            if index >= skip and modulus == before == ratio]


def band_step(table, f_low, f_high):
    """Largest step between adjacent band codes at the same control voltage, within f_low to f_high.

    table maps a band code to a list of (vctrl, frequency) points. A step is the
    faster frequency of the pair over the slower, less one, and counts where the
    pair overlaps the range.
    """
    largest = None
    codes = sorted(table)
    for code, following in zip(codes, codes[1:]):
        if following != code + 1:
            continue
        for control, first in table[code]:
            matches = [f for v, f in table[following] if abs(v - control) < 1e-9]
            if not matches:
                continue
            slow, fast = sorted((first, matches[0]))
            if not (math.isfinite(slow) and slow > 0 and math.isfinite(fast)):
                raise MeasureError(f"band {code} or {following} at {control} V has no frequency")
            if slow <= f_high and fast >= f_low:
                step = fast / slow - 1
                largest = step if largest is None else max(largest, step)
    if largest is None:
        raise MeasureError(f"no adjacent codes at one control voltage within {f_low:g} to {f_high:g} Hz")
    return largest


def duty_cycle(time, value, level, start, stop):
    """Share of time above level over the whole periods between start and stop.

    A period runs from one interpolated rising crossing to the next and must
    hold exactly one falling crossing. Periods more than 20% from their median
    mean a glitch or a lost edge, and raise.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not a number")
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError(f"no whole period between {start:g} and {stop:g} s")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1 or np.any(np.searchsorted(rises, falls) != np.arange(1, rises.size)):
        raise MeasureError(f"a period between {start:g} and {stop:g} s has no single falling crossing")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.2):
        raise MeasureError(f"irregular periods between {start:g} and {stop:g} s")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def duty_track(time, value, level, start, stop, width, stuck=None):
    """Duty of each window of width from start to stop, as (window ends, duties).

    A window without a whole period raises, or reads stuck when one is given,
    as a clock that has not started yet does.
    """
    if not width > 0:
        raise MeasureError("the window width must be positive")
    count = int((stop - start) / width + 1e-9)
    if count < 1:
        raise MeasureError(f"no window of {width:g} s fits between {start:g} and {stop:g} s")
    ends = start + width * np.arange(1, count + 1)
    duties = []
    for end in ends:
        try:
            duties.append(duty_cycle(time, value, level, end - width, end))
        except MeasureError:
            if stuck is None:
                raise
            duties.append(stuck)
    return ends, np.array(duties)


def settled(readings, tolerance, count=2):
    """True when each of the last count readings is within tolerance of the one before.

    Three readings rather than two keep a loop that rings from passing at
    the turning point of a swing.
    """
    readings = np.asarray(readings, dtype=float)
    if count < 2 or readings.size < count:
        raise MeasureError(f"a settled check needs {max(count, 2)} readings")
    last = readings[-count:]
    if not np.all(np.isfinite(last)):
        raise MeasureError("a reading is not a number")
    return bool(np.all(np.abs(np.diff(last)) <= tolerance))


def settle_time(ends, readings, final, band, start):
    """Time from start to the end of the last window outside band around final; 0 if none is outside.

    ends and readings are the windows of duty_track. A track whose last
    window is outside the band has not settled and raises.
    """
    ends = np.asarray(ends, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if ends.shape != readings.shape or ends.size == 0:
        raise MeasureError("window ends and readings differ in length")
    position = held_from(np.isfinite(readings) & (np.abs(readings - final) <= band), none=0)
    if position == 0:
        raise MeasureError(f"the last window is more than {band:g} from {final:g}")
    return 0.0 if position == 1 else float(ends[position - 2] - start)


def worst_deviation(values, target):
    """Index and signed deviation of the value farthest from target."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not a number")
    index = int(np.argmax(np.abs(values - target)))
    return index, float(values[index] - target)


def window_charges(time, current, starts, width):
    """Charge of current over each window from start to start + width.

    Each window end moves to the nearest sample, and the samples between are
    summed by the trapezoidal rule. A capacitor held by an ideal source rings
    from step to step under trapezoidal integration; the rule that the
    simulator used gives that ringing no net charge between two of its
    samples, where an interpolated window end would pick up part of a swing.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError("charges need two equal arrays of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and np.all(np.isfinite(starts))):
        raise MeasureError("a time or current is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not width > 0 or starts.size == 0:
        raise MeasureError("charges need windows of positive width")
    charges = []
    for start in starts:
        if start < time[0] or start + width > time[-1]:
            raise MeasureError(f"window {start:g} to {start + width:g} s is outside the run")
        first = int(np.argmin(np.abs(time - start)))
        last = int(np.argmin(np.abs(time - start - width)))
        if last - first < 2:
            raise MeasureError(f"window from {start:g} s holds fewer than three samples")
        inside = slice(first, last + 1)
        charges.append(np.trapezoid(current[inside], time[inside]))
    return np.array(charges)


def charge_pairs(offsets, charges, what):
    """Offsets and charges as two finite 1-D arrays of one length, at least two each."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasureError(f"{what} needs two or more (offset, charge) pairs")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("an offset or charge is not a number")
    return offsets, charges


def zero_offset(offsets, charges):
    """Offset at which the charge crosses zero, interpolated between the two offsets that bracket it.

    The pairs may come in any order. The charge must rise with the offset, as
    a later feedback edge pumps more up; anything else raises. Returns None
    when zero lies outside the offsets.
    """
    offsets, charges = charge_pairs(offsets, charges, "a zero crossing")
    rank = np.argsort(offsets)
    offsets, charges = offsets[rank], charges[rank]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two charges at one offset")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError("the charge does not rise with the offset")
    if charges[0] > 0 or charges[-1] < 0:
        return None
    upper = int(np.searchsorted(charges, 0.0))
    if charges[upper] == 0:
        return float(offsets[upper])
    lower = upper - 1
    share = -charges[lower] / (charges[upper] - charges[lower])
    return float(offsets[lower] + share * (offsets[upper] - offsets[lower]))


def charge_curve(offsets, charges, current, slope_range=(0.5, 1.5)):
    """Charges per cycle in seconds of a current, with the offsets that gave them rising.

    A later feedback edge lengthens the up pulse alone, so the charge must
    rise with the offset at about the up current; a slope outside
    slope_range of current, or a falling one, raises.
    """
    offsets, charges = charge_pairs(offsets, charges, "a charge curve")
    if not (np.isfinite(current) and current > 0):
        raise MeasureError(f"a charge curve needs a positive current, not {current} A")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("the offsets of a charge curve must rise")
    scaled = charges / current
    slopes = np.diff(scaled) / np.diff(offsets)
    low, high = slope_range
    if np.any(slopes < low) or np.any(slopes > high):
        raise MeasureError("the charge rises with the offset at "
                           + ", ".join(f"{slope:.3g}" for slope in slopes)
                           + f" of the up current, outside {low:g} to {high:g}")
    return scaled


def window_tone(time, value, frequency, start, stop, degree=2, count=4000):
    """Peak amplitude of the component at frequency in the window from start to stop.

    A polynomial drift of the given degree is fitted together with the tone,
    so a settling waveform leaks less into it than with a straight line. The
    fit is weighted by a Hann window and the waveform is resampled on count
    uniform points first. The window need not hold whole cycles of frequency,
    so one window serves the tone and the empty frequencies beside it.
    """
    time, value = waveform(time, value, "a tone")
    if not (frequency > 0 and stop > start and int(degree) == degree and degree >= 0 and count > 4 * degree + 8):
        raise MeasureError("a tone needs a positive frequency, a window, a drift degree and enough points")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")
    if frequency * (stop - start) < 1:
        raise MeasureError(f"a window of {stop - start:g} s holds less than one cycle at {frequency:g} Hz")
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    sampled = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - start)
    span = (grid - start) / (stop - start) - 0.5
    basis = np.column_stack([span ** k for k in range(int(degree) + 1)] + [np.cos(phase), np.sin(phase)])
    root_hann = np.sin(np.pi * (np.arange(count) + 0.5) / count)
    solution = np.linalg.lstsq(root_hann[:, None] * basis, root_hann * sampled, rcond=None)[0]
    return float(np.hypot(solution[-2], solution[-1]))


def reference_ripple(time, value, reference, start, stop, empty, degree=2):
    """Ripple at the reference frequency over start to stop, and the floor of the same fit, as (ripple, floor).

    The floor is the largest tone that the fit finds at the empty
    frequencies, where the run holds only its numerical noise and settling.
    """
    if not empty:
        raise MeasureError("a floor needs at least one empty frequency")
    ripple = window_tone(time, value, reference, start, stop, degree)
    floor = max(window_tone(time, value, frequency, start, stop, degree) for frequency in empty)
    return ripple, floor


def spur_dbc(amplitude, gain, reference):
    """Reference spur in dBc from the control ripple at the reference frequency and the ring gain.

    Narrow-band FM: a ripple of peak amplitude A moves the ring by A times
    the gain, and each sideband is half the modulation index.
    """
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise MeasureError(f"ripple amplitude {amplitude} V gives no spur")
    if not (np.isfinite(gain) and gain > 0 and np.isfinite(reference) and reference > 0):
        raise MeasureError("the ring gain and the reference frequency must be positive")
    return float(20 * np.log10(amplitude * gain / (2 * reference)))


def tone_phasors(time, value, frequencies, start, stop, smooth=None, points=None):
    """Complex amplitudes of tones over start to stop, and the residual's share of the tones' rms.

    Each tone needs a whole number of cycles in the window. A mean and a
    straight line are fitted with the tones, so a slow drift does not leak
    into them, and the fit is weighted by a root Hann window. smooth, when
    given, first averages the waveform over that length (one clock period), so
    that the clock ripple leaves the residual. The phasor of a tone A cos(w t +
    p), with t from start, is A exp(j p).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("tones need two equal arrays of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a time or value is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not run forwards")
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(frequencies > 0):
        raise MeasureError("tones need positive frequencies")
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    cycles = frequencies * (stop - start)
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6):
        raise MeasureError("a tone has no whole number of cycles in the window")
    lead = 0.0 if smooth is None else smooth
    if smooth is not None and not smooth > 0:
        raise MeasureError("the smoothing length must be positive")
    if start - lead < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")

    # sample on a uniform grid, after a running mean over smooth
    count = points or int(np.ceil(20 * (stop - start) * frequencies.max()))
    count = max(count, 4 * frequencies.size + 8)
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    if smooth is None:
        sampled = np.interp(grid, time, value)
    else:
        area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
        sampled = (np.interp(grid, time, area) - np.interp(grid - smooth, time, area)) / smooth

    # fit mean, drift and tones with a root Hann weight
    phase = 2 * np.pi * np.outer(grid - start, frequencies)
    basis = np.column_stack([np.ones(count), grid - start, np.cos(phase), np.sin(phase)])
    weight = np.sin(np.pi * (np.arange(count) + 0.5) / count)
    solution = np.linalg.lstsq(weight[:, None] * basis, weight * sampled, rcond=None)[0]
    size = frequencies.size
    phasors = solution[2:2 + size] - 1j * solution[2 + size:]
    tones = basis[:, 2:] @ solution[2:]
    residual = sampled - basis @ solution
    tone_rms = np.sqrt(np.sum(weight ** 2 * tones ** 2) / np.sum(weight ** 2))
    if not tone_rms > 0:
        raise MeasureError("the waveform holds none of the tones")
    residual_rms = np.sqrt(np.sum(weight ** 2 * residual ** 2) / np.sum(weight ** 2))
    return phasors, float(residual_rms / tone_rms)


def loop_gains(time, drive, back, frequencies, start, stop, smooth=None, residual=0.1):
    """Loop gain at each tone from a series voltage injection, T = -back / drive.

    drive is the node on the load side of the injection and back the node on
    the side that drives it, so the loop carries back to drive. A waveform
    whose residual after the tones is above residual of their rms (a loop
    that rings or has not settled) raises.
    """
    gains = []
    for name, value in (("drive", drive), ("back", back)):
        phasors, share = tone_phasors(time, value, frequencies, start, stop, smooth)
        if share > residual:
            raise MeasureError(f"the {name} waveform is {share * 100:.0f}% residual after the tones")
        gains.append(phasors)
    if np.any(np.abs(gains[0]) == 0):
        raise MeasureError("a tone is missing from the drive side")
    return -gains[1] / gains[0]


def phase_margin(frequencies, gains):
    """Phase margin in degrees and crossover frequency of a loop gain given at tones, worst crossing.

    At each crossing the phase of the lower tone is taken in (-360, 0]
    degrees, as a negative-feedback loop has it, so a loop of the wrong sign
    reads 180 degrees less. Only the two tones that bracket a crossing are
    used, because the tones far below it have little signal on the drive
    side. Magnitude and phase are interpolated in log frequency. A gain that
    does not cross unity between the tones raises.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 2:
        raise MeasureError("a phase margin needs gains at two tones or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise MeasureError("a frequency or gain is not a number")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("tones must rise from a positive frequency")
    if np.any(gains == 0):
        raise MeasureError("a gain is zero")
    magnitude = np.log(np.abs(gains))
    scale = np.log(frequencies)
    worst = None
    for index in range(frequencies.size - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if not (low >= 0 > high or low < 0 <= high):
            continue
        phase = np.unwrap(np.angle(gains[index:index + 2]))
        phase -= 2 * np.pi * np.ceil(phase[0] / (2 * np.pi))
        share = low / (low - high)
        crossing = scale[index] + share * (scale[index + 1] - scale[index])
        margin = 180 + np.degrees(phase[0] + share * (phase[1] - phase[0]))
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(np.exp(crossing)))
    if worst is None:
        raise MeasureError(f"the loop gain does not cross unity from {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return worst
