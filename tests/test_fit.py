"""Tests of the loop model fit."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ingra import fit
from ingra.deck import SimulationError
from ingra.fit import FitError

ROOT = Path(__file__).resolve().parents[1]
VOLTS = [0.25, 0.30, 0.35, 0.40, 0.45]
T0 = [113e-12, 101e-12, 93e-12, 86e-12, 81e-12]
UNIT = [11.8e-12, 10.6e-12, 9.5e-12, 8.7e-12, 8.2e-12]
WEIGHTS = [0.93, 1.94, 3.9, 7.98, 16.25]
HEADER = """* tt
.include /pdk/7nm_TT.pm
.temp 25
.param vdd=0.7
.param res_scale=1.2
.param cap_scale=1.1
.param wire_cap=1.5e-16
.param vt_sigma_fin=0.01
"""


SETTLED_RAW = """Title: settle
Plotname: Transient Analysis
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xbias.pgate)\tvoltage
\t2\ti(vsupply)\tcurrent
Values:
 0\t0.000000e+00
\t0.000000e+00
\t0.000000e+00
 1\t1.000000e-08
\t4.321000e-01
\t-2.000000e-05
"""


def periods_of(bands, t0=T0, unit=UNIT, weights=WEIGHTS):
    return {(band, v): t0[k] + fit.units(band, weights) * unit[k] for band in bands for k, v in enumerate(VOLTS)}


class FakeCondition:
    """A condition whose ngspice run returns a given log and may leave a data file."""

    def __init__(self, folder, output, data=None):
        self.name = "test"
        self.vdd = 0.7
        self.folder = Path(folder)
        self.output = output
        self.data = data
        self.values = fit.header_values(HEADER)

    def includes(self):
        return ".include header\n.include cells\n"

    def stem(self, block):
        return f"fit-test-{block}"

    def simulate(self, block, text):
        if block.endswith("-start"):
            (self.folder / f"{self.stem(block)}.raw").write_text(SETTLED_RAW)
            return ""
        if self.data is not None:
            np.savetxt(self.folder / f"{self.stem(block)}.txt", self.data)
        return self.output


# ring
def test_ring_fit_recovers_known_periods_weights_and_units():
    print("fitting ring periods made from known T0, S and weights")
    found = fit.fit_ring(periods_of(fit.RING_BANDS))
    scale = sum(WEIGHTS) / 31
    assert found["ring_volts"] == VOLTS
    assert np.allclose(found["ring_t0"], T0, rtol=1e-9)
    assert np.allclose(found["ring_unit"], np.array(UNIT) * scale, rtol=1e-9)
    assert np.allclose(found["ring_weights"], np.array(WEIGHTS) / scale, rtol=1e-9)
    assert sum(found["ring_weights"]) == pytest.approx(31)


def test_ring_fit_over_every_band_gives_the_same_answer():
    found = fit.fit_ring(periods_of(range(32)))
    assert np.allclose(found["ring_t0"], T0, rtol=1e-9)


def test_ring_fit_refuses_too_few_voltages_or_bands():
    periods = periods_of(fit.RING_BANDS)
    with pytest.raises(FitError):
        fit.fit_ring({key: value for key, value in periods.items() if key[1] != 0.30})
    with pytest.raises(FitError):
        fit.fit_ring(periods_of([0, 3, 12, 31]))


def test_drift_fit_moves_t0_and_unit_by_their_own_factors():
    corner = fit.fit_ring(periods_of(fit.RING_BANDS))
    t0 = [value * 1.06 for value in T0]
    unit = [value * 0.97 for value in UNIT]
    moved = fit.drift_ring(corner, periods_of(fit.RING_BANDS), periods_of(fit.DRIFT_BANDS, t0, unit))
    assert np.allclose(moved["ring_t0"], t0, rtol=1e-9)
    assert np.allclose(moved["ring_unit"], np.array(corner["ring_unit"]) * 0.97, rtol=1e-9)
    assert moved["ring_weights"] == corner["ring_weights"]


def test_ring_plan_goes_down_in_voltage_and_up_in_band():
    plan = fit.ring_plan([0, 31], VOLTS)
    assert [(band, v) for band, v, _, _ in plan[:2]] == [(0, 0.45), (0, 0.40)]
    assert plan[5][:2] == (31, 0.45) and plan[5][2] == 0 and plan[5][3] > 4


def test_ring_output_without_a_period_fails(tmp_path):
    plan = fit.ring_plan(fit.DRIFT_BANDS, VOLTS)
    good = "\n".join(f"period{index} = 1.0e-10" for index in range(len(plan)))
    condition = FakeCondition(tmp_path, good)
    assert len(fit.measure_ring(condition, fit.DRIFT_BANDS)) == len(plan)
    condition.output = good.replace("period3 = 1.0e-10", "period3 = missing")
    with pytest.raises(SimulationError):
        fit.measure_ring(condition, fit.DRIFT_BANDS)
    condition.output = good.replace("period3 = 1.0e-10\n", "")
    with pytest.raises(FitError):
        fit.measure_ring(condition, fit.DRIFT_BANDS)


# pump
def test_pump_fit_recovers_the_dac_law_and_scales():
    print("fitting pump currents made from a known DAC law")
    codes = fit.PUMP_CODES
    up_scale = np.array([1.03, 1.02, 1.0, 0.98, 0.95])
    dn_scale = np.array([0.94, 0.98, 1.0, 1.01, 1.02])
    law = 1.9e-6 * (2.8 + np.array(codes, dtype=float))
    found = fit.fit_pump(codes, VOLTS, law[:, None] * up_scale, law[:, None] * dn_scale)
    assert found["pump_unit_a"] == pytest.approx(1.9e-6, rel=1e-9)
    assert found["pump_offset"] == pytest.approx(2.8, rel=1e-9)
    assert np.allclose(found["pump_up_scale"], up_scale, rtol=1e-9)
    assert np.allclose(found["pump_dn_scale"], dn_scale, rtol=1e-9)


def test_pump_fit_refuses_a_missing_or_reversed_current():
    law = 1.9e-6 * (2.8 + np.array(fit.PUMP_CODES, dtype=float))
    up = np.outer(law, np.ones(5))
    bad = up.copy()
    bad[2, 3] = np.nan
    with pytest.raises(FitError):
        fit.fit_pump(fit.PUMP_CODES, VOLTS, bad, up)
    with pytest.raises(FitError):
        fit.fit_pump(fit.PUMP_CODES, VOLTS, up, -up)


def test_pump_output_with_a_missing_current_fails(tmp_path):
    lines = []
    for code in fit.PUMP_CODES:
        for k in range(5):
            lines += [f"up_{code}_{k} = 3e-05", f"dn_{code}_{k} = -3e-05"]
    lines += [f"off_{fit.NOMINAL_CODE}_{k} = 1e-12" for k in range(5)]
    condition = FakeCondition(tmp_path, "\n".join(lines))
    assert fit.measure_pump(condition)["pump_leak_a"] == pytest.approx(1e-12)
    condition.output = "\n".join(line for line in lines if not line.startswith("dn_16_2"))
    with pytest.raises(FitError):
        fit.measure_pump(condition)


# pfd
PFD_LOG = {"up_rise": 75e-12, "dn_rise": 74e-12, "up_fall": 101e-12, "dn_fall": 102e-12, "near_aligned": 0.7,
           "near_late_low": 40e-12, "near_late_high": 44e-12, "near_early_low": 112e-12, "near_early_high": 116e-12}


def pfd_output(**changes):
    values = dict(PFD_LOG, **changes)
    return "\n".join(f"{name} = {value:g}" for name, value in values.items() if value is not None)


def test_pfd_figures_from_a_known_log(tmp_path):
    found = fit.pfd_figures(fit.figures(pfd_output()), 0.7)
    assert found["pfd_reset_s"] == pytest.approx(26e-12)
    assert found["pfd_skew_s"] == pytest.approx(-1e-12)
    assert found["pfd_near_late_s"] == pytest.approx(42e-12)
    assert found["pfd_near_early_s"] == pytest.approx(114e-12)


@pytest.mark.parametrize("changes", [{"near_aligned": 0.0}, {"near_late_high": fit.WINDOW_SPAN},
                                     {"up_fall": 50e-12}, {"dn_rise": None}])
def test_pfd_log_that_cannot_give_the_figures_fails(changes):
    with pytest.raises(FitError):
        fit.pfd_figures(fit.figures(pfd_output(**changes)), 0.7)


# follower and filter switch
FOLLOWER_LOG = {"offset_v": 1e-4, "tap_low_v": 0.3001, "tap_half_v": 0.3501, "tap_high_v": 0.4001,
                "bandwidth_hz": 3.5e7, "slew_rise_v_s": 1.0e7, "slew_rise_end_v_s": 8e6,
                "slew_fall_v_s": 1.2e7, "slew_fall_end_v_s": 9e6}


def test_follower_figures_from_a_known_log(tmp_path):
    condition = FakeCondition(tmp_path, "\n".join(f"{name} = {value:g}" for name, value in FOLLOWER_LOG.items()))
    condition.netlist = tmp_path / "cells.spice"
    condition.netlist.write_text(NETLIST)
    found = fit.measure_follower(condition)
    assert found["tap_volts"] == pytest.approx([0.3, 0.35, 0.4])
    assert found["follower_slew_v_s"] == pytest.approx(1.0e7)
    assert found["follower_bandwidth_hz"] == pytest.approx(3.5e7)


@pytest.mark.parametrize("changes", [{"tap_half_v": None}, {"slew_rise_end_v_s": 1.0e7}, {"bandwidth_hz": None}])
def test_follower_log_that_cannot_give_the_figures_fails(tmp_path, changes):
    values = dict(FOLLOWER_LOG, **changes)
    condition = FakeCondition(tmp_path, "\n".join(f"{name} = {value:g}" for name, value in values.items()
                                                  if value is not None))
    condition.netlist = tmp_path / "cells.spice"
    condition.netlist.write_text(NETLIST)
    with pytest.raises(FitError):
        fit.measure_follower(condition)


def test_nodeset_takes_the_last_point(tmp_path):
    condition = FakeCondition(tmp_path, "")
    assert fit.nodeset(condition, "pump", "circuit\n") == ".nodeset v(xbias.pgate)=0.4321"
    condition.simulate = lambda block, text: (tmp_path / f"{condition.stem(block)}.raw").write_text(
        SETTLED_RAW.replace("\t-2.000000e-05\n", ""))
    with pytest.raises(FitError):
        fit.nodeset(condition, "pump", "circuit\n")


# header, netlist and filter
def test_header_moves_to_another_temperature_and_supply():
    moved = fit.moved_header(HEADER, temp=-40, vdd=0.735)
    values = fit.header_values(moved)
    assert values["temp"] == -40 and values["vdd"] == 0.735
    assert values["res_scale"] == 1.2 and values["cap_scale"] == 1.1
    assert fit.header_values(fit.moved_header(HEADER))["vdd"] == 0.7


@pytest.mark.parametrize("text", [HEADER.replace(".temp 25\n", ""), HEADER.replace(".param vdd=0.7\n", ""),
                                  HEADER + ".temp 125\n"])
def test_header_without_exactly_one_temp_and_vdd_line_is_refused(text):
    with pytest.raises(FitError):
        fit.moved_header(text, temp=125)


@pytest.mark.parametrize("text, value", [("1.8k", 1.8e3), ("77p", 77e-12), ("10meg", 1e7), ("0.15e-15", 0.15e-15),
                                         ("3.6K", 3.6e3), ("6.9pF", 6.9e-12)])
def test_spice_numbers(text, value):
    assert fit.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_is_refused():
    with pytest.raises(FitError):
        fit.spice_number("1.8.k")


NETLIST = """* filter
.subckt filter cp vctrl c1 hold wide preset trim vdd vss R=1.8k C1=77p C2=6.9p
+ R3=5k C3=0.8p R2a=3.6k
Rzero cp wide_mid {R*res_scale}
Nbypass_n wide_mid lock_n c1 vss nmos_rvt l=20n nfin=250 $ bypass
Nbypass_p wide_mid lock_p c1 vdd pmos_rvt l=20n nfin=250 $ bypass
.ends
"""


def test_filter_values_are_read_from_the_subcircuit_line():
    values = fit.filter_values(NETLIST)
    assert values == pytest.approx({"r": 1.8e3, "c1": 77e-12, "c2": 6.9e-12, "r3": 5e3, "c3": 0.8e-12, "r2a": 3.6e3})
    with pytest.raises(FitError):
        fit.filter_values(NETLIST.replace(" R3=5k", ""))
    with pytest.raises(FitError):
        fit.filter_values(NETLIST.replace(".subckt filter", ".subckt other"))


# filter fit
EQUATIONS = fit.loop_equations()
FILTER = (ROOT / "spice" / "filter.sp").read_text()

# A network with every value distinct, so that a swapped branch shows
KNOWN = {"filter_r": 1.2e3, "filter_r2a": 2.4e3, "filter_r3": 1.25e3,
         "filter_c1": 154e-12, "filter_c2": 11.2e-12, "filter_c3": 3.52e-12, "filter_c_mid": 12e-15,
         "filter_held": [0.8889, 0.8571, 0.875], "filter_lock_r": [70.0, 72.0, 75.0, 260.0],
         "filter_hold_r": [52.0, 800.0, 255.0, 240.0], "filter_preset_r": [1600.0, 820.0, 1500.0],
         "filter_trim_r": 68.0}


def known_admittances(params, hertz=fit.ADMITTANCE_HZ):
    """Short-circuit admittances of the model's network, as the admittance run reads them."""
    nodes = EQUATIONS.FILTER_NODES
    found = {}
    for state, driven_nodes in fit.FILTER_DRIVES.items():
        conductance, capacitance, to_hold = EQUATIONS.filter_matrices(params, state)
        matrix = conductance + 2j * math.pi * hertz * capacitance
        for driven in driven_nodes:
            if driven == EQUATIONS.HOLD:
                for row, node in enumerate(nodes):
                    found[(state, driven, node)] = complex(-to_hold[row])
                found[(state, driven, driven)] = complex(to_hold.sum())
                continue
            column = nodes.index(driven)
            for row, node in enumerate(nodes):
                found[(state, driven, node)] = complex(matrix[row, column])
            found[(state, driven, EQUATIONS.HOLD)] = complex(-to_hold[column])
    return found


