"""Loop model parameters from transistor benches."""
import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure, netlist, oscillator
from .deck import ROOT, SimulationError, cpu_seconds, figures, log


class FitError(RuntimeError):
    """A bench result that the fit can't use."""


# Names and value counts of a parameter file
CONTRACT = (
    ("vdd", 1), ("temp", 1),
    ("ring_volts", 5), ("ring_t0", 5), ("ring_unit", 5), ("ring_weights", 5), ("divider_max_hz", 1),
    ("pfd_reset_s", 1), ("pfd_skew_s", 1), ("pfd_near_early_s", 1), ("pfd_near_late_s", 1),
    ("pump_unit_a", 1), ("pump_offset", 1), ("pump_volts", 5), ("pump_up_scale", 5), ("pump_dn_scale", 5),
    ("pump_leak_a", 1),
    ("filter_r", 1), ("filter_r2a", 1), ("filter_c1", 1), ("filter_c2", 1), ("filter_r3", 1), ("filter_c3", 1),
    ("filter_c_mid", 1), ("filter_held", 3), ("filter_lock_r", 4), ("filter_hold_r", 4), ("filter_preset_r", 3), ("filter_trim_r", 1),
    ("follower_offset_v", 1), ("follower_slew_v_s", 1), ("follower_bandwidth_hz", 1),
    ("tap_volts", 3),
    ("frac_offset_s", 8), ("frac_charge_s", 8),
)
COUNTS = dict(CONTRACT)

CONTROLS = (0.25, 0.30, 0.35, 0.40, 0.45)
MAX_STEP = 1.25e-12
BAND_BITS = 5
TOTAL_UNITS = 31.0

# Ring runs: one band a bit, both ends, at every control voltage
RING_BANDS = (0, 1, 2, 4, 8, 16, 31)
DRIFT_BANDS = (0, 31)
SETTLE_EDGES = 0
PERIODS = 2
START_SETTLE = 1.2e-9
BAND_SETTLE = 0.5e-9
FIRST_PERIOD = 150e-12
VOLTAGE_STEP_RATIO = 1.15
UNIT_SHARE = 0.15
EXTENSIONS = 12
RUN_LIMIT = 1e-6
ATTEMPTS = 3

# PFD and pump
EDGE = 30e-12
SOURCE_RESISTANCE = "1k"
WINDOW_SPAN = 256e-12
WINDOW_TRIALS = 6
PFD_FIRST = 50e-12
PFD_JUDGE = 220e-12
PUMP_CODES = (0, 4, 8, 16, 24, 31)
PUMP_MIDDLE = 0.35
NOMINAL_CODE = 16

# Charge per cycle against the offset with the sink on
FRAC_OFFSETS = tuple(k * 0.2e-9 for k in range(1, 9))
FRAC_PERIOD = 4e-9
FRAC_OPENS = 1e-9
FRAC_TAIL = 0.2e-9
FRAC_STEP = 50e-12
FRAC_CHARGE_TOLERANCE = 1e-18
FRAC_OFFSET_TOLERANCE = 2e-12

# Filter: controls, the nodes driven in each state for the admittances, and
# the impedance sweeps of the check as (state, driven port)
FILTER_CONTROLS = ("wide", "preset", "trim")
FILTER_DRIVES = {
    "lock": ("cp", "c1", "vctrl", "zero_held", "shunt_held", "pole_held"),
    "wide": ("cp", "mid", "c1", "hold"),
    "preset": ("hold",),
    "trim": ("hold",),
}
FILTER_CHECKS = (("lock", "cp"), ("wide", "cp"), ("wide", "hold"), ("preset", "cp"), ("trim", "cp"))
ADMITTANCE_HZ = 10e6
CHECK_SWEEP = (1e5, 1e9, 4)
BIAS_HENRY = 1e6
ADMITTANCE_TOLERANCE = 1e-3
IMPEDANCE_TOLERANCE = 0.01

# Follower
FOLLOWER_LEVEL = 0.35
SLEW_FROM, SLEW_TO = 0.25, 0.45
SLEW_SETTLE = 1e-9
SLEW_RUN = 4e-9
SLEW_STEP = 20e-12

# Runs from rest that settle the bias
SETTLE_TIME = 10e-9
SETTLE_STEP = 50e-12

# Notes of a transient paused on a stop condition
PAUSE_NOTES = {"doanalyses: pause requested", "simulation interrupted", "tran simulation interrupted"}

# Drift conditions of a corner, as (name, temperature, supply)
DRIFTS = (("cold", -40.0, None), ("hot", 125.0, None), ("low", None, 0.665), ("high", None, 0.735))

TEMP_LINE = re.compile(r"^[ \t]*\.temp[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
VDD_LINE = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class Parameters(dict):
    """Parameters in the contract's names, with the ring periods and CPU minutes behind them."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.periods = {}
        self.minutes = {}


# Header and netlist reading

def spice_number(text):
    """Value of a SPICE number such as 1.8k, 77p or 10meg."""
    found = NUMBER.match(text.strip())
    if not found:
        raise FitError(f"{text!r} is not a number")
    suffix = (found.group(2) or "").lower()
    return float(found.group(1)) * SCALE.get(suffix, 1.0)


def moved_header(text, temp=None, vdd=None):
    """Header text moved to another temperature or supply, at the same process."""
    for pattern, name in ((TEMP_LINE, ".temp"), (VDD_LINE, ".param vdd=")):
        count = len(pattern.findall(text))
        if count != 1:
            raise FitError(f"the corner header has {count} {name} lines, not one")
    if temp is not None:
        text = TEMP_LINE.sub(f".temp {temp:g}", text)
    if vdd is not None:
        text = VDD_LINE.sub(f".param vdd={vdd:g}", text)
    return text


def header_values(text):
    """Temperature and every numeric .param of a header."""
    values = {}
    found = TEMP_LINE.search(text)
    if not found:
        raise FitError("the corner header has no .temp line")
    values["temp"] = spice_number(found.group(1))
    for line in text.splitlines():
        fields = line.split(None, 1)
        if len(fields) == 2 and fields[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", fields[1]):
                values[name.lower()] = spice_number(value)
    for name in ("vdd", "res_scale", "cap_scale", "wire_cap"):
        if name not in values:
            raise FitError(f"the corner header sets no {name}")
    return values


def subcircuit(text, name):
    """Header fields and body lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if start is None and len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            start = index
        elif start is not None and fields and fields[0].lower() == ".ends":
            return lines[start].split(), lines[start + 1:index]
    raise FitError(f"no subcircuit {name} in the netlist")


def filter_values(netlist_text):
    """R, R2a, C1, C2, R3 and C3 of the filter subcircuit, before the corner's spread."""
    fields, _ = subcircuit(netlist_text, "filter")
    defaults = {}
    for field in fields[2:]:
        if "=" in field:
            name, value = field.split("=", 1)
            defaults[name.lower()] = spice_number(value)
    missing = [name for name in ("r", "r2a", "c1", "c2", "r3", "c3") if name not in defaults]
    if missing:
        raise FitError(f"the filter subcircuit sets no {', '.join(missing)}")
    return defaults


# Ring

def bits(band):
    return [(band >> k) & 1 for k in range(BAND_BITS)]


def units(band, weights):
    return sum(weight for weight, bit in zip(weights, bits(band)) if bit)


def ring_fixture(condition, band, control):
    """The ring loaded as in the loop, by the buffer and the prescaler.

    The prescaler divides by 2 into a load like the counter's clock input.
    The sources are plain DC, so a deck can alter them.
    """
    vdd = condition.vdd
    lines = [condition.includes().rstrip(), ".option method=trap",
             "Vsupply vdd 0 {vdd}",
             f"Vctrl vctrl 0 {control:g}"]
    lines += [f"Vb{k} b{k} 0 {bit * vdd:g}" for k, bit in enumerate(bits(band))]
    lines += ["Xring vctrl b0 b1 b2 b3 b4 ring_out vdd 0 ring",
              "Xbuffer ring_out div dcc vdd 0 buffer",
              "Xprescaler div mc prescaled vdd 0 prescaler",
              "* load dcc as the corrector input does",
              "Cdcc_load dcc 0 {1f*cap_scale}"]
    nets = ["vctrl", "ring_out", "div", "dcc", "mc", "prescaled"]
    lines += ["Vmc mc 0 0",
              "* load prescaled as the counter clock input does",
              "Cprescaled_load prescaled 0 {0.5f*cap_scale}"]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in nets]
    lines += ["* start the ring from its output, since its stages are alike",
              f".ic v(ring_out)={vdd:g}"]
    return "\n".join(lines) + "\n"


