"""Tests of the fractional spur measurement on model phase records."""
import math

import numpy as np
import pytest

from ingra import spur
from ingra.measure import MeasureError

CYCLES = 16384
RATIO = 27.369995


def write_record(path, residual):
    lines = ["cycle,residual_cycles"] + [f"{k},{value:.9e}" for k, value in enumerate(residual)]
    path.write_text("\n".join(lines) + "\n")
    return path


def ring_phase(tone_cycles, offset_hz, seed=1):
    """Residual ring phase of a locked run: noise, a small drift and one tone, in ring cycles."""
    generator = np.random.default_rng(seed)
    cycles = np.arange(CYCLES)
    tone = tone_cycles * np.sin(2 * math.pi * offset_hz * cycles / spur.REFERENCE_HZ + 0.4)
    return 1e-5 * generator.standard_normal(CYCLES) + 2e-9 * cycles + 0.013 + tone


def test_known_tone_reads_its_level(tmp_path):
    # 3e-4 ring cycles of phase is 1.885 mrad, a sideband of -60.5 dBc
    amplitude = 3e-4
    expected = 20 * math.log10(math.pi * amplitude)
    print(f"tone of {expected:.2f} dBc between two bins")
    offset = 40.37 * spur.REFERENCE_HZ / CYCLES
    found = spur.record_spur(write_record(tmp_path / "phase.csv", ring_phase(amplitude, offset)))
    assert found["spur_dbc"] == pytest.approx(expected, abs=0.5)
    assert found["offset_hz"] == pytest.approx(offset, abs=spur.REFERENCE_HZ / CYCLES)


def test_tone_below_the_lowest_offset_is_left_out(tmp_path):
    offset = 3 * spur.REFERENCE_HZ / CYCLES
    found = spur.record_spur(write_record(tmp_path / "phase.csv", ring_phase(3e-4, offset)))
    assert found["spur_dbc"] < 20 * math.log10(math.pi * 3e-4) - 20


def test_swapped_sign_of_the_word_is_caught(tmp_path):
    # The residual takes k times N.F off the count; added instead, the record runs away.
    cycles = np.arange(CYCLES)
    counts = RATIO * cycles + ring_phase(3e-4, 2e6)
    swapped = counts + RATIO * cycles
    with pytest.raises(MeasureError, match="drifts"):
        spur.record_spur(write_record(tmp_path / "phase.csv", swapped))


def test_garbled_records_fail(tmp_path):
    good = ring_phase(3e-4, 2e6)
    path = write_record(tmp_path / "phase.csv", good)
    text = path.read_text().splitlines()
    cases = {
        "word": text[:100] + ["99,1.2x3"] + text[101:],
        "short row": text[:100] + ["99"] + text[101:],
        "gap": text[:100] + text[101:],
        "nan": text[:100] + ["99,nan"] + text[101:],
        "header": ["cycle,phase"] + text[1:],
        "short": text[:500],
        "empty": [],
    }
    for name, lines in cases.items():
        print(f"garbled record: {name}")
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(MeasureError):
            spur.record_spur(path)
    with pytest.raises(MeasureError):
        spur.record_spur(tmp_path / "missing.csv")