def known_sweeps(params):
    """Node voltages and hold current of every check sweep of the model's network."""
    start, stop, per_decade = fit.CHECK_SWEEP
    frequency = np.logspace(math.log10(start), math.log10(stop), round(per_decade * math.log10(stop / start)) + 1)
    sweeps = {}
    for state, port in fit.FILTER_CHECKS:
        response = EQUATIONS.filter_response(params, state)
        drive = {"current": 1.0, "hold": 0.0} if port == "cp" else {"current": 0.0, "hold": 1.0}
        points = [response(2j * math.pi * f, **drive) for f in frequency]
        sweeps[(state, port)] = (frequency, {node: np.array([point[node] for point in points])
                                             for node in EQUATIONS.FILTER_NODES})
    return sweeps


def assert_same(found, expected):
    for name, value in expected.items():
        assert np.allclose(found[name], value, rtol=1e-9), name


def test_filter_fit_recovers_a_known_network():
    print("fitting the admittances of a network with every value known")
    found, spread = fit.fit_filter(known_admittances(KNOWN), EQUATIONS)
    assert_same(found, KNOWN)
    assert spread < 1e-9
    assert set(found) == {name for name in fit.COUNTS if name.startswith("filter_")}


def test_filter_fit_refuses_a_missing_or_reversed_admittance():
    admittance = known_admittances(KNOWN)
    with pytest.raises(FitError, match="separate"):
        fit.fit_filter({key: value for key, value in admittance.items() if key[0] == "lock"}, EQUATIONS)
    del admittance[("lock", "pole_held", "pole_held")]
    with pytest.raises(FitError, match="pole_held"):
        fit.fit_filter(admittance, EQUATIONS)
    admittance = known_admittances(KNOWN)
    admittance[("lock", "cp", "mid")] = -admittance[("lock", "cp", "mid")]
    with pytest.raises(FitError):
        fit.fit_filter(admittance, EQUATIONS)


