#!/usr/bin/env python3
"""INGRA loop benches: the loop model fitted at the corner (model), and the whole loop on transistors against it, in integer (loop) and fractional mode (frac)."""
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time as clock
from collections import namedtuple

import numpy as np

from ingra import fit, measure, netlist, oscillator, spur
from ingra.deck import ROOT, Setup, SimulationError, figures, log

CELLS = ["ring", "buffer", "prescaler", "counter", "pfd", "pump", "bias", "filter", "follower", "corrector"]
RATIO = 28
RATIOS = range(14, 29)
TARGET = RATIO * 250e6
PERIOD = 4e-9
CYCLES = 40
PHASE_STEP = 200e-12
EDGE = 30e-12
MAX_STEP = 2.5e-12
FIRST_FALL = 50e-12
START_SETTLE = 16e-9
ROOM = 0.1e-9
SETTLE_WINDOW = 20e-12
POWER_CYCLES = 20
STEP_CYCLES = 10
BANDWIDTH = 4e6
LIBRARY = ROOT / "build" / "logic" / "logic_cosim.so"
MODEL = ROOT / "build" / "model" / "ingra_model"
FRAC_MODEL = ROOT / "build" / "model" / "frac_harness"

# Fractional word N.F = 27.37
FRAC_RATIO = 27
FRACTION = round(0.37 * 65536)
FRAC_TARGET = (FRAC_RATIO + FRACTION / 65536) * 250e6
ADDRESS_CTRL, ADDRESS_RATIO, ADDRESS_FRAC_LOW, ADDRESS_FRAC_HIGH = 0, 1, 5, 6
CTRL_ENABLE, CTRL_OVERRIDE, CTRL_FRAC = 0x01, 0x04, 0x08
BUS = ([f"bus_address{k}" for k in range(2, -1, -1)] + ["bus_write"]
       + [f"bus_write_data{k}" for k in range(7, -1, -1)])
BUS_SETUP = 0.5e-9

# Bus writes of the fractional run, by falling edge from the override entry
# Edge 1 loads the straps and sends the integer word to the fb side, which
# takes it at its fifth falling edge, and the acknowledge lets the next word go
# at edge 7. CTRL.frac must come after the fb side holds RATIO, because it
# switches the divider to the modulator at once and the modulator gives 14
# until its first word. Both FRAC bytes and CTRL.frac are written before edge
# 7, so the word crosses in one transfer rather than two.
FRAC_WRITES = ((2, ADDRESS_FRAC_LOW, FRACTION & 0xFF), (3, ADDRESS_FRAC_HIGH, FRACTION >> 8),
               (6, ADDRESS_CTRL, CTRL_ENABLE | CTRL_OVERRIDE | CTRL_FRAC))

# Bus writes after the model's calibration that give the codes of the word
CODE_WRITES = ((2, ADDRESS_RATIO, FRAC_RATIO), (3, ADDRESS_FRAC_LOW, FRACTION & 0xFF),
               (4, ADDRESS_FRAC_HIGH, FRACTION >> 8), (5, ADDRESS_CTRL, CTRL_ENABLE | CTRL_FRAC))

# One transistor run and its model: divider ratio, ring target, bus writes, model binary
Run = namedtuple("Run", "ratio target writes model")
INTEGER = Run(RATIO, TARGET, (), MODEL)
FRACTIONAL = Run(FRAC_RATIO, FRAC_TARGET, FRAC_WRITES, FRAC_MODEL)

# Calibrate at the first condition of a pair and run at the second
DRIFT_PAIRS = (("cold", "hot"), ("hot", "cold"), ("low", "high"), ("high", "low"))

# Fractional test words: fractions 2^-16, 2^-8, 1/4, 1/2 and 0.37 near 7 GHz and
# near 3.5 GHz. Each run enters fractional mode by a CTRL write, steps through
# its words by FRAC writes and ends with a RATIO write to the other end,
# where the other run records that word.
FRACTIONS = (1, 256, 16384, 32768, 24248)
FRACTION_RATIOS = (27, 14)
FRACTION_WINDOW = 1000

# The mean lead of the reference edge over a record must sit at the charge
# curve's balance, where the loop's mean charge is zero
LEAD_TOLERANCE = 20e-12

# Ring phase recorded at each word for the spur: 32768 cycles (131 us) under
# a flat-top window, a bin of 7.6 kHz, searched from 76 kHz to 125 MHz.
SPUR_CYCLES = 32768

PORTS = {"cp": "xpll.cp", "vctrl": "vctrl", "hold": "xpll.hold"}
FOLLOWER_PRESET = ("beta",)


# Loop model

def start_model(setup, stem, scenario, files, options=(), binary=MODEL):
    """Start one scenario of the loop model in a folder of its own."""
    if not binary.exists():
        raise SimulationError(f"missing {binary}: run make model frac-model first")
    folder = setup.folder / stem
    folder.mkdir(exist_ok=True)
    command = [str(binary), f"+scenario={scenario}", f"+params={files[0]}", f"+out={folder}", "+verilator+quiet"]
    if len(files) > 1:
        command.append(f"+params_b={files[1]}")
    command += list(options)
    log(f"model {stem}: {scenario}")
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    return stem, folder, process


