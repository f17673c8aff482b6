"""Tests of the duty measurements."""
import numpy as np
import pytest

from ingra import measure
from ingra.measure import MeasureError

VDD = 0.7
EDGE = 25e-12


def clock(frequency, duty, stop, step=0.5e-12, delay=0.0):
    """Trapezoid clock with linear edges, whose time above VDD/2 is exactly duty of a period."""
    period = 1 / frequency
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - duty * period) / EDGE, 0, 1)
    return time, VDD * (rise - fall)


# duty over whole periods
@pytest.mark.parametrize("frequency", [3.5e9, 7e9])
@pytest.mark.parametrize("duty", [0.4, 0.6, 0.47])
def test_duty_of_a_known_clock(frequency, duty):
    time, value = clock(frequency, duty, 5e-9, delay=37e-12)
    assert measure.duty_cycle(time, value, VDD / 2, 0.3e-9, 4.7e-9) == pytest.approx(duty, abs=1e-5)


def test_forty_percent_does_not_read_sixty():
    time, value = clock(3.5e9, 0.4, 4e-9)
    assert measure.duty_cycle(time, value, VDD / 2, 0, 4e-9) == pytest.approx(0.4, abs=1e-5)
    assert measure.duty_cycle(time, VDD - value, VDD / 2, 0, 4e-9) == pytest.approx(0.6, abs=1e-5)


def test_duty_counts_whole_periods_only():
    time, value = clock(7e9, 0.4, 3e-9)
    # a window that ends inside a high phase must not count the part period
    assert measure.duty_cycle(time, value, VDD / 2, 0.05e-9, 1.06e-9) == pytest.approx(0.4, abs=1e-5)


def test_duty_follows_a_step_between_windows():
    first_time, first = clock(3.5e9, 0.4, 4e-9)
    second_time, second = clock(3.5e9, 0.6, 4e-9)
    time = np.concatenate((first_time, second_time + 4e-9))
    value = np.concatenate((first, second))
    assert measure.duty_cycle(time, value, VDD / 2, 0.1e-9, 3.9e-9) == pytest.approx(0.4, abs=1e-5)
    assert measure.duty_cycle(time, value, VDD / 2, 4.1e-9, 7.9e-9) == pytest.approx(0.6, abs=1e-5)


def test_duty_refuses_missing_and_garbled_waveforms():
    time, value = clock(3.5e9, 0.4, 3e-9)
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, np.full_like(value, VDD), VDD / 2, 0, 3e-9)
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, value, VDD / 2, 0.1e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, value, VDD / 2, 2e-9, 1e-9)
    with pytest.raises(MeasureError):
        measure.duty_cycle(time[:-1], value, VDD / 2, 0, 3e-9)
    with pytest.raises(MeasureError):
        measure.duty_cycle([], [], VDD / 2, 0, 3e-9)
    broken = value.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, broken, VDD / 2, 0, 3e-9)

    # a glitch gives one period two falling crossings
    glitched = value.copy()
    inside = (time > 1.2e-9) & (time < 1.21e-9)
    assert value[inside].max() == VDD
    glitched[inside] = 0.0
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, glitched, VDD / 2, 0, 3e-9)


# windows, settling and the worst case
def test_duty_track_gives_each_window():
    first_time, first = clock(7e9, 0.4, 4e-9)
    second_time, second = clock(7e9, 0.55, 4e-9)
    time = np.concatenate((first_time, second_time + 4e-9))
    value = np.concatenate((first, second))
    ends, duties = measure.duty_track(time, value, VDD / 2, 0, 8e-9, 2e-9)
    assert np.allclose(ends, [2e-9, 4e-9, 6e-9, 8e-9])
    assert duties == pytest.approx([0.4, 0.4, 0.55, 0.55], abs=1e-5)