def test_filter_fit_refuses_a_conductance_the_model_lacks():
    print("a 100 kohm leak from vctrl to hold in lock")
    admittance = known_admittances(KNOWN)
    admittance[("lock", "vctrl", "hold")] -= 1e-5
    admittance[("lock", "vctrl", "vctrl")] += 1e-5
    for left_out in (("lock", "vctrl", "hold"), ("lock", "vctrl", "vctrl")):
        with pytest.raises(FitError, match="vctrl"):
            fit.fit_filter({key: value for key, value in admittance.items() if key != left_out}, EQUATIONS)
    with pytest.raises(FitError, match="vctrl"):
        fit.fit_filter(admittance, EQUATIONS)


def test_admittance_figures_missing_one_value_fail():
    admittance = known_admittances(KNOWN)
    found = {}
    for (state, driven, node), value in admittance.items():
        found[fit.admittance_name(state, driven, node, "real")] = value.real
        found[fit.admittance_name(state, driven, node, "imag")] = value.imag
    assert fit.read_admittances(found, EQUATIONS) == pytest.approx(admittance)
    del found[fit.admittance_name("preset", "hold", "c1", "imag")]
    with pytest.raises(FitError):
        fit.read_admittances(found, EQUATIONS)


def test_filter_check_passes_the_network_it_was_fitted_to():
    assert fit.check_filter(KNOWN, known_sweeps(KNOWN), EQUATIONS) < 1e-9