def ring_plan(bands, controls):
    """Order of the ring points, each with the point its period is guessed from and by how much.

    Each band goes from the highest control voltage down, so a point is never much
    slower than the one before it. A new band is guessed from the previous band
    at the top by the nominal binary units.
    """
    plan = []
    top = None
    for band in sorted(bands):
        for index, control in enumerate(sorted(controls, reverse=True)):
            if not plan:
                basis, ratio = None, 1.0
            elif index == 0:
                basis = top
                ratio = (1 + UNIT_SHARE * band) / (1 + UNIT_SHARE * plan[top][0])
            else:
                basis, ratio = len(plan) - 1, VOLTAGE_STEP_RATIO
            if index == 0:
                top = len(plan)
            plan.append((band, control, basis, ratio))
    return plan


def ring_deck(condition, plan, title):
    """All ring points in one transient, paused after each to read its period and set the next.

    The ring starts once, from rest, and its first point waits START_SETTLE,
    because the off plates take about a nanosecond to charge and the period
    rises 1.5% over that time. At each pause the deck counts the rising edges
    since the point began and runs on until it has enough, then reads the mean
    of the first PERIODS full periods, moves the control voltage or the band and
    runs on. A rise is counted only when both of its samples lie after the
    point began, as meas with td counts it; a rise that straddled the start was
    once counted here and not by meas, and the point ended one edge short. A
    band change waits BAND_SETTLE for the plates of the bits just turned off.
    """
    half = condition.vdd / 2
    needed = SETTLE_EDGES + PERIODS + 1
    first_band, first_control = plan[0][:2]
    lines = [title, ring_fixture(condition, first_band, first_control).rstrip(),
             ".control",
             "save v(div)",
             f"let from = {START_SETTLE:.4e}",
             f"let guess = {FIRST_PERIOD:.4e}",
             f"let until = from + {needed - 0.5} * guess",
             "stop when time > $&until",
             f"tran 1p {RUN_LIMIT:.4e} 0 {MAX_STEP:g} uic"]
    for index, (band, control, basis, ratio) in enumerate(plan):
        lines += ["",
                  f"* band {band} at {control:g} V",
                  "set done = 0",
                  f"repeat {EXTENSIONS}",
                  "  if $done = 0",
                  f"    let above = v(div) gt {half:g}",
                  "    let last = length(above) - 1",
                  "    let rises = (above[1,last] gt above[0,last-1]) * (time[0,last-1] gt from)",
                  "    let count = mean(rises) * length(rises)",
                  f"    if count ge {needed}",
                  "      set done = 1",
                  "    else",
                  "      let until = time[last] + 0.5 * guess",
                  "      delete all",
                  "      stop when time > $&until",
                  "      resume",
                  "    end",
                  "  end",
                  "end",
                  f"meas tran first when v(div)={half:g} rise={SETTLE_EDGES + 1} td=$&from",
                  f"meas tran final when v(div)={half:g} rise={SETTLE_EDGES + PERIODS + 1} td=$&from",
                  f"let period{index} = (final - first) / {PERIODS}",
                  f'set period{index} = "$&period{index}"',
                  f'echo "period{index} = $period{index}"']
        if index + 1 == len(plan):
            break
        next_band, next_control, next_basis, next_ratio = plan[index + 1]
        lines += [f"let guess = {next_ratio:.4f} * period{next_basis}",
                  "let from = time[length(time) - 1]"]
        if next_band != band:
            lines += [f"alter vb{k} dc = {bit * condition.vdd:g}"
                      for k, (bit, old) in enumerate(zip(bits(next_band), bits(band))) if bit != old]
            lines.append(f"let from = from + {BAND_SETTLE:.4e}")
        if next_control != control:
            lines.append(f"alter vctrl dc = {next_control:g}")
        lines += [f"let until = from + {needed - 0.5} * guess",
                  "delete all",
                  "stop when time > $&until",
                  "resume"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_ring(condition, bands, controls=CONTROLS):
    """Period of each band at each control voltage, in one transient."""
    plan = ring_plan(bands, controls)
    output = condition.simulate("ring", ring_deck(condition, plan, f"ring periods, {condition.name}"))
    found = figures(output)
    periods = {}
    for index, (band, control, _, _) in enumerate(plan):
        period = found.get(f"period{index}")
        if period is None or not 0 < period < 1e-8:
            raise FitError(f"ring run of band {band} at {control} V gave no period")
        periods[(band, control)] = period
    return periods


def fit_ring(periods, iterations=500):
    """T0, S and the bit weights from ring periods, least squares on the relative error.

    The weights are scaled to add up to 31 units, so that S is the period of an
    average binary unit.
    """
    volts = sorted({control for _, control in periods})
    if len(volts) != COUNTS["ring_volts"]:
        raise FitError(f"ring periods at {len(volts)} control voltages, not {COUNTS['ring_volts']}")
    rows = [(band, volts.index(control), period) for (band, control), period in periods.items()]
    weights = np.array([2.0 ** k for k in range(BAND_BITS)])
    t0 = np.zeros(len(volts))
    unit = np.zeros(len(volts))
    design = np.array([[bit / period for bit in bits(band)] for band, _, period in rows])
    for _ in range(iterations):

        # solve T0 and S at each control voltage
        for k in range(len(volts)):
            here = [(band, period) for band, index, period in rows if index == k]
            matrix = np.array([[1 / period, units(band, weights) / period] for band, period in here])
            if np.linalg.matrix_rank(matrix) < 2:
                raise FitError(f"ring periods at {volts[k]} V need two bands of different weight")
            t0[k], unit[k] = np.linalg.lstsq(matrix, np.ones(len(here)), rcond=None)[0]

        # solve the weights over every run
        matrix = design * np.array([unit[index] for _, index, _ in rows])[:, None]
        target = np.array([(period - t0[index]) / period for _, index, period in rows])
        if np.linalg.matrix_rank(matrix) < BAND_BITS:
            raise FitError("the ring runs do not separate every band bit")
        update = np.linalg.lstsq(matrix, target, rcond=None)[0]
        scale = update.sum() / TOTAL_UNITS
        update /= scale
        unit *= scale
        change = np.max(np.abs(update - weights))
        weights = update
        if change < 1e-10:
            break
    else:
        raise FitError(f"the ring fit did not settle in {iterations} rounds")
    if np.any(t0 <= 0) or np.any(unit <= 0) or np.any(weights < 0):
        raise FitError("the ring fit gave a negative period or weight")
    return {"ring_volts": list(volts), "ring_t0": t0.tolist(), "ring_unit": unit.tolist(),
            "ring_weights": weights.tolist()}


def drift_ring(corner, corner_periods, periods):
    """Ring parameters at a drift condition from the corner's fit and two bands measured at both.

    T0 and S of the corner are scaled at each control voltage, so that the model
    moves by the measured ratio at both bands and keeps the corner's weights.
    """
    bands = sorted({band for band, _ in periods})
    if len(bands) != 2:
        raise FitError("a drift fit needs exactly two bands")
    weights = corner["ring_weights"]
    t0, unit = [], []
    for k, control in enumerate(corner["ring_volts"]):
        matrix, target = [], []
        for band in bands:
            if (band, control) not in periods or (band, control) not in corner_periods:
                raise FitError(f"band {band} at {control} V is missing at the corner or the drift condition")
            model = corner["ring_t0"][k] + units(band, weights) * corner["ring_unit"][k]
            matrix.append([corner["ring_t0"][k], units(band, weights) * corner["ring_unit"][k]])
            target.append(model * periods[(band, control)] / corner_periods[(band, control)])
        try:
            scale_t0, scale_unit = np.linalg.solve(np.array(matrix), np.array(target))
        except np.linalg.LinAlgError as error:
            raise FitError(f"the drift bands do not separate T0 and S at {control} V") from error
        t0.append(corner["ring_t0"][k] * scale_t0)
        unit.append(corner["ring_unit"][k] * scale_unit)
    if min(t0) <= 0 or min(unit) <= 0:
        raise FitError("the drift fit gave a negative ring period")
    return {"ring_volts": list(corner["ring_volts"]), "ring_t0": t0, "ring_unit": unit,
            "ring_weights": list(weights)}


# Dividers and one band made exact

def loop_equations():
    """model/loop.py, loaded by path, since bench/loop.py takes the name loop."""
    spec = importlib.util.spec_from_file_location("model_loop", ROOT / "model" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_band0_hz(params, control):
    """Band 0 at the pump's upper limit as the model's own ring curve gives it.

    The dividers were seen to count right at that point on transistors, so the
    model must not miscount there either, whatever its small fit error.
    """
    return loop_equations().ring_hz(params, 0, control)


def refine_band(params, band, curve):
    """Parameters whose ring runs one band as measured at the table's control voltages.

    curve holds (vctrl, frequency) points of the band and must include every
    table voltage. T0 and the unit are scaled together at each table voltage,
    so that band is exact there and its neighbours move with it.
    """
    refined = Parameters(params)
    weight = units(band, params["ring_weights"])
    t0, unit = [], []
    for volts, base, step in zip(params["ring_volts"], params["ring_t0"], params["ring_unit"]):
        measured = [f for v, f in curve if abs(v - volts) < 1e-9]
        if not measured or not measured[0] > 0:
            raise FitError(f"band {band} has no measured frequency at {volts} V")
        scale = 1 / (measured[0] * (base + weight * step))
        t0.append(base * scale)
        unit.append(step * scale)
    refined["ring_t0"], refined["ring_unit"] = t0, unit
    return refined


# PFD

def pfd_circuit(condition, title):
    """Detector with its pump load, both inputs through a source resistance."""
    pulse = f"{EDGE:g} {EDGE:g} 1.5n 4n"
    lines = [title, condition.includes().rstrip(), ".option method=trap",
             "Vsupply vdd 0 {vdd}",
             "",
             "* reference and feedback through a source resistance",
             f"Vref ref_source 0 pulse(0 {{vdd}} {PFD_FIRST:g} {pulse})",
             f"Rref ref_source ref {SOURCE_RESISTANCE}",
             f"Vfb fb_source 0 pulse(0 {{vdd}} {PFD_FIRST:g} {pulse})",
             f"Rfb fb_source fb {SOURCE_RESISTANCE}",
             "",
             "* normal mode, nominal code, cp held at mid range",
             "Vm0 m0 0 {vdd}",
             "Vm1 m1 0 0"]
    lines += [f"Vd{k} d{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(bits(NOMINAL_CODE))]
    lines += [f"Vcp cp_source 0 {PUMP_MIDDLE:g}",
              "Rcp cp_source cp 1k",
              "Ccp cp 0 {5p*cap_scale}",
              "",
              "* detector, its pump load and the pump bias",
              "Xpfd ref fb m0 m1 up upb dn dnb near vdd 0 pfd",
              "Xpump up upb dn dnb 0 d0 d1 d2 d3 d4 ipump cp vdd 0 pump",
              "Xbias ipump ifollow icorr vdd 0 bias",
              bias_loads(),
              "* load near as the logic input does",
              "Cnear_load near 0 {0.5f*cap_scale}"]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in
              ("ref_source", "ref", "fb_source", "fb", "m0", "m1", "up", "upb", "dn", "dnb", "near",
               "cp_source", "cp", "ipump", "ifollow", "icorr", "d0", "d1", "d2", "d3", "d4")]
    return "\n".join(lines) + "\n"


def pfd_deck(condition, title, start=""):
    """Aligned edges for the reset pulse and skew, then each edge of the near window by bisection.

    In a trial the earlier edge comes first at PFD_FIRST and near is read
    PFD_JUDGE after the reference edge, so no trial spends time at rest.
    """
    vdd = condition.vdd
    half = vdd / 2
    pulse = f"{EDGE:g} {EDGE:g} 1.5n 4n"
    lines = [pfd_circuit(condition, title).rstrip(), start,
             ".control",
             "* run both edges together",
             f"tran 1p {PFD_FIRST + PFD_JUDGE:.4e} 0 1p",
             f"meas tran up_rise when v(up)={half:g} rise=1",
             f"meas tran dn_rise when v(dn)={half:g} rise=1",
             f"meas tran up_fall when v(up)={half:g} fall=1",
             f"meas tran dn_fall when v(dn)={half:g} fall=1",
             f"meas tran near_aligned find v(near) at={PFD_FIRST + PFD_JUDGE - 10e-12:.4e}",
             'echo "up_rise = $&up_rise"',
             'echo "dn_rise = $&dn_rise"',
             'echo "up_fall = $&up_fall"',
             'echo "dn_fall = $&dn_fall"',
             'echo "near_aligned = $&near_aligned"',
             "destroy all"]
    for side, first, second in (("late", "ref", "fb"), ("early", "fb", "ref")):
        lines += ["",
                  f"* bisect the {side} edge of the near window",
                  f"alter @v{first}[pulse] = [ 0 {vdd:g} {PFD_FIRST:.4e} {pulse} ]",
                  "set low = 0",
                  f"set high = {WINDOW_SPAN:.4e}",
                  f"repeat {WINDOW_TRIALS}",
                  "  let middle = ($low + $high) / 2",
                  f"  let start = {PFD_FIRST:.4e} + middle",
                  f"  alter @v{second}[pulse] = [ 0 {vdd:g} $&start {pulse} ]",
                  f"  let reference = {PFD_FIRST:.4e}" if first == "ref" else "  let reference = start",
                  f"  let stop = reference + {PFD_JUDGE:.4e}",
                  f"  let judge = stop - 10e-12",
                  "  tran 2p $&stop 0 2p",
                  "  meas tran near_now find v(near) at=$&judge",
                  f"  if near_now gt {half:g}",
                  '    set low = "$&middle"',
                  "  else",
                  '    set high = "$&middle"',
                  "  end",
                  "  destroy all",
                  "end",
                  f'echo "near_{side}_low = $low"',
                  f'echo "near_{side}_high = $high"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodeset(condition, block, circuit, analysis=None):
    """Node voltages at the end of an analysis, as a .nodeset line for a deck's own analyses.

    By default the analysis is a run from rest. The beta multiplier has a
    second operating point with no current, and at some corners Newton finds
    neither from zero; a run from rest lets its start-up branch bring it up, as
    on the chip, and the end point guides every later operating point to the
    same state.
    """
    name = condition.stem(f"{block}-start")
    analysis = analysis or f"tran {SETTLE_STEP:g} {SETTLE_TIME:.4e} 0 {SETTLE_STEP:g} uic"
    condition.simulate(f"{block}-start", circuit + f".control\n{analysis}\nset filetype=ascii\n"
                       f"write {name}.raw\n.endc\n.end\n")
    text = (condition.folder / f"{name}.raw").read_text()
    if "Values:" not in text:
        raise FitError(f"{name}.raw holds no values")
    head, values = text.split("Values:", 1)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+(\w+)\s*$", head.split("Variables:", 1)[-1], re.MULTILINE)
    numbers = values.split()
    width = len(names) + 1
    if not names or len(numbers) % width:
        raise FitError(f"{name}.raw is garbled")
    last = numbers[-width + 1:]
    settings = [f"{node}={float(value):.6g}" for (node, kind), value in zip(names, last)
                if kind == "voltage" and node.startswith("v(") and "#" not in node]
    if not settings:
        raise FitError(f"{name}.raw holds no node voltage")
    lines = [".nodeset"]
    for setting in settings:
        if len(lines[-1]) > 100:
            lines.append("+")
        lines[-1] += " " + setting
    return "\n".join(lines)


def bias_loads():
    """Diodes on the bias outputs that the follower and corrector would take."""
    return ("* load the other bias outputs as the follower and corrector do\n"
            "Nfollow_load ifollow ifollow 0 0 nmos_lvt l=40n nfin=4 $ follower bias diode\n"
            "Ncorr_load icorr icorr 0 0 nmos_lvt l=20n nfin=4 $ corrector bias diode")


def measure_pfd(condition):
    title = f"pfd timing, {condition.name}"

    # The detector's own nodes need a run of picosecond steps from rest, so its
    # start is an operating point on top of the settled pump and bias.
    settled = nodeset(condition, "pump", pump_circuit(condition, title))
    start = nodeset(condition, "pfd", pfd_circuit(condition, title) + settled + "\n", "op")
    output = condition.simulate("pfd", pfd_deck(condition, title, start))
    return pfd_figures(figures(output), condition.vdd)


def pfd_figures(found, vdd):
    """Reset pulse, skew and near window from the pfd run's figures."""
    names = ["up_rise", "dn_rise", "up_fall", "dn_fall", "near_aligned",
             "near_late_low", "near_late_high", "near_early_low", "near_early_high"]
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"the pfd run gave no {', '.join(missing)}")
    if found["near_aligned"] < vdd / 2:
        raise FitError("near is not set with the edges aligned")
    edges = {}
    for side in ("late", "early"):
        low, high = found[f"near_{side}_low"], found[f"near_{side}_high"]
        if high >= WINDOW_SPAN * (1 - 1e-9):
            raise FitError(f"the near window reaches past {WINDOW_SPAN * 1e12:.0f} ps on the {side} side")
        edges[side] = (low + high) / 2
    both = min(found["up_fall"], found["dn_fall"]) - max(found["up_rise"], found["dn_rise"])
    if not 0 < both < 1e-9:
        raise FitError(f"reset pulse of {both * 1e12:.1f} ps")
    return {"pfd_reset_s": both, "pfd_skew_s": found["dn_rise"] - found["up_rise"],
            "pfd_near_early_s": edges["early"], "pfd_near_late_s": edges["late"]}


# Pump

PUMP_STATES = {"off": ("0", "{vdd}", "0", "{vdd}"), "both": ("{vdd}", "0", "{vdd}", "0")}


def pump_circuit(condition, title, code=0, state="off", control=PUMP_MIDDLE):
    """Pump at a DAC code, off or with both sides on, cp held by the source Vcp, iref from the bias block."""
    if state not in PUMP_STATES:
        raise FitError(f"no pump state {state!r}")
    lines = [title, condition.includes().rstrip(),
             "Vsupply vdd 0 {vdd}",
             f"Vcp cp 0 {control:g}"]
    lines += [f"V{name} {name} 0 {level}" for name, level in zip(("up", "upb", "dn", "dnb"), PUMP_STATES[state])]
    lines += [f"Vd{k} d{k} 0 {'{vdd}' if bit else 0}" for k, bit in enumerate(bits(code))]
    lines += ["Xpump up upb dn dnb 0 d0 d1 d2 d3 d4 ipump cp vdd 0 pump",
              "Xbias ipump ifollow icorr vdd 0 bias",
              bias_loads()]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in ("ipump", "ifollow", "icorr")]
    return "\n".join(lines) + "\n"


def pump_deck(condition, title, start=""):
    """DC sweeps of cp with the pump held up, held down and off, over the DAC codes."""
    vdd = condition.vdd
    low, high = CONTROLS[0], CONTROLS[-1]
    step = (high - low) / (len(CONTROLS) - 1)
    lines = [pump_circuit(condition, title).rstrip(), start, ".control"]
    states = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0), "off": (0, vdd, 0, vdd)}
    for code in PUMP_CODES:
        lines += ["", f"* code {code}"]
        lines += [f"alter vd{k} dc = {bit * vdd:g}" for k, bit in enumerate(bits(code))]
        for state, levels in states.items():
            if state == "off" and code != NOMINAL_CODE:
                continue
            lines += [f"alter v{name} dc = {level:g}" for name, level in zip(("up", "upb", "dn", "dnb"), levels)]
            lines += [f"dc vcp {low:g} {high + step / 2:g} {step:g}",
                      "let current = i(vcp)"]
            for index in range(len(CONTROLS)):
                lines += [f"let point = current[{index}]",
                          f'echo "{state}_{code}_{index} = $&point"']
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_pump(condition):
    title = f"pump currents, {condition.name}"
    start = nodeset(condition, "pump", pump_circuit(condition, title))
    output = condition.simulate("pump", pump_deck(condition, title, start))
    found = figures(output)
    up = np.zeros((len(PUMP_CODES), len(CONTROLS)))
    down = np.zeros_like(up)
    for i, code in enumerate(PUMP_CODES):
        for k in range(len(CONTROLS)):
            try:
                up[i, k] = found[f"up_{code}_{k}"]
                down[i, k] = -found[f"dn_{code}_{k}"]
            except KeyError as error:
                raise FitError(f"the pump run gave no {error.args[0]}") from error
    try:
        leak = [found[f"off_{NOMINAL_CODE}_{k}"] for k in range(len(CONTROLS))]
    except KeyError as error:
        raise FitError(f"the pump run gave no {error.args[0]}") from error
    result = fit_pump(PUMP_CODES, CONTROLS, up, down)
    result["pump_leak_a"] = leak[CONTROLS.index(PUMP_MIDDLE)]
    return result