def finish_model(started):
    """Wait for a model run; return its printed figures and its folder."""
    stem, folder, process = started
    stdout, stderr = process.communicate()
    (folder / "model.log").write_text(stdout + stderr)
    if process.returncode != 0:
        tail = (stdout + stderr).strip().splitlines()[-1:] or ["no output"]
        raise SimulationError(f"model {stem}: exit {process.returncode}: {tail[0]}")
    return ModelFigures(re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)), folder


def run_model(setup, stem, scenario, files, options=(), binary=MODEL):
    """Run one scenario of the loop model in a folder of its own; return its printed figures and the folder."""
    return finish_model(start_model(setup, stem, scenario, files, options, binary))


class ModelFigures(dict):
    """What a model run printed, by name; a figure asked for must be there and be a number."""

    def number(self, name):
        if name not in self:
            raise measure.MeasureError(f"the model printed no {name}")
        try:
            return float(self[name])
        except ValueError as error:
            raise measure.MeasureError(f"the model printed {name} = {self[name]}") from error


def read_rows(path):
    """Rows of a CSV file the model wrote, with numbers as floats (nan where not reached)."""
    if not path.exists():
        raise measure.MeasureError(f"the model wrote no {path.name}")
    with open(path) as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    if not rows:
        raise measure.MeasureError(f"{path.name} is empty")
    return rows


def write_parameters(setup, params, name):
    path = setup.folder / f"model-{name}.txt"
    fit.write(params, path, [f"Fitted by bench/loop.py at corner {setup.corner}, condition {name}."])
    return path


def fit_conditions(setup):
    """Parameter files of the corner and of every temperature and supply extreme, by name."""
    corner = fit.fit(setup)
    files = {"corner": write_parameters(setup, corner, "corner")}
    for name, temp, vdd in fit.drift_conditions(setup):
        files[name] = write_parameters(setup, fit.fit(setup, temp, vdd, base=corner), name)
    for name in ("cold", "hot", "low", "high"):
        files.setdefault(name, files["corner"])
    return files


def locked_rows(found, folder, table, run):
    """Rows of a calibrate or drift table, refused when any ratio missed, by the table or by the printed count."""
    rows = read_rows(folder / f"{table}.csv")
    if "missed" not in rows[0]:
        raise measure.MeasureError(f"{run}: {table}.csv has no missed column")
    missed = [row for row in rows if row["missed"] or row["failed"] or not math.isfinite(row["vctrl_v"])]
    count = found.number(f"{table}_misses")
    if missed:
        ratios = ", ".join(f"{row['ratio']:.0f}" for row in missed)
        first = missed[0]
        raise measure.MeasureError(
            f"{run}: {table} missed ratio{'s' if len(missed) > 1 else ''} {ratios} (ratio {first['ratio']:.0f}: "
            f"failed {first['failed']:.0f}, lock {first['lock_s']:.3g} s, settled {first['settle_s']:.3g} s)")
    if count or len(rows) != len(RATIOS):
        raise measure.MeasureError(f"{run}: {table} reports {count:.0f} misses in {len(rows)} ratios")
    return rows


def checked_changes(found, folder, run):
    """Rows of the changes table, refused when any change did not relock."""
    rows = read_rows(folder / "changes.csv")
    if "missed" not in rows[0]:
        raise measure.MeasureError(f"{run}: changes.csv has no missed column")
    missed = [row for row in rows if row["missed"] or not math.isfinite(row["relock_s"])]
    if missed:
        raise measure.MeasureError(f"{run}: {len(missed)} ratio changes did not relock, the first "
                                   f"{missed[0]['from']:.0f} to {missed[0]['to']:.0f}")
    if found.number("change_misses"):
        raise measure.MeasureError(f"{run}: the model reports {found.number('change_misses'):.0f} missed changes")
    return rows


def loop_points(equations, params, rows):
    """Crossover and margin of both filter states at each locked ratio of a calibrate or drift table."""
    points = []
    for row in rows:
        ratio, band, code, volts = int(row["ratio"]), int(row["band"]), int(row["dac"]), row["vctrl_v"]
        icp = equations.pump_icp(params, code, volts)
        kv = equations.ring_kv(params, band, volts)
        point = {"ratio": ratio, "vctrl": volts}
        for state in equations.STATES:
            point[state] = equations.margins(params, state, icp, kv, ratio)
        points.append(point)
    return points


def fraction_words(ratio):
    """Words of one fractional run as ratio:fraction:cycles, the last one a RATIO write without a record."""
    other = next(value for value in FRACTION_RATIOS if value != ratio)
    words = [f"{ratio}:{fraction}:{SPUR_CYCLES}" for fraction in FRACTIONS]
    return ",".join(words + [f"{other}:{FRACTIONS[-1]}:0"])