def changed(params, name, index, factor):
    params = {key: list(value) if isinstance(value, list) else value for key, value in params.items()}
    if name == "filter_held":
        params[name][index] = 1 - (1 - params[name][index]) * factor
    elif isinstance(params[name], list):
        params[name][index] *= factor
    else:
        params[name] *= factor
    return params


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("name, index", [(name, index) for name, count in fit.CONTRACT if name.startswith("filter_")
                                         for index in range(count)])
def test_filter_check_catches_any_value_wrong_by_a_factor_of_two(name, index, factor):
    measured = known_sweeps(KNOWN)
    with pytest.raises(FitError):
        fit.check_filter(changed(KNOWN, name, index, factor), measured, EQUATIONS)


def write_sweep(path, frequency, vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def test_sweep_file_reads_back_and_a_garbled_or_missing_one_fails(tmp_path):
    frequency = np.array([1e5, 1e6, 1e7])
    vectors = [np.array([1 + 2j, 3 - 1j, 0.5j]), np.array([2.0, 1.0, 0.5 + 0.5j])]
    path = tmp_path / "sweep.txt"
    write_sweep(path, frequency, vectors)
    found_frequency, found = fit.read_sweep(path, 2)
    assert np.allclose(found_frequency, frequency)
    assert np.allclose(found[0], vectors[0]) and np.allclose(found[1], vectors[1])
    with pytest.raises(FitError):
        fit.read_sweep(path, 3)
    with pytest.raises(FitError):
        fit.read_sweep(tmp_path / "missing.txt", 2)
    path.write_text(path.read_text().replace("1.000000000000000000e+06", "1.0e+0x", 1))
    with pytest.raises(FitError):
        fit.read_sweep(path, 2)
    write_sweep(path, frequency[::-1], vectors)
    with pytest.raises(FitError):
        fit.read_sweep(path, 2)


class FilterCondition(FakeCondition):
    """A condition whose filter runs give the admittances and sweeps of a known network."""

    def __init__(self, folder, params, netlist=FILTER):
        super().__init__(folder, "")
        self.params = params
        self.netlist = Path(folder) / "cells.spice"
        self.netlist.write_text(netlist)
        self.decks = {}
        self.short = None

    def simulate(self, block, text):
        self.decks[block] = text
        if block == "filter-admittance":
            lines = []
            for (state, driven, node), value in known_admittances(self.params).items():
                lines += [f"{fit.admittance_name(state, driven, node, 'real')} = {value.real:.12e}",
                          f"{fit.admittance_name(state, driven, node, 'imag')} = {value.imag:.12e}"]
            return "\n".join(lines)
        for (state, port), (frequency, voltages) in known_sweeps(self.params).items():
            if (state, port) == self.short:
                frequency, voltages = frequency[:-1], {node: value[:-1] for node, value in voltages.items()}
            write_sweep(fit.sweep_file(self, state, port), frequency, list(voltages.values()))
        return ""


def test_filter_measured_from_a_known_run(tmp_path):
    condition = FilterCondition(tmp_path, KNOWN)
    assert_same(fit.measure_filter(condition), KNOWN)
    admittance = condition.decks["filter-admittance"]
    assert ".subckt filter_probe cp vctrl mid hold wide preset trim vdd vss c1 zero_held shunt_held pole_held" in admittance
    assert "alter vwide dc = 0.7" in admittance and "alter vpreset dc = 0.7" in admittance
    assert "Vnode_hold hold 0 dc 0.35 ac 0" in admittance
    assert "Vhold hold 0 dc 0.35 ac 0" in condition.decks["filter"]


def test_filter_run_with_a_short_sweep_fails(tmp_path):
    condition = FilterCondition(tmp_path, KNOWN)
    condition.short = ("wide", "hold")
    with pytest.raises(FitError):
        fit.measure_filter(condition)


def test_filter_probe_refuses_a_missing_node_or_a_capacitor_the_model_lacks():
    ports, lines = fit.filter_probe(FILTER, EQUATIONS)
    assert ports[:9] == ["cp", "vctrl", "mid", "hold", "wide", "preset", "trim", "vdd", "vss"]
    assert set(ports[9:]) == {"c1", "zero_held", "shunt_held", "pole_held"}
    with pytest.raises(FitError, match="pole_held"):
        fit.filter_probe(FILTER.replace("pole_held", "pole_store"), EQUATIONS)
    with pytest.raises(FitError, match="hold"):
        fit.filter_probe(FILTER.replace("Cw_mid mid vss {wire_cap}", "Cw_mid mid vss {wire_cap}\nChold hold vss 10f"),
                         EQUATIONS)
    fit.filter_probe(FILTER.replace("Cw_mid mid vss {wire_cap}", "Cw_mid mid vss {wire_cap}\nCmid mid vss 10f"),
                     EQUATIONS)
    with pytest.raises(FitError):
        fit.filter_probe(FILTER.replace(" trim vdd vss", " vdd vss", 1), EQUATIONS)


# parameter files
def full_parameters():
    params = {}
    for name, count in fit.CONTRACT:
        params[name] = 1.5 if count == 1 else [0.1 * (k + 1) for k in range(count)]
    return params


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.txt"
    fit.write(full_parameters(), path, ["Generated by a test"])
    assert path.read_text().startswith("# Generated by a test\n")
    found = fit.read(path)
    assert set(found) == {name for name, _ in fit.CONTRACT}
    for name, values in full_parameters().items():
        assert np.allclose(found[name], values, rtol=1e-6), name


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("pump_leak_a 1.5\n", ""),
    lambda text: text + "pump_gain 2\n",
    lambda text: text + "vdd 0.7\n",
    lambda text: text.replace("tap_volts 0.1 0.2 0.3", "tap_volts 0.1 0.2"),
    lambda text: text.replace("filter_r 1.5", "filter_r 1.5.2"),
    lambda text: text.replace("filter_r 1.5", "filter_r nan"),
])
def test_parameter_file_with_a_bad_line_is_refused(tmp_path, edit):
    path = tmp_path / "model.txt"
    fit.write(full_parameters(), path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(FitError):
        fit.read(path)


def test_writer_refuses_a_miscounted_or_missing_parameter(tmp_path):
    params = full_parameters()
    params["ring_volts"] = params["ring_volts"][:4]
    with pytest.raises(FitError):
        fit.write(params, tmp_path / "model.txt")
    params = full_parameters()
    del params["follower_slew_v_s"]
    with pytest.raises(FitError):
        fit.write(params, tmp_path / "model.txt")


def test_contract_matches_the_model_readme():
    text = (ROOT / "model" / "README.md").read_text()
    rows = re.findall(r"^\| `(\w+)` \| (\d+) \|", text, re.MULTILINE)
    assert rows, "no parameter table in model/README.md"
    assert [(name, int(count)) for name, count in rows] == list(fit.CONTRACT)


def test_drift_conditions_leave_out_the_corner(tmp_path):
    class Setup:
        header = tmp_path / "header.spice"
    Setup.header.write_text(HEADER)
    assert [name for name, _, _ in fit.drift_conditions(Setup)] == ["cold", "hot", "low", "high"]
    Setup.header.write_text(fit.moved_header(HEADER, temp=125, vdd=0.665))
    assert [name for name, _, _ in fit.drift_conditions(Setup)] == ["cold", "high"]


# one band made exact for the loop run
def test_refined_band_runs_as_measured_and_its_neighbours_follow():
    params = fit.read(ROOT / "tests" / "cases" / "model_example.txt")
    equations = fit.loop_equations()
    curve = [(v, 1.02 * equations.ring_hz(params, 5, v)) for v in params["ring_volts"]]
    refined = fit.refine_band(params, 5, curve)
    for volts, frequency in curve:
        assert equations.ring_hz(refined, 5, volts) == pytest.approx(frequency, rel=1e-9)
        assert equations.ring_hz(refined, 6, volts) / equations.ring_hz(params, 6, volts) == pytest.approx(1.02, rel=1e-3)
    assert params["ring_t0"][0] != refined["ring_t0"][0]


def test_refined_band_needs_every_table_voltage():
    params = fit.read(ROOT / "tests" / "cases" / "model_example.txt")
    with pytest.raises(fit.FitError):
        fit.refine_band(params, 5, [(0.25, 3e9), (0.35, 4e9)])
