"""Tests of the model bench's fractional words and charge curve."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
loop_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_bench)
EQUATIONS = loop_bench.fit.loop_equations()


def test_words_cover_every_fraction_at_both_ends_and_end_in_a_ratio_write():
    for ratio in loop_bench.FRACTION_RATIOS:
        words = [word.split(":") for word in loop_bench.fraction_words(ratio).split(",")]
        print(f"ratio {ratio}: {words}")
        assert [int(fraction) for _, fraction, _ in words[:-1]] == list(loop_bench.FRACTIONS)
        assert all(int(word[0]) == ratio and int(word[2]) == loop_bench.SPUR_CYCLES for word in words[:-1])
        assert int(words[-1][0]) != ratio and words[-1][1:] == [str(loop_bench.FRACTIONS[-1]), "0"]


def test_ideal_curve_balances_at_the_sink_lead(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text((ROOT / "tests" / "cases" / "model_example.txt").read_text())
    params = EQUATIONS.read_parameters(path)
    params["pump_leak_a"] = 0.0
    lead, slope = loop_bench.fraction_lead(EQUATIONS, params, 50e-6)
    assert lead == pytest.approx(0.8e-9, abs=1e-13)
    assert slope == pytest.approx(1.0, rel=1e-6)


def test_leakage_moves_the_balance():
    params = EQUATIONS.read_parameters(ROOT / "tests" / "cases" / "model_example.txt")
    params["pump_leak_a"] = 1e-9
    lead, _ = loop_bench.fraction_lead(EQUATIONS, params, 50e-6)
    # 1 nA over 4 ns is 80 fs of a 50 uA up current, which the pump must give back
    assert lead == pytest.approx(0.8e-9 - 80e-15, abs=1e-15)


def test_bench_curve_matches_the_committed_files():
    text = loop_bench.IDEAL_CURVE.splitlines()
    for line in (ROOT / "tests" / "cases" / "model_tt.txt").read_text().splitlines():
        if line.startswith("frac_"):
            name, *values = line.split()
            bench = next(entry for entry in text if entry.startswith(name)).split()[1:]
            assert [float(value) for value in values] == pytest.approx([float(value) for value in bench], abs=1e-18)