def fraction_rows(found, folder, run):
    """Rows of the fractional table, refused when any word missed or a divider cycle took the wrong modulus."""
    path = folder / "fractional.csv"
    if not path.exists():
        raise measure.MeasureError(f"{run}: the model wrote no fractional.csv")
    with open(path) as handle:
        rows = [{key: value if key == "write" else float(value) for key, value in row.items()}
                for row in csv.DictReader(handle)]
    if len(rows) != len(FRACTIONS) + 1:
        raise measure.MeasureError(f"{run}: fractional.csv has {len(rows)} words, not {len(FRACTIONS) + 1}")
    missed = [row for row in rows if row["missed"] or row["failed"] or not math.isfinite(row["relock_s"])]
    if missed or found.number("frac_misses"):
        raise measure.MeasureError(f"{run}: words {found.get('frac_missed_words', '?')} missed "
                                   f"({len(missed)} in the table)")
    if found.number("frac_modulus_mismatches") or not found.number("frac_modulus_checks"):
        raise measure.MeasureError(f"{run}: {found.number('frac_modulus_mismatches'):.0f} of "
                                   f"{found.number('frac_modulus_checks'):.0f} divider cycles took another "
                                   "modulus than the one launched before them")
    for row in rows:
        word = row["ratio"] + row["fraction"] / 65536
        if row["cycles"] and abs(row["modulus_mean"] - word) > 8 / row["cycles"]:
            raise measure.MeasureError(f"{run}: the dividers averaged {row['modulus_mean']:.6f} at word {word:.6f}")
    return rows


def fraction_lead(equations, params, up):
    """Lead of the reference edge at which the charge curve balances the leakage, and the curve's slope there."""
    curve = equations.Curve(params["frac_offset_s"], params["frac_charge_s"])
    balance = -params["pump_leak_a"] / equations.REFERENCE_HZ / up
    low, high = params["frac_offset_s"][0] - 1e-9, params["frac_offset_s"][-1] + 1e-9
    for _ in range(80):
        middle = (low + high) / 2
        if curve.value(middle) < balance:
            low = middle
        else:
            high = middle
    lead = (low + high) / 2
    return lead, curve.derivative(lead)


def fractional_figures(equations, params, runs):
    """Relock, margin of both states and the largest spur over the fractional test words."""
    relock, margins, spurs = [], [], []
    for found, folder in runs:
        for row in fraction_rows(found, folder, folder.name):
            ratio, fraction = int(row["ratio"]), int(row["fraction"])
            word = ratio + fraction / 65536
            code, volts, band = int(row["dac"]), row["vctrl_v"], int(row["band"])
            relock.append((row["relock_s"], f"{word:.6f} by {row['write']}"))

            # margins with the pump gain that the charge curve gives
            up, _ = equations.pump_currents(params, code, volts)
            lead, slope = fraction_lead(equations, params, up)
            kv = equations.ring_kv(params, band, volts)
            states = {state: equations.margins(params, state, up * slope, kv, word) for state in equations.STATES}
            margins += [margin for _, margin in states.values()]
            text = (f"word {word:.6f}: band {band}, dac {code}, vctrl {volts:.4f} V, lead {lead * 1e9:.3f} ns, "
                    f"relock {row['relock_s'] * 1e6:.2f} us, lock {states['lock'][0] / 1e6:.2f} MHz "
                    f"{states['lock'][1]:.1f} deg, wide {states['wide'][0] / 1e6:.2f} MHz {states['wide'][1]:.1f} deg")
            if row["cycles"]:
                if abs(row["lead_s"] - lead) > LEAD_TOLERANCE:
                    raise measure.MeasureError(f"{folder.name}: word {word:.6f} locks with the reference "
                                               f"{row['lead_s'] * 1e9:.3f} ns ahead, not at the charge curve's "
                                               f"balance {lead * 1e9:.3f} ns")
                found_spur = spur.record_spur(folder / f"phase_{ratio}_{fraction}.csv")
                spurs.append(found_spur["spur_dbc"])
                text += (f", spur {found_spur['spur_dbc']:.1f} dBc at {found_spur['offset_hz'] / 1e6:.3f} MHz, "
                         f"{found_spur['rms_rad'] * 1e3:.2f} mrad rms, mean lead {row['lead_s'] * 1e9:.3f} ns")
            log(text)
    if len(spurs) != len(FRACTIONS) * len(FRACTION_RATIOS):
        raise measure.MeasureError(f"{len(spurs)} phase records for {len(FRACTIONS) * len(FRACTION_RATIOS)} words")
    worst = max(relock)
    log(f"fractional relock: worst {worst[0] * 1e6:.2f} us, word {worst[1]}")
    return {"frac_relock_us": worst[0] * 1e6, "frac_pm_deg": min(margins), "frac_spur_dbc": max(spurs)}


