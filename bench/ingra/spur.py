"""Fractional spurs from the ring phase of a model run."""
import csv
import math

import numpy as np

from .measure import MeasureError

REFERENCE_HZ = 250e6

# Flat-top window: a tone between two bins reads within 0.02 dB of its level
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)

# Offsets below this many bins lie in the window's main lobe around zero
LOWEST_BIN = 10

# Largest drift of a locked record, in ring cycles a reference cycle
# A record whose word or sign is wrong runs away by whole ring cycles a
# cycle; a locked one drifts by parts in 1e8 while the filter settles.
DRIFT_LIMIT = 1e-5
SHORTEST = 1024


def read_phase(path):
    """Residual ring phase of each reference cycle from a model record, in ring cycles."""
    try:
        with open(path) as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows or rows[0] != ["cycle", "residual_cycles"]:
        raise MeasureError(f"{path}: not a phase record (header {rows[0] if rows else 'missing'})")
    cycles, residual = [], []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 2:
            raise MeasureError(f"{path}:{number}: {len(row)} fields, not 2")
        try:
            cycles.append(int(row[0]))
            residual.append(float(row[1]))
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    residual = np.array(residual)
    if len(residual) < SHORTEST:
        raise MeasureError(f"{path}: {len(residual)} cycles, fewer than {SHORTEST}")
    if cycles != list(range(len(cycles))):
        raise MeasureError(f"{path}: cycles are not numbered 0, 1, 2 and so on")
    if not np.all(np.isfinite(residual)):
        raise MeasureError(f"{path}: a residual is not finite")
    return residual


def locked_phase(residual):
    """Phase in radians with its mean and slope removed, refused when the record runs away."""
    cycles = np.arange(len(residual), dtype=float)
    slope, intercept = np.polyfit(cycles, residual, 1)
    if abs(slope) > DRIFT_LIMIT:
        raise MeasureError(f"the ring phase drifts {slope:.3g} ring cycles a reference cycle: "
                           "the record is not locked at its word")
    return 2 * math.pi * (residual - (slope * cycles + intercept))


def flat_top(count):
    phase = 2 * math.pi * np.arange(count) / count
    return sum((-1) ** k * weight * np.cos(k * phase) for k, weight in enumerate(FLAT_TOP))


def sidebands(phase, reference_hz=REFERENCE_HZ):
    """Offsets in Hz and the level in dBc of each sideband that a phase tone at that offset gives.

    A tone of A radians in the phase puts a sideband of A/2 on each side of
    the carrier.
    """
    window = flat_top(len(phase))
    spectrum = np.fft.rfft(phase * window)
    amplitude = 2 * np.abs(spectrum) / window.sum()
    offsets = np.arange(len(spectrum)) * reference_hz / len(phase)
    with np.errstate(divide="ignore"):
        return offsets, 20 * np.log10(amplitude / 2)


def largest_spur(phase, reference_hz=REFERENCE_HZ):
    """Level in dBc and offset in Hz of the highest sideband from LOWEST_BIN bins up to half the reference."""
    offsets, levels = sidebands(phase, reference_hz)
    inside = slice(LOWEST_BIN, len(offsets))
    k = LOWEST_BIN + int(np.argmax(levels[inside]))
    return float(levels[k]), float(offsets[k])


def record_spur(path, reference_hz=REFERENCE_HZ):
    """Largest spur of a model phase record, with the lowest offset searched."""
    phase = locked_phase(read_phase(path))
    level, offset = largest_spur(phase, reference_hz)
    return {"spur_dbc": level, "offset_hz": offset, "lowest_hz": LOWEST_BIN * reference_hz / len(phase),
            "rms_rad": float(np.std(phase))}