def fit_pump(codes, volts, up, down):
    """DAC law Iu (offset + code) at mid range, and each side's scale against it at every voltage.

    up and down hold the currents, one row a code and one column a voltage, both
    positive when the pump works.
    """
    codes = np.asarray(codes, dtype=float)
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != (codes.size, len(volts)) or down.shape != up.shape:
        raise FitError("pump currents do not match the codes and voltages")
    if not np.all(np.isfinite(up)) or not np.all(np.isfinite(down)) or np.any(up <= 0) or np.any(down <= 0):
        raise FitError("a pump current is missing or has the wrong sign")
    middle = list(volts).index(PUMP_MIDDLE)
    mean = (up[:, middle] + down[:, middle]) / 2
    slope, intercept = np.polyfit(codes, mean, 1)
    if slope <= 0 or intercept <= 0:
        raise FitError("the DAC law does not rise from a positive current at code 0")
    law = slope * (intercept / slope + codes)
    up_scale = (up * law[:, None]).sum(axis=0) / (law ** 2).sum()
    dn_scale = (down * law[:, None]).sum(axis=0) / (law ** 2).sum()
    return {"pump_unit_a": float(slope), "pump_offset": float(intercept / slope), "pump_volts": list(volts),
            "pump_up_scale": up_scale.tolist(), "pump_dn_scale": dn_scale.tolist()}