def model_bench(setup):
    """Calibration, every ratio change, the drift cases and the fractional test words on the model fitted at the corner."""
    equations = fit.loop_equations()
    files = fit_conditions(setup)
    corner = equations.read_parameters(files["corner"])
    fractional = [start_model(setup, f"model-fractional-{ratio}", "fractional", [files["corner"]],
                              [f"+words={fraction_words(ratio)}", f"+window={FRACTION_WINDOW}"])
                  for ratio in FRACTION_RATIOS]
    found, folder = run_model(setup, "model-changes", "changes", [files["corner"]])
    calibrated = locked_rows(found, folder, "calibrate", "model-changes")
    changes = checked_changes(found, folder, "model-changes")
    points = loop_points(equations, corner, calibrated)
    relock = max(row["relock_s"] for row in changes)

    # calibrate at one extreme and run at the other
    drift_points, drift_volts = [], []
    for first, second in DRIFT_PAIRS:
        if files[first] == files[second]:
            raise measure.MeasureError(f"no {first} or {second} condition at this corner")
        run = f"model-{first}-{second}"
        found, folder = run_model(setup, run, "drift", [files[first], files[second]])
        locked_rows(found, folder, "drift_calibrate", run)
        rows = locked_rows(found, folder, "drift", run)
        drift_points += loop_points(equations, equations.read_parameters(files[second]), rows)
        drift_volts += [row["vctrl_v"] for row in rows]
        log(f"drift {first} to {second}: vctrl {min(r['vctrl_v'] for r in rows):.4f} "
            f"to {max(r['vctrl_v'] for r in rows):.4f} V")

    every = points + drift_points
    farthest = max(points, key=lambda point: abs(point["lock"][0] - BANDWIDTH))
    for point in points:
        log(f"ratio {point['ratio']}: vctrl {point['vctrl']:.4f} V, lock {point['lock'][0] / 1e6:.2f} MHz "
            f"{point['lock'][1]:.1f} deg, wide {point['wide'][0] / 1e6:.2f} MHz {point['wide'][1]:.1f} deg")
    return {"pm_wide_deg": min(point["wide"][1] for point in every),
            "pm_lock_deg": min(point["lock"][1] for point in every),
            "relock_us": relock * 1e6,
            "vctrl_low_v": min(point["vctrl"] for point in points),
            "vctrl_high_v": max(point["vctrl"] for point in points),
            "drift_vctrl_low_v": min(drift_volts),
            "drift_vctrl_high_v": max(drift_volts),
            "bw_lock_mhz": farthest["lock"][0] / 1e6,
            "bw_wide_worst_mhz": min(point["wide"][0] for point in every) / 1e6,
            "calibration_us": found.number("calibration_s") * 1e6,
            **fractional_figures(equations, corner, [finish_model(started) for started in fractional])}


# Transistor loop run

def filter_nodes(setup):
    """Nodes of the loop filter's own capacitors in the cells under test, and the follower's copy of the held C1, as the loop deck names them.

    The run starts from zero (uic), as at power-up, with only these nodes
    preset, because the dynamic dividers and the logic bridges keep the
    operating point from converging. The follower's copy of the held C1 is
    preset with them: left at 0 V it makes the follower drive hold up for
    about 10 ns, and at slow the held C1 is then still 0.3 mV low at the
    filter switch.
    """
    text = setup.netlist.read_text()
    try:
        nodes = netlist.capacitor_nodes(text, "filter")
        copies = netlist.capacitor_nodes(text, "follower")
    except netlist.NetlistError as error:
        raise measure.MeasureError(f"{setup.netlist}: {error}") from error
    if not {"cp", "vctrl"} <= nodes:
        raise measure.MeasureError("the filter has no capacitor on cp or vctrl")

    # ngspice only warns about an .ic on a missing node, so check it here
    missing = set(FOLLOWER_PRESET) - copies
    if missing:
        raise measure.MeasureError(f"the follower has no capacitor on {', '.join(sorted(missing))} to preset")
    return sorted([PORTS.get(node, f"xpll.xfilter.{node}") for node in nodes | {"hold"}]
                  + [f"xpll.xfollower.{node}" for node in FOLLOWER_PRESET])


def control_for(setup, band, target=TARGET):
    """Control voltage that gives the target in this band, interpolated and then refined by secant steps."""
    curve, _ = oscillator.band_curve(setup, band, oscillator.CONTROLS)
    control = measure.solve_control(curve, target)
    points = list(curve)
    for _ in range(3):
        check, _ = oscillator.band_curve(setup, band, [control])
        log(f"band {band}, {control:.4f} V gives {check[0][1] / 1e9:.4f} GHz")
        if abs(check[0][1] / target - 1) < 5e-4:
            break
        points.append(check[0])
        points.sort()
        control = measure.solve_control(points, target)
    return control, curve


def bus_lines(setup, writes):
    """Nutmeg lines that write the bus sources for each write, on the cycles that placement_lines defines.

    Each word is driven BUS_SETUP after the rising edge of its cycle and
    cleared BUS_SETUP after the falling edge that takes it, as the model
    harness drives its bus.
    """
    vdd = setup.vdd
    lines = []
    waves = {node: ["0 0"] for node in BUS}
    for edge, address, data in writes:
        lines += [f"let bus_set{edge} = rise{edge - 1} + {BUS_SETUP:.6e}",
                  f"let bus_high{edge} = bus_set{edge} + {EDGE:.6e}",
                  f"let bus_clear{edge} = rise{edge - 1} + {PERIOD / 2 + BUS_SETUP:.6e}",
                  f"let bus_low{edge} = bus_clear{edge} + {EDGE:.6e}"]
        levels = dict(zip(BUS, oscillator.bits(address, 3)[::-1] + [1] + oscillator.bits(data, 8)[::-1]))
        for node, bit in levels.items():
            if bit:
                waves[node] += [f"$&bus_set{edge} 0", f"$&bus_high{edge} {vdd:g}",
                                f"$&bus_clear{edge} {vdd:g}", f"$&bus_low{edge} 0"]
    lines += [f"alter @v{node}[pwl] = [ {' '.join(wave)} ]" for node, wave in waves.items() if len(wave) > 1]
    return lines