def test_duty_track_marks_a_stopped_clock_only_when_asked():
    time, value = clock(3.5e9, 0.4, 4e-9)
    value[time < 1.5e-9] = 0.0
    with pytest.raises(MeasureError):
        measure.duty_track(time, value, VDD / 2, 0, 4e-9, 1e-9)
    _, duties = measure.duty_track(time, value, VDD / 2, 0, 4e-9, 1e-9, stuck=np.nan)
    assert np.isnan(duties[0])
    assert duties[-1] == pytest.approx(0.4, abs=1e-5)
    with pytest.raises(MeasureError):
        measure.duty_track(time, value, VDD / 2, 0, 0.5e-9, 1e-9)


def test_settled_compares_the_last_two_readings():
    assert measure.settled([0.53, 0.5004, 0.5012], 0.001)
    assert measure.settled([0.5012, 0.5004], 0.001)
    assert not measure.settled([0.5, 0.5025], 0.001)
    assert not measure.settled([0.5025, 0.5], 0.001)
    with pytest.raises(MeasureError):
        measure.settled([0.5], 0.001)
    with pytest.raises(MeasureError):
        measure.settled([0.5, np.nan], 0.001)


def test_settled_over_three_readings_rejects_a_turning_point():
    # the top of a swing: the last two agree, the one before does not
    assert measure.settled([0.49, 0.5030, 0.5032], 0.001)
    assert not measure.settled([0.49, 0.5030, 0.5032], 0.001, count=3)
    assert not measure.settled([0.5032, 0.5030, 0.49], 0.001, count=3)
    assert measure.settled([0.47, 0.5002, 0.5010, 0.5004], 0.001, count=3)
    assert measure.settled([0.5004, 0.5010, 0.5002], 0.001, count=3)
    with pytest.raises(MeasureError):
        measure.settled([0.5, 0.5], 0.001, count=3)
    with pytest.raises(MeasureError):
        measure.settled([np.nan, 0.5, 0.5], 0.001, count=3)


def test_settle_time_is_the_end_of_the_last_window_outside():
    ends = np.arange(1, 11) * 1e-9
    readings = 0.5 + 0.04 * np.exp(-ends / 2e-9)
    # outside 0.5% while 0.04 exp(-t/2 ns) > 0.005, that is up to t = 4.16 ns
    assert measure.settle_time(ends, readings, 0.5, 0.005, 0.0) == pytest.approx(4e-9)
    assert measure.settle_time(ends, readings, 0.5, 0.005, 1e-9) == pytest.approx(3e-9)
    assert measure.settle_time(ends, np.full(10, 0.501), 0.5, 0.005, 0.0) == 0.0
    readings[0] = np.nan
    assert measure.settle_time(ends, readings, 0.5, 0.005, 0.0) == pytest.approx(4e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(ends, 0.5 + 0.01 * ends / ends[-1], 0.5, 0.005, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(ends[:-1], readings, 0.5, 0.005, 0.0)


def test_worst_deviation_in_both_orders():
    assert measure.worst_deviation([0.48, 0.53], 0.5) == (1, pytest.approx(0.03))
    assert measure.worst_deviation([0.53, 0.48], 0.5) == (0, pytest.approx(0.03))
    assert measure.worst_deviation([0.47, 0.52], 0.5) == (0, pytest.approx(-0.03))
    assert measure.worst_deviation([0.52, 0.47], 0.5) == (1, pytest.approx(-0.03))
    with pytest.raises(MeasureError):
        measure.worst_deviation([], 0.5)
    with pytest.raises(MeasureError):
        measure.worst_deviation([0.5, np.nan], 0.5)


# a case of the duty bench that rings on to the end of its wait
def wobbling_clock(frequency, duty_of, stop, step=0.5e-12):
    """Clock whose duty is set period by period from duty_of(start of the period)."""
    period = 1 / frequency
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, period)
    duty = duty_of(np.floor(time / period) * period)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - duty * period) / EDGE, 0, 1)
    return time, VDD * (rise - fall)


