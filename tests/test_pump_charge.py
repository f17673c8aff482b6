"""Tests of the pump model's charge per cycle against the lead, in both modes."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "pump_check"
CASES = ROOT / "tests" / "cases"
LEADS = [k * 0.2e-9 for k in range(1, 9)]

# Charge of a cycle is exact to the femtosecond resolution of its edges
TOLERANCE = 2e-15


@pytest.fixture(scope="module")
def pump_check():
    print("building the pump check")
    result = subprocess.run(["make", "pump-check-build"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return BINARY


def with_curve(path, charges):
    """The tt set with its charge curve replaced, written to path."""
    lines = [line for line in (CASES / "model_tt.txt").read_text().splitlines() if not line.startswith("frac_")]
    lines.append("frac_offset_s " + " ".join(f"{lead:.7g}" for lead in LEADS))
    lines.append("frac_charge_s " + " ".join(f"{charge:.7g}" for charge in charges))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(binary, path):
    result = subprocess.run([str(binary), f"+params={path}", "+verilator+quiet"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    cycles = {"integer": {}, "fractional": {}}
    ratio = None
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in cycles:
            cycles[fields[0]][round(float(fields[1]) * 1e12)] = float(fields[2])
        elif fields and fields[0] == "down_over_up":
            ratio = float(fields[1])
    assert ratio is not None and len(cycles["fractional"]) == 25
    return cycles, ratio


def parameter(path, name):
    line = next(line for line in Path(path).read_text().splitlines() if line.split() and line.split()[0] == name)
    return float(line.split()[1])


def pulse_charge(lead, skew, reset, ratio):
    """Charge of the two pulses in seconds of up current, as the currents give it."""
    width = lead + skew
    if width >= 0:
        return width + reset - ratio * reset
    return reset - ratio * (reset - width)


@pytest.mark.parametrize("name, bow", [("ideal", 0.0), ("bent", 0.1e9)])
def test_fractional_cycles_follow_the_curve(pump_check, tmp_path, name, bow):
    charges = [0.95 * (lead - 0.7e-9) + bow * (lead - 0.9e-9) ** 2 for lead in LEADS] if bow else \
        [lead - 0.8e-9 for lead in LEADS]
    path = with_curve(tmp_path / f"{name}.txt", charges)
    cycles, _ = run(pump_check, path)
    print(f"{name} curve: " + ", ".join(f"{lead}: {value * 1e12:.2f} ps" for lead, value in
                                         cycles["fractional"].items()))
    for lead, charge in zip(LEADS, charges):
        assert cycles["fractional"][round(lead * 1e12)] == pytest.approx(charge, abs=TOLERANCE)
    inside = [value for lead, value in sorted(cycles["fractional"].items()) if 200 <= lead <= 1600]
    assert all(b > a for a, b in zip(inside, inside[1:]))


def test_integer_cycles_keep_the_two_currents(pump_check, tmp_path):
    path = with_curve(tmp_path / "tt.txt", [lead - 0.8e-9 for lead in LEADS])
    cycles, ratio = run(pump_check, path)
    skew, reset = parameter(path, "pfd_skew_s"), parameter(path, "pfd_reset_s")
    print(f"tt: skew {skew * 1e12:.2f} ps, reset {reset * 1e12:.2f} ps, down over up {ratio:.5f}")
    assert ratio != pytest.approx(1.0, abs=1e-3)
    for lead, value in cycles["integer"].items():
        assert value == pytest.approx(pulse_charge(lead * 1e-12, skew, reset, ratio), abs=TOLERANCE)


def test_fb_first_takes_the_currents_and_the_sink(pump_check, tmp_path):
    path = with_curve(tmp_path / "tt.txt", [lead - 0.8e-9 for lead in LEADS])
    cycles, ratio = run(pump_check, path)
    skew, reset = parameter(path, "pfd_skew_s"), parameter(path, "pfd_reset_s")
    for lead in (-400, -300, -200, -100):
        expected = pulse_charge(lead * 1e-12, skew, reset, ratio) - 0.8e-9
        assert cycles["fractional"][lead] == pytest.approx(expected, abs=TOLERANCE)


def test_falling_curve_is_refused(pump_check, tmp_path):
    path = with_curve(tmp_path / "falling.txt", [0.8e-9 - lead for lead in LEADS])
    result = subprocess.run([str(pump_check), f"+params={path}", "+verilator+quiet"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "frac_charge_s must rise" in result.stdout + result.stderr