def placement_lines(setup, writes=()):
    """Nutmeg lines that place the reference at the pause and run the loop to its last cycle.

    The run pauses at START_SETTLE. Every node but the preset ones starts at
    0 V, and the ring's footer gates draw vctrl 4 mV down at the start, which
    C1/9 restores through R and R2a over about 10 ns. The lines take the last
    two feedback edges before the pause, predict the next ones from them, and
    put the first rising reference edge PHASE_STEP ahead of the first edge that
    leaves room for the release, a quarter period earlier, after the pause. The
    reference and the reset are then written into their sources and the run
    resumes to the end of the last cycle. ngspice sets no breakpoints at
    corners written in flight, so a corner can fall between two steps of at
    most MAX_STEP; the edges themselves are read from the run.
    """
    vdd = setup.vdd
    half = vdd / 2
    lines = ["* the last two feedback edges before the pause",
             "let n = length(time)",
             f"let high = v(fb) gt {half:g}",
             "let rising = high[1,n-1] * (1 - high[0,n-2])",
             "let t0 = time[0,n-2]",
             "let t1 = time[1,n-1]",
             "let v0 = v(fb)[0,n-2]",
             "let v1 = v(fb)[1,n-1]",
             f"let crossing = rising * (t0 + ({half:g} - v0) * (t1 - t0) / (v1 - v0 + 1e-30))",
             "let last_fb = vecmax(crossing)",
             "let before_fb = vecmax(crossing * (crossing lt last_fb - 1n))",
             "let fb_period = last_fb - before_fb",
             f"if fb_period lt {0.5 * PERIOD:g}",
             f"  echo \"error: feedback period of $&fb_period s before the pause\"",
             "end",
             "* the first predicted edge that leaves room for the release after the pause",
             "let edge = last_fb + fb_period",
             f"while edge - {PHASE_STEP + PERIOD / 4:.6e} lt {START_SETTLE + ROOM:.6e}",
             "  let edge = edge + fb_period",
             "end",
             f"let first_rise = edge - {PHASE_STEP:.6e}",
             f"let release = first_rise - {PERIOD / 4:.6e}",
             f"let finish = first_rise + {CYCLES * PERIOD:.6e}",
             "print first_rise release fb_period"]
    wave = [f"0 {vdd:g}", f"{FIRST_FALL:.6e} {vdd:g}", f"{FIRST_FALL + EDGE:.6e} 0"]
    for cycle in range(CYCLES + 1):
        lines.append(f"let rise{cycle} = first_rise + {cycle * PERIOD:.6e}")
        lines += [f"let {name}{cycle} = rise{cycle} + {shift:.6e}"
                  for name, shift in (("top", EDGE), ("fall", PERIOD / 2), ("low", PERIOD / 2 + EDGE))]
        wave += [f"$&rise{cycle} 0", f"$&top{cycle} {vdd:g}", f"$&fall{cycle} {vdd:g}", f"$&low{cycle} 0"]
    lines += bus_lines(setup, writes)
    lines += [f"let released = release + {EDGE:.6e}",
              f"alter @vref[pwl] = [ {' '.join(wave)} ]",
              f"alter @vreset[pwl] = [ 0 {vdd:g} 10p {vdd:g} 20p 0 $&release 0 $&released {vdd:g} ]",
              "delete all",
              "stop when time = $&finish",
              "resume"]
    return lines