def bench_case(spine_duty):
    import duty

    # the wait ends half a window off the grid of windows from the start
    stop = 30.5 * duty.WINDOW
    end = stop + 0.1e-9
    time, spine = wobbling_clock(7e9, spine_duty, end)
    signals = {"spine": spine,
               "in": wobbling_clock(7e9, lambda start: np.full_like(start, 0.6), end)[1],
               "dcc": wobbling_clock(7e9, lambda start: np.full_like(start, 0.4), end)[1],
               "supply": np.full_like(time, -1e-4),
               "control": np.full_like(time, 0.4)}
    setup = type("Setup", (), {"vdd": VDD})()
    case = duty.Case(7e9, 0.6, 4, "seed")
    return duty.read_case(setup, case, time, signals, 0.0, stop)


def test_bench_keeps_a_ringing_case_as_a_miss():
    # a 3.2 ns limit cycle of 7% swing, as the corrector showed at fast with slow passives
    found = bench_case(lambda start: 0.5 + 0.07 * np.sin(2 * np.pi * start / 3.2e-9))
    assert not found["settled"]
    assert np.isnan(found["settle"])


def test_bench_reads_a_settled_case():
    found = bench_case(lambda start: 0.5 + 0.04 * np.exp(-start / 2e-9))
    assert found["settled"]
    assert found["spine"] == pytest.approx(0.5, abs=1e-4)
    assert 0 < found["settle"] < 10e-9
    assert found["control"] == pytest.approx(0.4)


# the corrector copy that carries the loop-gain injection
CORRECTOR = """* corrector
.subckt corrector in spine icorr vdd vss
Nsteer stretch control steer vss nmos_slvt l=20n nfin=8 $ steering gate
Nsink control icorr vss vss nmos_lvt l=20n nfin=4 $ drain on control
Cintegrate summing control {25f*cap_scale}
Cw_control control vss {wire_cap}
.ends
"""


def test_injection_moves_only_the_gates_on_control():
    import duty

    lines = duty.injected_corrector(CORRECTOR)
    assert lines[0] == ".subckt corrector_injected in spine icorr vdd vss tones"
    assert "Nsteer stretch control_gate steer vss nmos_slvt l=20n nfin=8" in lines
    assert any(line.startswith("Nsink control icorr") for line in lines)
    assert any(line.startswith("Cintegrate summing control ") for line in lines)
    assert "Binject control_gate control v = v(tones)" in lines
    assert lines[-1] == ".ends"


def test_injection_refuses_a_corrector_without_a_gate_on_control():
    import duty
    from ingra.netlist import NetlistError

    with pytest.raises(NetlistError):
        duty.injected_corrector(CORRECTOR.replace("stretch control steer", "stretch mid steer"))
    with pytest.raises(NetlistError):
        duty.injected_corrector(CORRECTOR.replace(".subckt corrector ", ".subckt buffer "))


def test_margin_cases_are_the_last_seed_of_each_7_ghz_run():
    import duty

    cases = duty.walk(duty.RUNS)
    marked = [case for case in cases if case.margin]
    assert [(case.frequency, case.duty) for case in marked] == [(7e9, 0.6), (7e9, 0.4)]
    assert [case.seed for case in marked] == [duty.WALK[-1], duty.WALK[0]]
    assert all(cases[cases.index(case) + 1].event != "seed" for case in marked[:-1])


def test_worst_margin_in_both_orders():
    import duty

    assert duty.worst_margin([(62.0, 90e6), (48.5, 140e6)]) == (48.5, 140e6)
    assert duty.worst_margin([(48.5, 140e6), (62.0, 90e6)]) == (48.5, 140e6)
    with pytest.raises(MeasureError):
        duty.worst_margin([])
    with pytest.raises(MeasureError):
        duty.worst_margin([(62.0, 90e6), (float("nan"), 140e6)])