# Pump with the offset sink on

def frac_waves(condition, offsets):
    """PWL points of the reference and the feedback, one cycle an offset, each window end on a corner.

    The first offset also serves a lead cycle, so that every measured cycle
    starts as the cycle before it leaves the detector.
    """
    vdd = condition.vdd
    reference, feedback = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, offset in enumerate([offsets[0], *offsets]):
        rise = FRAC_OPENS + k * FRAC_PERIOD
        fall = rise + FRAC_PERIOD / 2
        reference += [(rise - FRAC_OPENS, 0.0), (rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        feedback += [(rise + offset, 0.0), (rise + offset + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    reference.append((FRAC_OPENS + (len(offsets) + 1) * FRAC_PERIOD - FRAC_OPENS, 0.0))
    return reference, feedback


def pwl(points):
    """A PWL source value from (time, level) points, repeated points dropped."""
    kept = []
    for time, level in points:
        time = float(f"{time:.9e}")
        if kept and time < kept[-1][0]:
            raise FitError(f"PWL time runs back at {time:g} s")
        if not kept or (time, level) != kept[-1]:
            kept.append((time, level))
    return "pwl(" + " ".join(f"{time:.9e} {level:g}" for time, level in kept) + ")"


def frac_circuit(condition, title, waves):
    """Detector and pump with the sink on at the nominal code, cp held by the source Vcp at mid range."""
    reference, feedback = waves
    lines = [title, condition.includes().rstrip(),
             f".option method=trap chgtol={FRAC_CHARGE_TOLERANCE:g}",
             "Vsupply vdd 0 {vdd}",
             "",
             "* reference and feedback through a source resistance",
             f"Vref ref_source 0 {pwl(reference)}",
             f"Rref ref_source ref {SOURCE_RESISTANCE}",
             f"Vfb fb_source 0 {pwl(feedback)}",
             f"Rfb fb_source fb {SOURCE_RESISTANCE}",
             "",
             "* normal mode, nominal code, sink on, cp held at mid range",
             "Vm0 m0 0 {vdd}",
             "Vm1 m1 0 0",
             "Vfrac frac 0 {vdd}",
             f"Vcp cp 0 {PUMP_MIDDLE:g}"]
    lines += [f"Vd{k} d{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(bits(NOMINAL_CODE))]
    lines += ["",
              "Xpfd ref fb m0 m1 up upb dn dnb near vdd 0 pfd",
              "Xpump up upb dn dnb frac d0 d1 d2 d3 d4 ipump cp vdd 0 pump",
              "Xbias ipump ifollow icorr vdd 0 bias",
              bias_loads(),
              "* load near as the logic input does",
              "Cnear_load near 0 {0.5f*cap_scale}"]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in
              ("ref_source", "ref", "fb_source", "fb", "m0", "m1", "frac", "up", "upb", "dn", "dnb", "near",
               "cp", "ipump", "ifollow", "icorr", "d0", "d1", "d2", "d3", "d4")]
    return "\n".join(lines) + "\n"


def frac_deck(condition, title, start=""):
    """One transient of a lead cycle and a cycle at each offset, writing the edges and the current into cp."""
    stop = (len(FRAC_OFFSETS) + 1) * FRAC_PERIOD + FRAC_TAIL
    lines = [frac_circuit(condition, title, frac_waves(condition, FRAC_OFFSETS)).rstrip(), start,
             ".control",
             "save v(ref) v(fb) i(vcp)",
             f"tran 1p {stop:.6e} 0 {FRAC_STEP:g}",
             f"wrdata {condition.stem('frac')}.txt v(ref) v(fb) i(vcp)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_leads(time, reference, feedback, level, rises, planned):
    """Feedback edge minus reference edge at the detector inputs in each cycle, checked against the plan."""
    references = measure.crossings(time, reference, level)
    feedbacks = measure.crossings(time, feedback, level)
    found = []
    for rise, offset in zip(rises, planned):
        edge = references[(references > rise) & (references < rise + FRAC_PERIOD / 4)]
        if edge.size != 1:
            raise FitError(f"the cycle at {rise * 1e9:.3f} ns has {edge.size} reference edges")
        late = feedbacks[np.abs(feedbacks - edge[0] - offset) < FRAC_PERIOD / 8]
        if late.size != 1 or abs(late[0] - edge[0] - offset) > FRAC_OFFSET_TOLERANCE:
            raise FitError(f"the cycle at {rise * 1e9:.3f} ns has no feedback edge {offset * 1e12:.0f} ps late")
        found.append(late[0] - edge[0])
    return np.array(found)


def up_current(params):
    """Up current of the fitted pump at the nominal code and mid range, as the model computes it."""
    middle = list(params["pump_volts"]).index(PUMP_MIDDLE)
    return params["pump_unit_a"] * (params["pump_offset"] + NOMINAL_CODE) * params["pump_up_scale"][middle]


def measure_frac(condition, params):
    """Charge per reference cycle against the lead of the reference, sink on, in seconds of up current.

    The charge is read over whole cycles with cp held, at the nominal code
    and mid range, and divided by the up current that the model computes
    there from the fitted pump, so the model reproduces the measured charge
    at that point. The sink's lead must lie inside the offsets.
    """
    title = f"pump charge with the sink on, {condition.name}"
    flat = [(0.0, 0.0), (1.0, 0.0)]
    start = nodeset(condition, "frac", frac_circuit(condition, title, (flat, flat)))
    condition.simulate("frac", frac_deck(condition, title, start))
    try:
        time, signals = measure.read_wrdata(condition.folder / f"{condition.stem('frac')}.txt",
                                            ["ref", "fb", "current"])
    except measure.MeasureError as error:
        raise FitError(f"the charge curve with the sink on: {error}") from error
    found = frac_curve(time, signals["ref"], signals["fb"], signals["current"], condition.vdd / 2,
                       up_current(params))
    lead = measure.zero_offset(found["frac_offset_s"], found["frac_charge_s"])
    log(f"fit {condition.name}: the sink holds the loop with the reference {lead * 1e12:.1f} ps ahead")
    return found


def frac_curve(time, reference, feedback, current, level, up):
    """Leads and charges in seconds of up current from the waveforms of the frac run, current positive into cp."""
    rises = [FRAC_OPENS + (k + 1) * FRAC_PERIOD for k in range(len(FRAC_OFFSETS))]
    try:
        offsets = edge_leads(time, reference, feedback, level, rises, FRAC_OFFSETS)
        charges = measure.window_charges(time, current, np.array(rises) - FRAC_OPENS, FRAC_PERIOD)
        scaled = measure.charge_curve(offsets, charges, up)
    except measure.MeasureError as error:
        raise FitError(f"the charge curve with the sink on: {error}") from error
    if not scaled[0] < 0 < scaled[-1]:
        raise FitError(f"the charge with the sink on does not cross zero from {offsets[0] * 1e9:.2f} to "
                       f"{offsets[-1] * 1e9:.2f} ns")
    return {"frac_offset_s": offsets.tolist(), "frac_charge_s": scaled.tolist()}


# Filter

def filter_probe(netlist_text, equations):
    """The filter subcircuit as filter_probe, every node of the model's network a port, and its ports.

    Every capacitor of the filter, wire loads aside, must sit on a node that
    the model gives a capacitor, or the model would leave it out.
    """
    fields, body = subcircuit(netlist_text, "filter")
    ports = [field.lower() for field in fields[2:] if "=" not in field]
    params = [field for field in fields[2:] if "=" in field]
    missing = [port for port in FILTER_CONTROLS + ("vdd", "vss") if port not in ports]
    if missing:
        raise FitError(f"the filter has no port {', '.join(missing)}")
    used = {token.lower() for line in body if not line.lstrip().startswith("*")
            for token in line.split("$")[0].split()[1:]}
    nodes = equations.FILTER_NODES + (equations.HOLD,)
    absent = [node for node in nodes if node not in ports and node not in used]
    if absent:
        raise FitError(f"the filter has no node {', '.join(absent)}")
    try:
        loaded = netlist.capacitor_nodes(netlist_text, "filter")
    except netlist.NetlistError as error:
        raise FitError(str(error)) from error
    modelled = {node for node, *_ in equations.FILTER_CAPACITORS} | {equations.MID_CAPACITOR[0]}
    stray = sorted(node.lower() for node in loaded if node.lower() not in modelled)
    if stray:
        raise FitError(f"the filter has a capacitor on {', '.join(stray)}, where the model has none")
    ports += [node for node in nodes if node not in ports]
    lines = [f".subckt filter_probe {' '.join(ports)} {' '.join(params)}", *body, ".ends"]
    return ports, lines


def filter_fixture(condition, equations, title):
    """The probed filter with its supply, its controls at 0 V and every port on a net of its own name.

    Every node gets a 1 Tohm shunt. Without it the operating point at 125 C
    ended with the preset switch gates 3 mV above the supply, which moved the
    preset ties by 1.5%, and source stepping alone failed at slow and -40 C.
    """
    ports, probe = filter_probe(condition.netlist.read_text(), equations)
    nets = ["0" if port == "vss" else port for port in ports]
    return [title, condition.includes().rstrip(), *probe,
            ".option rshunt=1e12",
            "Vsupply vdd 0 {vdd}",
            *[f"V{control} {control} 0 0" for control in FILTER_CONTROLS],
            f"Xfilter {' '.join(nets)} filter_probe"]


def state_lines(condition, equations, state):
    return [f"alter v{control} dc = {level * condition.vdd:g}"
            for control, level in zip(FILTER_CONTROLS, equations.FILTER_STATES[state])]


def admittance_name(state, driven, node, part):
    return f"y_{state}_{driven}_{node}_{part}"


def admittance_deck(condition, equations, title):
    """Every node of the network held at half the supply, one node driven at a time in each state.

    The current into each held node is one column of the short-circuit
    admittance.
    """
    level = condition.vdd / 2
    nodes = equations.FILTER_NODES + (equations.HOLD,)
    lines = filter_fixture(condition, equations, title)
    lines += [f"Vnode_{node} {node} 0 dc {level:g} ac 0" for node in nodes]
    lines += [".control", "set numdgt=12"]
    for state, driven_nodes in FILTER_DRIVES.items():
        lines += ["", f"* {state}", *state_lines(condition, equations, state)]
        for driven in driven_nodes:
            lines += [f"alter vnode_{driven} acmag = 1",
                      f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}"]
            for node in nodes:
                for part in ("real", "imag"):
                    name = admittance_name(state, driven, node, part)
                    lines += [f"let {name} = -{part}(i(vnode_{node}))", f"print {name}"]
            lines += [f"alter vnode_{driven} acmag = 0", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_file(condition, state, port):
    return condition.folder / f"{condition.stem('filter')}-{state}-{port}.txt"


def impedance_deck(condition, equations, title):
    """Current into cp, or a voltage on hold, swept in each state, with hold on a source as the follower holds it.

    A large inductor gives cp its DC level and is open at every frequency of
    the sweep. Each sweep writes every node of the network.
    """
    level = condition.vdd / 2
    start, stop, per_decade = CHECK_SWEEP
    nodes = equations.FILTER_NODES
    lines = filter_fixture(condition, equations, title)
    lines += [f"Vbias bias 0 {level:g}",
              f"Lbias bias cp {BIAS_HENRY:g}",
              "Icp 0 cp dc 0 ac 0",
              f"Vhold {equations.HOLD} 0 dc {level:g} ac 0",
              ".control", "set numdgt=12"]
    for state, port in FILTER_CHECKS:
        source = "icp" if port == "cp" else "vhold"
        lines += ["", f"* {state}, {port} driven", *state_lines(condition, equations, state),
                  f"alter {source} acmag = 1",
                  f"ac dec {per_decade} {start:g} {stop:g}",
                  f"wrdata {sweep_file(condition, state, port).name} "
                  + " ".join(f"v({node})" for node in nodes),
                  f"alter {source} acmag = 0",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_admittances(found, equations):
    """Short-circuit admittances from the admittance run's figures, by (state, driven node, node)."""
    nodes = equations.FILTER_NODES + (equations.HOLD,)
    admittance = {}
    for state, driven_nodes in FILTER_DRIVES.items():
        for driven in driven_nodes:
            for node in nodes:
                names = [admittance_name(state, driven, node, part) for part in ("real", "imag")]
                missing = [name for name in names if name not in found]
                if missing:
                    raise FitError(f"the filter admittance run gave no {missing[0]}")
                admittance[(state, driven, node)] = complex(found[names[0]], found[names[1]])
    return admittance


def read_sweep(path, count):
    """Frequencies and count complex vectors of an ngspice wrdata file of an AC sweep."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{Path(path).name}: {error}") from error
    if raw.shape[0] < 2 or raw.shape[1] != 3 * count:
        raise FitError(f"{Path(path).name}: expected {3 * count} columns, found {raw.shape[1]}")
    if not np.all(np.isfinite(raw)):
        raise FitError(f"{Path(path).name}: a value is not a number")
    frequency = raw[:, 0]
    if np.any(np.diff(frequency) <= 0) or any(not np.array_equal(raw[:, 3 * k], frequency) for k in range(count)):
        raise FitError(f"{Path(path).name}: the frequencies do not rise together")
    return frequency, [raw[:, 3 * k + 1] + 1j * raw[:, 3 * k + 2] for k in range(count)]


def branch_keys(equations):
    """Distinct resistances of the network, as (parameter, index), in the order of its branches."""
    keys = []
    for _, _, name, part, _ in equations.FILTER_BRANCHES:
        if (name, part) not in keys:
            keys.append((name, part))
    return keys


def model_conductance(equations, state, a, b, values=None):
    """Coefficients, or with values the sum, of the branches that join a and b in a state.

    With a equal to b, every branch at the node counts, as in the diagonal of
    the admittance matrix.
    """
    keys = branch_keys(equations)
    row = np.zeros(len(keys))
    for near, far, name, part, states in equations.FILTER_BRANCHES:
        if state in states and ({near, far} == {a, b} or (a == b and a in (near, far))):
            row[keys.index((name, part))] += 1
    return row if values is None else float(row @ values)


def fit_filter(admittance, equations, hertz=ADMITTANCE_HZ):
    """Resistances, capacitors and held fractions of the network from its short-circuit admittances.

    Each conductance between two nodes, and each node's total, in each state
    is the sum of the branches that conduct there, so the branch conductances
    are a linear least-squares fit, each equation weighted by its measured
    value. The capacitance at a node is its admittance in lock over omega, with
    every other node held. mid is taken in wide, because in lock the bypass
    ties it to c1 and the channel of the bypass adds a third to it. Every measured conductance, modelled or not, must
    then match within ADMITTANCE_TOLERANCE of itself or of the smallest branch.
    """
    keys = branch_keys(equations)
    rows, targets, entries = [], [], []
    for (state, driven, node), value in admittance.items():
        measured = value.real if node == driven else -value.real
        row = model_conductance(equations, state, driven, node)
        entries.append((state, driven, node, measured, row))
        if row.any():
            if not measured > 0:
                raise FitError(f"no conductance from {driven} to {node} in {state}")
            rows.append(row / measured)
            targets.append(1.0)
    matrix = np.array(rows)
    if not rows or np.linalg.matrix_rank(matrix) < len(keys):
        raise FitError("the filter admittances do not separate every branch of the network")
    conductance = np.linalg.lstsq(matrix, np.array(targets), rcond=None)[0]
    if not np.all(conductance > 0):
        weak = [f"{name}[{part}]" for (name, part), g in zip(keys, conductance) if not g > 0]
        raise FitError(f"the filter fit gives no positive conductance for {', '.join(weak)}")

    # check every conductance, modelled or stray
    floor = conductance.min()
    worst, where = 0.0, None
    for state, driven, node, measured, row in entries:
        error = abs(measured - row @ conductance) / max(abs(measured), floor)
        if error > worst:
            worst, where = error, (state, driven, node)
    if worst > ADMITTANCE_TOLERANCE:
        state, driven, node = where
        raise FitError(f"the filter network misses the conductance from {driven} to {node} in {state} "
                       f"by {worst:.2%} (limit {ADMITTANCE_TOLERANCE:.2%})")

    # take the capacitors in lock, and that of mid in wide, where it shows
    omega = 2 * math.pi * hertz
    mid, mid_element = equations.MID_CAPACITOR
    capacitance = {}
    for node, state in [(node, "lock") for node, *_ in equations.FILTER_CAPACITORS] + [(mid, "wide")]:
        if (state, node, node) not in admittance:
            raise FitError(f"no admittance of {node} in {state}")
        capacitance[node] = admittance[(state, node, node)].imag / omega
        if not capacitance[node] > 0:
            raise FitError(f"no capacitance on {node}")
    params = {mid_element: capacitance[mid], "filter_held": [0.0] * COUNTS["filter_held"]}
    for node, element, _, _ in equations.FILTER_CAPACITORS:
        params[element] = params.get(element, 0.0) + capacitance[node]
    for node, element, part, held in equations.FILTER_CAPACITORS:
        if held:
            params["filter_held"][part] = capacitance[node] / params[element]
    values = {}
    for (name, part), g in zip(keys, conductance):
        values.setdefault(name, {})[part] = 1 / g
    for name, parts in values.items():
        found = [parts[k] for k in sorted(parts)]
        params[name] = found[0] if COUNTS[name] == 1 else found
    return params, worst


def check_filter(params, sweeps, equations):
    """Worst difference of the fitted network from the measured sweeps, refused above IMPEDANCE_TOLERANCE.

    sweeps holds the frequencies and node voltages of each (state, port) of
    FILTER_CHECKS. A node's difference is taken as a share of the driven
    port's own response: the voltage of cp per ampere, or the 1 V on hold.
    """
    if not sweeps or any(frequency.size == 0 for frequency, _ in sweeps.values()):
        raise FitError("no filter sweep to check the fit against")
    worst, where = 0.0, None
    for (state, port), (frequency, voltages) in sweeps.items():
        response = equations.filter_response(params, state)
        drive = {"current": 1.0, "hold": 0.0} if port == "cp" else {"current": 0.0, "hold": 1.0}
        for k, f in enumerate(frequency):
            model = response(2j * math.pi * f, **drive)
            scale = abs(voltages["cp"][k]) if port == "cp" else 1.0
            for node, measured in voltages.items():
                error = abs(model[node] - measured[k]) / scale
                if error > worst:
                    worst, where = error, (state, port, node, f)
    if worst > IMPEDANCE_TOLERANCE:
        state, port, node, f = where
        raise FitError(f"the fitted filter misses the measured {node} with {port} driven in {state} "
                       f"by {worst:.2%} at {f / 1e6:.3g} MHz (limit {IMPEDANCE_TOLERANCE:.2%})")
    return worst


def read_sweeps(condition, equations):
    nodes = equations.FILTER_NODES
    start, stop, per_decade = CHECK_SWEEP
    sweeps = {}
    for state, port in FILTER_CHECKS:
        frequency, vectors = read_sweep(sweep_file(condition, state, port), len(nodes))
        if frequency.size != round(per_decade * math.log10(stop / start)) + 1:
            raise FitError(f"the {state} sweep with {port} driven has {frequency.size} frequencies")
        sweeps[(state, port)] = (frequency, dict(zip(nodes, vectors)))
    return sweeps


def measure_filter(condition):
    """Every resistance, capacitor, held fraction and switch of the filter, fitted and checked at the condition."""
    equations = loop_equations()
    title = f"filter admittance, {condition.name}"
    found = figures(condition.simulate("filter-admittance", admittance_deck(condition, equations, title)))
    params, spread = fit_filter(read_admittances(found, equations), equations)
    condition.simulate("filter", impedance_deck(condition, equations, f"filter impedance, {condition.name}"))
    worst = check_filter(params, read_sweeps(condition, equations), equations)
    log(f"fit {condition.name}: filter R {params['filter_r']:.1f}, R2a {params['filter_r2a']:.1f}, "
        f"R3 {params['filter_r3']:.1f} ohm, C1 {params['filter_c1'] * 1e12:.3f}, C2 {params['filter_c2'] * 1e12:.3f}, "
        f"C3 {params['filter_c3'] * 1e12:.4f} pF, held " + ", ".join(f"{x:.4f}" for x in params["filter_held"])
        + f"; conductances within {spread:.1e}, sweeps within {worst:.2%}")
    return params

# Follower

def held_load(condition):
    """Capacitance on the follower in acquisition: 8/9 of C1 and C2, and C3."""
    values = filter_values(condition.netlist.read_text())
    return (8 / 9 * (values["c1"] + values["c2"]) + values["c3"]) * condition.values["cap_scale"]


def follower_fixture(condition, title):
    return "\n".join([
        title, condition.includes().rstrip(), ".option method=trap",
        "Vsupply vdd 0 {vdd}",
        "",
        "* input through a source resistance",
        f"Vsource source 0 dc {FOLLOWER_LEVEL:g} ac 1 pwl(0 {FOLLOWER_LEVEL:g} 1 {FOLLOWER_LEVEL:g})",
        f"Rsource source vin {SOURCE_RESISTANCE}",
        "Vtap0 tap0 0 0",
        "Vtap1 tap1 0 0",
        "",
        "* follower on the held load, biased from the bias block",
        "Xfollower vin tap0 tap1 hold ifollow vdd 0 follower",
        f"Cheld hold 0 {held_load(condition):.4e}",
        "Xbias ipump ifollow icorr vdd 0 bias",
        "* load the pump bias output as the pump does",
        "Npump_load ipump ipump 0 0 nmos_lvt l=40n nfin=57 $ pump reference diode",
        "Ncorr_load icorr icorr 0 0 nmos_lvt l=20n nfin=4 $ corrector bias diode",
        *[f"Cw_{net} {net} 0 {{wire_cap}}" for net in ("source", "vin", "tap0", "tap1", "hold",
                                                      "ipump", "ifollow", "icorr")],
    ])


def follower_dc_deck(condition, title, start=""):
    vdd = condition.vdd
    lines = [follower_fixture(condition, title), start, ".control",
             "op",
             "let offset = v(hold) - v(vin)",
             'echo "offset_v = $&offset"']
    for name, (tap1, tap0) in (("low", (0, 1)), ("half", (1, 0)), ("high", (1, 1))):
        lines += [f"alter vtap0 dc = {tap0 * vdd:g}",
                  f"alter vtap1 dc = {tap1 * vdd:g}",
                  "op",
                  "let level = v(hold)",
                  f'echo "tap_{name}_v = $&level"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def follower_dynamic_deck(condition, title, start="", run=SLEW_RUN):
    stop = SLEW_SETTLE + run
    rise = f"0 {SLEW_FROM:g} {SLEW_SETTLE:g} {SLEW_FROM:g} {SLEW_SETTLE + EDGE:g} {SLEW_TO:g}"
    fall = f"0 {SLEW_TO:g} {SLEW_SETTLE:g} {SLEW_TO:g} {SLEW_SETTLE + EDGE:g} {SLEW_FROM:g}"
    lines = [follower_fixture(condition, title), start, ".control",
             "* small-signal bandwidth",
             "ac dec 20 1e4 1e10",
             "let gain = db(v(hold) / v(vin))",
             "meas ac bandwidth when gain=-3 fall=1",
             'echo "bandwidth_hz = $&bandwidth"',
             "destroy all",
             "",
             "* slew on a full-range step, both ways"]
    for name, wave in (("rise", rise), ("fall", fall)):
        lines += [f"alter @vsource[pwl] = [ {wave} ]",
                  f"tran {SLEW_STEP:g} {stop:.4e} 0 {SLEW_STEP:g}",
                  "let rate = abs(deriv(v(hold)))",
                  f"meas tran fastest max rate from={SLEW_SETTLE:.4e} to={stop:.4e}",
                  f"meas tran closing find rate at={stop - SLEW_STEP:.4e}",
                  f'echo "slew_{name}_v_s = $&fastest"',
                  f'echo "slew_{name}_end_v_s = $&closing"',
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def slew_passed(found):
    """Whether both steps have passed their fastest rate before the end of the run."""
    return all(found.get(f"slew_{side}_end_v_s", math.inf) <= 0.97 * found.get(f"slew_{side}_v_s", 0.0)
               for side in ("rise", "fall"))


def follower_dynamics(condition, start):
    """Bandwidth and slew rates, the run lengthened a bounded number of times until each step has peaked.

    The held load grows with C1 and the bias current falls at the slow corner,
    so the fastest rate can come later than the first run's end.
    """
    run = SLEW_RUN
    for _ in range(ATTEMPTS):
        found = figures(condition.simulate(
            "follower-dynamic",
            follower_dynamic_deck(condition, f"follower bandwidth and slew, {condition.name}", start, run)))
        if slew_passed(found):
            return found
        run *= 2
    raise FitError(f"the follower steps have not passed their fastest rate in {run / 2 * 1e9:g} ns")


def measure_follower(condition, dynamic=True):
    start = nodeset(condition, "follower", follower_fixture(condition, f"follower, {condition.name}") + "\n")
    found = figures(condition.simulate(
        "follower-dc", follower_dc_deck(condition, f"follower DC, {condition.name}", start)))
    names = ["offset_v", "tap_low_v", "tap_half_v", "tap_high_v"]
    if dynamic:
        found.update(follower_dynamics(condition, start))
        names += ["bandwidth_hz", "slew_rise_v_s", "slew_fall_v_s"]
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"the follower runs gave no {', '.join(missing)}")
    offset = found["offset_v"]
    result = {"follower_offset_v": offset,
              "tap_volts": [found[f"tap_{name}_v"] - offset for name in ("low", "half", "high")]}
    if dynamic:
        if found["bandwidth_hz"] <= 0 or min(found["slew_rise_v_s"], found["slew_fall_v_s"]) <= 0:
            raise FitError("the follower has no bandwidth or slew rate")
        result["follower_bandwidth_hz"] = found["bandwidth_hz"]
        result["follower_slew_v_s"] = min(found["slew_rise_v_s"], found["slew_fall_v_s"])
    return result


# Conditions and the whole fit

class Condition:
    """A setup's corner moved to another temperature or supply, with its own header and run names."""

    def __init__(self, setup, name, temp=None, vdd=None):
        text = moved_header(setup.header.read_text(), temp, vdd)
        self.values = header_values(text)
        self.setup = setup
        self.name = name
        self.folder = setup.folder
        self.netlist = setup.netlist
        self.vdd = self.values["vdd"]
        self.temp = self.values["temp"]
        self.header = setup.folder / f"fit-{name}-header.spice"
        self.header.write_text(text)
        self.minutes = {}

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"

    def stem(self, block):
        return f"fit-{self.name}-{block}"

    def simulate(self, block, text):
        """Run one deck in the setup's folder and return its log, adding its CPU time to the block's.

        The notes ngspice prints when a transient pauses on a stop condition are
        not taken as failures.
        """
        begun = cpu_seconds()
        try:
            return self.setup.simulate(self.stem(block), text, benign=PAUSE_NOTES)
        finally:
            self.minutes[block] = self.minutes.get(block, 0.0) + (cpu_seconds() - begun) / 60


def condition_name(setup, temp=None, vdd=None):
    for name, drift_temp, drift_vdd in DRIFTS:
        if (temp, vdd) == (drift_temp, drift_vdd):
            return f"{setup.corner}-{name}"
    if temp is None and vdd is None:
        return setup.corner
    return f"{setup.corner}-" + "-".join(part for part in (
        None if temp is None else f"{temp:g}C", None if vdd is None else f"{vdd:g}V") if part)


def fit(setup, temp=None, vdd=None, base=None):
    """Fit every block at the setup's corner, moved to temp or vdd when given.

    With base, the corner's own fit, only the ring, the pump, the filter and
    the taps are run again, and everything else is copied from it.
    """
    condition = Condition(setup, condition_name(setup, temp, vdd), temp, vdd)
    log(f"fit {condition.name}: {condition.temp:g} C, {condition.vdd:g} V")
    params = Parameters(vdd=condition.vdd, temp=condition.temp)
    try:
        if base is None:
            params.periods = measure_ring(condition, RING_BANDS)
            params.update(fit_ring(params.periods))

            # The model's dividers count up to its own band 0 where the pump
            # stops rising. The vco bench checks the dividers on transistors
            # at that point at every corner it runs.
            try:
                top = oscillator.pump_limit(condition)
            except measure.MeasureError as error:
                raise FitError(str(error)) from error
            params["divider_max_hz"] = model_band0_hz(params, top)
            params.update(measure_pfd(condition))
            params.update(measure_pump(condition))
            params.update(measure_frac(condition, params))
            params.update(measure_filter(condition))
            params.update(measure_follower(condition))
        else:
            params.periods = measure_ring(condition, DRIFT_BANDS)
            params.update(drift_ring(base, base.periods, params.periods))
            params.update(measure_pump(condition))
            params.update(measure_filter(condition))
            params.update(measure_follower(condition, dynamic=False))
            for name, _ in CONTRACT:
                if name not in params:
                    params[name] = base[name]
    except measure.MeasureError as error:
        raise FitError(f"{condition.name}: {error}") from error
    params.minutes = dict(condition.minutes)
    missing = [name for name, _ in CONTRACT if name not in params]
    if missing:
        raise FitError(f"{condition.name}: no value for {', '.join(missing)}")
    log(f"fit {condition.name}: {sum(params.minutes.values()):.2f} CPU minutes ("
        + ", ".join(f"{block} {minutes:.2f}" for block, minutes in params.minutes.items()) + ")")
    return params


def drift_conditions(setup):
    """Temperature and supply extremes of the setup's corner, leaving out the corner itself."""
    values = header_values(setup.header.read_text())
    chosen = []
    for name, temp, vdd in DRIFTS:
        if temp is not None and math.isclose(temp, values["temp"]):
            continue
        if vdd is not None and math.isclose(vdd, values["vdd"]):
            continue
        chosen.append((name, temp, vdd))
    return chosen


# Parameter files

def format_value(value):
    return f"{value:.7g}"


def write(params, path, comments=()):
    """Write a parameter file: comment lines, then one parameter a line in the contract's order."""
    lines = [f"# {comment}" for comment in comments]
    for name, count in CONTRACT:
        if name not in params:
            raise FitError(f"no value for {name}")
        values = params[name]
        values = list(values) if isinstance(values, (list, tuple, np.ndarray)) else [values]
        if len(values) != count:
            raise FitError(f"{name} has {len(values)} values, not {count}")
        if not all(math.isfinite(float(value)) for value in values):
            raise FitError(f"{name} is not finite")
        lines.append(f"{name} " + " ".join(format_value(float(value)) for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Read a parameter file; a missing, repeated, unknown or miscounted name is refused."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        name, values = fields[0], fields[1:]
        if name not in COUNTS:
            raise FitError(f"{path}:{number}: unknown parameter {name}")
        if name in params:
            raise FitError(f"{path}:{number}: {name} given twice")
        if len(values) != COUNTS[name]:
            raise FitError(f"{path}:{number}: {name} needs {COUNTS[name]} values, has {len(values)}")
        try:
            numbers = [float(value) for value in values]
        except ValueError as error:
            raise FitError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in numbers):
            raise FitError(f"{path}:{number}: {name} is not finite")
        params[name] = numbers[0] if COUNTS[name] == 1 else numbers
    missing = [name for name, _ in CONTRACT if name not in params]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return params