def loop_deck(setup, band, code, control, stop, title, run=INTEGER):
    """The whole loop with its logic, the filter preset to control and the codes strapped.

    Without bus writes the register bus is held idle at ground, so the loop
    runs in integer mode. The reference falls once to load the straps and the
    logic is held in reset until the pause, where placement_lines writes the
    reference, the reset and the bus sources. stop bounds the run; it ends at
    the last cycle.
    """
    straps = ([("strap_override", 1)]
              + [(f"strap_ratio{k}", bit) for k, bit in enumerate(oscillator.bits(run.ratio, 5))]
              + [(f"strap_band{k}", bit) for k, bit in enumerate(oscillator.bits(band, 5))]
              + [(f"strap_dac{k}", bit) for k, bit in enumerate(oscillator.bits(code, 5))])
    logic_ports = ("ref fb near rst_n strap_override "
                   + " ".join(f"strap_ratio{k}" for k in range(4, -1, -1)) + " "
                   + " ".join(f"strap_band{k}" for k in range(4, -1, -1)) + " "
                   + " ".join(f"strap_dac{k}" for k in range(4, -1, -1)) + " "
                   + " ".join(BUS if run.writes else ["0"] * len(BUS)) + " "
                   + " ".join(f"b{k}" for k in range(4, -1, -1)) + " "
                   + " ".join(f"d{k}" for k in range(4, -1, -1))
                   + " p3 p2 p1 p0 s0 m0 m1 wide preset trim tap0 tap1 locked frac")
    presets = [f"v({node})={control:.5f}" for node in filter_nodes(setup)]
    presets.append(oscillator.preset(setup, "xpll.xring"))
    lines = [title, setup.includes(),
             f".include {ROOT / 'spice' / 'pll.sp'}",
             f".include {ROOT / 'rtl' / 'logic_cosim.sp'}",
             f".param logic_library=\"{os.path.relpath(LIBRARY, setup.folder)}\"",
             ".option method=trap",
             "Vsupply vdd 0 {vdd}",
             "* reference through a source resistance, high at the start and one falling edge to load the straps",
             f"Vref ref_source 0 pwl(0 {{vdd}} {FIRST_FALL:.6e} {{vdd}} {FIRST_FALL + EDGE:.6e} 0)",
             "Rref ref_source ref 1k",
             "Vreset rst_n 0 pwl(0 {vdd} 10p {vdd} 20p 0)"]
    lines += [f"V{name} {name} 0 {{{bit}*vdd}}" for name, bit in straps]
    if run.writes:
        lines.append("* register bus, idle until placement_lines writes its words")
        lines += [f"V{node} {node} 0 pwl(0 0 {FIRST_FALL:.6e} 0)" for node in BUS]
        lines += [f"Cw_{node} {node} 0 {{wire_cap}}" for node in BUS]
    lines += ["Xlogic " + logic_ports + " logic",
              "Xpll ref fb near vctrl spine b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 p0 p1 p2 p3 s0 m0 m1"
              " wide preset trim tap0 tap1 frac vdd 0 pll",
              "Cspine spine 0 20f",
              "Cw_ref_source ref_source 0 {wire_cap}",
              "Cw_rst_n rst_n 0 {wire_cap}",
              "Cw_locked locked 0 {wire_cap}",
              "* preset the filter and start the ring",
              ".ic " + " ".join(presets),
              ".control",
              f"stop when time = {START_SETTLE:.6e}",
              f"tran 1p {stop:.6e} 0 {MAX_STEP:g} uic"]
    lines += placement_lines(setup, run.writes)
    lines += [f"wrdata {title}.txt v(ref) v(fb) v(vctrl) v(locked) v(wide) v(near) i(vsupply)",
              f"wrdata {title}-filter.txt v(xpll.cp) v(xpll.mid) v(xpll.hold) v(xpll.xfilter.c1) "
              "v(xpll.xfilter.zero_held)"]
    if run.writes:
        lines.append(f"wrdata {title}-divider.txt v(fb) " + " ".join(f"v({node})" for node in DIVIDER[1:]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


SIGNALS = ["ref", "fb", "vctrl", "locked", "wide", "near", "supply"]
DIVIDER = ["fb", "p3", "p2", "p1", "p0", "s0", "frac"]


def placement(output):
    """First rising reference edge and release that the run placed, from its log."""
    found = figures(output)
    missing = [name for name in ("first_rise", "release", "fb_period") if name not in found]
    if missing:
        raise measure.MeasureError(f"the loop run printed no {', '.join(missing)}")
    if not START_SETTLE < found["release"] < found["first_rise"]:
        raise measure.MeasureError(f"release at {found['release']:g} s and first edge at "
                                   f"{found['first_rise']:g} s are out of order")
    return found["first_rise"], found["release"]


def analyse(setup, first_rise, stop):
    time, signals = measure.read_wrdata(setup.folder / "loop.txt", SIGNALS)
    half = setup.vdd / 2
    references = measure.crossings(time, signals["ref"], half)
    references = references[(references > first_rise - PERIOD / 4) & (references < stop - PERIOD / 2)]
    references = references[:CYCLES]
    if references.size < CYCLES:
        raise measure.MeasureError(f"only {references.size} reference cycles in the run")
    feedback = measure.crossings(time, signals["fb"], half)
    errors = measure.phase_errors(references, feedback)
    ends = references + PERIOD - 0.1e-9
    locked = np.interp(ends, time, signals["locked"]) > half
    lock_cycle = measure.held_from(locked, none=CYCLES + 1)
    falls = measure.crossings(time, signals["wide"], half, "fall")
    falls = falls[falls > first_rise]
    if falls.size:
        step = measure.switch_step(time, signals["vctrl"], falls[0], PERIOD, STEP_CYCLES)
        switch_cycle = int(np.searchsorted(references, falls[0]))
    else:
        step, switch_cycle = float("nan"), None
    power = measure.mean_power(time, signals["supply"], setup.vdd,
                               references[-POWER_CYCLES], references[-1] + PERIOD - 0.1e-9)
    trace = {"cycle": list(range(1, CYCLES + 1)),
             "vctrl": np.interp(references, time, signals["vctrl"]).tolist(),
             "error_ps": (errors * 1e12).tolist(), "locked": locked.astype(int).tolist()}
    return {"lock_cycle": lock_cycle, "switch_cycle": switch_cycle, "switch_step_mv": step * 1e3,
            "power_mw": power * 1e3, "errors": errors,
            "settle_cycle": measure.settle_cycle(errors, SETTLE_WINDOW, none=CYCLES + 1),
            "settled_cycles": measure.settled_cycles(errors, SETTLE_WINDOW),
            "final_error_ps": float(np.nanmean(errors[-10:])) * 1e12, "trace": trace, "references": references}


def divider_moduli(setup, references, ratio):
    """Modulus the logic drives at the fb edge nearest each reference edge, and whether the sink was on there."""
    time, signals = measure.read_wrdata(setup.folder / "loop-divider.txt", DIVIDER)
    half = setup.vdd / 2
    feedback = measure.crossings(time, signals["fb"], half)
    if feedback.size == 0:
        raise measure.MeasureError("no feedback edge in the divider record")
    nearest = feedback[np.abs(feedback[None, :] - references[:, None]).argmin(axis=1)]
    levels = {node: np.interp(nearest, time, signals[node]) > half for node in DIVIDER[1:]}
    moduli = (8 * levels["p3"] + 4 * levels["p2"] + 2 * levels["p1"] + levels["p0"]) * 2 + levels["s0"]
    changed = np.flatnonzero(moduli != ratio)
    return moduli.astype(int), int(changed[0]) + 1 if changed.size else None, levels["frac"]


def bus_option(writes):
    return "+writes=" + ",".join(f"{edge}:{address}:{data}" for edge, address, data in writes)


def word_codes(setup, params_file):
    """Band and DAC code that the logic takes for the fractional word after a calibration on the model."""
    found, _ = run_model(setup, "model-codes", "calibrate", [params_file],
                         ["+window=1000000", "+frac_mode=codes", bus_option(CODE_WRITES)], FRAC_MODEL)
    text = found.get("frac_status", "")
    if not re.fullmatch(r"[0-9a-f]{2}", text):
        raise measure.MeasureError(f"the model printed STATUS {text or 'nothing'} after the word")
    status = int(text, 16)
    if status & 0x04 or not status & 0x02:
        raise measure.MeasureError(f"the word's preset left STATUS {status:02x}")
    if found.number("frac_sink") != 1:
        raise measure.MeasureError("the offset sink is off after the word's preset")
    return int(found.number("frac_band")), int(found.number("frac_dac"))


def model_step(setup, params_file, band, code, control, phase, run=INTEGER):
    """Phase error of every reference cycle of the model run from the transistor run's state at the release."""
    options = [f"+ratio={run.ratio}", f"+band={band}", f"+dac={code}", f"+vctrl={control:.6f}",
               f"+phase={phase:.6e}", f"+cycles={CYCLES}"]
    if run.writes:
        options.append(bus_option(run.writes))
    found, folder = run_model(setup, "model-step", "step", [params_file], options, run.model)
    rows = read_rows(folder / "step.csv")
    if len(rows) < CYCLES:
        raise measure.MeasureError(f"the model step gave {len(rows)} cycles")
    return np.array([row["error_s"] for row in rows[:CYCLES]]), found


def plot(result, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    trace = result["trace"]
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    axes[0].plot(trace["cycle"], trace["vctrl"], color="tab:blue")
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(trace["cycle"], trace["error_ps"], color="tab:red", label="schematic")
    if "model_error_ps" in trace:
        axes[1].plot(trace["cycle"], trace["model_error_ps"], color="tab:gray", linestyle="--", label="model")
        axes[1].legend(fontsize=7)
    axes[1].axhline(0, color="grey", linewidth=0.5)
    axes[1].set_ylabel("phase error (ps)")
    axes[2].step(trace["cycle"], trace["locked"], where="post", color="tab:green")
    axes[2].set_ylabel("locked")
    axes[2].set_xlabel("reference cycle")
    if result["switch_cycle"]:
        for axis in axes:
            axis.axvline(result["switch_cycle"], color="grey", linestyle=":", linewidth=0.8)
    figure.suptitle(f"INGRA lock transient, {corner}, {result['label']}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def compare_run(setup, params, band, code, run):
    """Run the loop on transistors from the override entry with these codes, then the model from the same preset."""
    if not LIBRARY.exists():
        raise SimulationError(f"missing {LIBRARY}: run make logic first")

    # run the loop on transistors
    control, curve = control_for(setup, band, run.target)
    bound = START_SETTLE + ROOM + PHASE_STEP + 2 * PERIOD + CYCLES * PERIOD
    begun = clock.time()
    output = setup.simulate_paused("loop", loop_deck(setup, band, code, control, bound, "loop", run))
    minutes = (clock.time() - begun) / 60
    first_rise, release = placement(output)
    stop = first_rise + CYCLES * PERIOD
    time, signals = measure.read_wrdata(setup.folder / "loop.txt", SIGNALS)
    released = measure.window_mean(time, signals["vctrl"], release - PERIOD, release)
    log(f"loop run: band {band}, DAC {code}, vctrl preset {control:.4f} V and {released:.4f} V at the release, "
        f"first reference edge {first_rise * 1e9:.3f} ns")
    result = analyse(setup, first_rise, stop)

    # run the model from the same preset, its ring made exact in this band
    refined = write_parameters(setup, fit.refine_band(params, band, curve), "refined")
    first = result["errors"][0]
    if not math.isfinite(first):
        raise measure.MeasureError("no feedback edge near the first reference edge")
    model_errors, found = model_step(setup, refined, band, code, released, first, run)
    result.update({"corner": setup.corner, "band": band, "dac": code, "vctrl_v": control,
                   "released_v": released, "run_minutes": minutes,
                   "settling_error_pct": measure.settling_error(result["errors"], model_errors, PHASE_STEP),
                   "model_lock_cycle": found.number("lock_cycle"), "curve": curve})
    result["trace"]["model_error_ps"] = (model_errors * 1e12).tolist()
    return result, found


def finish(setup, result, plot_path, label):
    del result["references"], result["errors"]
    result["label"] = label
    (setup.folder / "loop.json").write_text(json.dumps(result, indent=1))
    if plot_path:
        plot(result, plot_path, setup.corner)


def loop_bench(setup, plot_path):
    """Calibrate ratio 28 on the model, run the loop on transistors from those codes, and compare."""
    params = fit.fit(setup)
    corner_file = write_parameters(setup, params, "corner")
    found, folder = run_model(setup, "model-calibrate", "calibrate", [corner_file])
    row = next(row for row in locked_rows(found, folder, "calibrate", "model-calibrate") if int(row["ratio"]) == RATIO)
    band, code = int(row["band"]), int(row["dac"])
    log(f"calibrated on the model: ratio {RATIO}, band {band}, DAC {code}")
    result, _ = compare_run(setup, params, band, code, INTEGER)
    finish(setup, result, plot_path, f"ratio {RATIO}")
    return result


def frac_bench(setup, plot_path):
    """Take the codes of N.F = 27.37 from the model's calibration, run that word on transistors, and compare."""
    params = fit.fit(setup)
    corner_file = write_parameters(setup, params, "corner")
    band, code = word_codes(setup, corner_file)
    word = FRAC_TARGET / 250e6
    log(f"calibrated on the model: N.F {word:.5f}, band {band}, DAC {code}")
    result, found = compare_run(setup, params, band, code, FRACTIONAL)

    # check that the modulator drove the divider in both runs
    moduli, modulated, sink = divider_moduli(setup, result["references"], FRAC_RATIO)
    if modulated is None or len(set(moduli)) < 3:
        raise measure.MeasureError(f"the divider ran at {sorted(set(moduli))} only, so the modulator never started")
    if found.number("moduli") < 3 or found.number("modulation_cycle") < 1:
        raise measure.MeasureError("the modulator never started in the model run")
    log(f"moduli {min(moduli)} to {max(moduli)} from cycle {modulated} on transistors, "
        f"from cycle {found.number('modulation_cycle'):.0f} in the model; offset sink on in "
        f"{int(sink.sum())} of {sink.size} cycles")
    result.update({"word": word, "moduli": moduli.tolist(), "modulation_cycle": modulated,
                   "model_modulation_cycle": found.number("modulation_cycle"), "sink_cycles": int(sink.sum())})
    result["trace"]["modulus"] = moduli.tolist()
    finish(setup, result, plot_path, f"N.F {word:.2f}")
    return result


def main():
    global CYCLES
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", default="loop", choices=["loop", "model", "frac"])
    parser.add_argument("--corner", default="tt", help="development corner when run outside signoff")
    parser.add_argument("--plot", help="write the lock transient to this PNG (loop and frac benches)")
    parser.add_argument("--cycles", type=int, default=CYCLES,
                        help=f"reference cycles of the transistor run, fewer only while developing (at least "
                             f"{POWER_CYCLES})")
    args = parser.parse_args()
    if args.cycles < POWER_CYCLES:
        parser.error(f"--cycles must be at least {POWER_CYCLES}")
    CYCLES = args.cycles
    setup = Setup(args.bench, CELLS, args.corner)
    try:
        if args.bench == "model":
            result = model_bench(setup)
            for name, value in result.items():
                print(f"{name} = {value:.4f}")
            return 0
        if args.bench == "frac":
            result = frac_bench(setup, args.plot)
            print(f"frac_settling_error_pct = {result['settling_error_pct']:.2f}")
            print(f"frac_final_error_ps = {result['final_error_ps']:.2f}")
            print(f"frac_modulation_cycle = {result['modulation_cycle']}")

            # Print a lock cycle only where lock held, since fractional lock takes four 64-cycle windows
            for name, cycle in (("frac_lock_cycle", result["lock_cycle"]),
                                ("frac_model_lock_cycle", int(result["model_lock_cycle"]))):
                if cycle <= CYCLES:
                    print(f"{name} = {cycle}")
                else:
                    log(f"{name}: no lock held to the end of the {CYCLES} cycles")
            print(f"band = {result['band']}")
            print(f"dac = {result['dac']}")
            print(f"run_minutes = {result['run_minutes']:.1f}")
            return 0
        result = loop_bench(setup, args.plot)
    except (SimulationError, measure.MeasureError, fit.FitError) as error:
        log(f"{args.bench} bench failed: {error}")
        return 1
    print(f"lock_cycle = {result['lock_cycle']}")
    print(f"settled_cycles = {result['settled_cycles']}")
    print(f"switch_step_mv = {abs(result['switch_step_mv']):.3f}")
    print(f"power_mw = {result['power_mw']:.4f}")
    print(f"settling_error_pct = {result['settling_error_pct']:.2f}")
    print(f"settle_cycle = {result['settle_cycle']}")
    print(f"final_error_ps = {result['final_error_ps']:.2f}")
    print(f"model_lock_cycle = {result['model_lock_cycle']:.0f}")
    print(f"band = {result['band']}")
    print(f"dac = {result['dac']}")
    print(f"run_minutes = {result['run_minutes']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
