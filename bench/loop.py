#!/usr/bin/env python3
"""INGRA loop bench: the whole loop on transistors, logic in Verilator, from a phase step at 7 GHz."""
import argparse
import json
import os
import re
import sys
import time as clock

import numpy as np

from ingra import measure, oscillator
from ingra.deck import ROOT, Setup, SimulationError, log

CELLS = ["ring", "buffer", "prescaler", "counter", "pfd", "pump", "bias", "filter", "follower", "corrector"]
TARGET = 7.0e9
RATIO = 28
DAC = 16
PERIOD = 4e-9
CYCLES = 40
PHASE_STEP = 200e-12
EDGE = 30e-12
MAX_STEP = 2.5e-12
FIRST_FALL = 50e-12
SETTLE_WINDOW = 20e-12
POWER_CYCLES = 20
STEP_CYCLES = 10
LIBRARY = ROOT / "build" / "logic" / "logic_cosim.so"

PORTS = {"cp": "xpll.cp", "vctrl": "vctrl", "c1": "xpll.c1", "hold": "xpll.hold"}


def filter_nodes(setup):
    """Nodes of the loop filter's own capacitors in the cells under test, as the loop deck names them.

    The run starts from zero (uic), as at power-up, with only these nodes
    preset, because the dynamic dividers and the logic bridges keep the
    operating point from converging.
    """
    text = setup.netlist.read_text()
    found = re.search(r"^\.subckt\s+filter\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise measure.MeasureError(f"no filter subcircuit in {setup.netlist}")
    nodes = set()
    for line in found.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc" and not fields[0].lower().startswith("cw_"):
            nodes.update(node for node in fields[1:3] if node != "vss")
    if not {"cp", "vctrl"} <= nodes:
        raise measure.MeasureError("the filter has no capacitor on cp or vctrl")
    return sorted(PORTS.get(node, f"xpll.xfilter.{node}") for node in nodes | {"hold"})


def choose_band(setup):
    """Band whose frequency at 0.35 V is nearest the target, by bisection and a look at the neighbours."""
    seen = {}

    def at_mid(band):
        if band not in seen:
            seen[band] = oscillator.band_curve(setup, band, [0.35])[0][0][1]
        return seen[band]

    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if at_mid(middle) > TARGET:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda band: abs(at_mid(band) - TARGET))


def control_for(setup, band):
    """Control voltage that gives the target in this band, interpolated and then refined by secant steps."""
    curve, _ = oscillator.band_curve(setup, band, oscillator.CONTROLS)
    control = measure.solve_control(curve, TARGET)
    points = list(curve)
    for _ in range(3):
        check, _ = oscillator.band_curve(setup, band, [control])
        log(f"band {band}, {control:.4f} V gives {check[0][1] / 1e9:.4f} GHz")
        if abs(check[0][1] / TARGET - 1) < 5e-4:
            break
        points.append(check[0])
        points.sort()
        control = measure.solve_control(points, TARGET)
    return control, curve


def reference_wave(setup, first_rise, cycles):
    """High at the start, one falling edge to load the straps, then rising edges from first_rise."""
    points = [(0.0, setup.vdd), (FIRST_FALL, setup.vdd), (FIRST_FALL + EDGE, 0.0)]
    for cycle in range(cycles + 2):
        rise = first_rise + cycle * PERIOD
        points += [(rise, 0.0), (rise + EDGE, setup.vdd),
                   (rise + PERIOD / 2, setup.vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def loop_deck(setup, band, control, first_rise, release, stop, title):
    """The whole loop with its logic, the filter preset to control and the codes strapped."""
    prescale, swallow = divmod(RATIO, 2)
    straps = ([("strap_override", 1)]
              + [(f"strap_ratio{k}", bit) for k, bit in enumerate(oscillator.bits(RATIO, 5))]
              + [(f"strap_band{k}", bit) for k, bit in enumerate(oscillator.bits(band, 5))]
              + [(f"strap_dac{k}", bit) for k, bit in enumerate(oscillator.bits(DAC, 5))])
    reset = "0 {vdd} 10p {vdd} 20p 0"
    if release is not None:
        reset += f" {release:.6e} 0 {release + EDGE:.6e} {{vdd}}"
    logic_ports = ("ref fb near rst_n strap_override "
                   + " ".join(f"strap_ratio{k}" for k in range(4, -1, -1)) + " "
                   + " ".join(f"strap_band{k}" for k in range(4, -1, -1)) + " "
                   + " ".join(f"strap_dac{k}" for k in range(4, -1, -1)) + " "
                   + " ".join(f"b{k}" for k in range(4, -1, -1)) + " "
                   + " ".join(f"d{k}" for k in range(4, -1, -1))
                   + " p3 p2 p1 p0 s0 m0 m1 wide preset trim tap0 tap1 locked")
    lines = [title, setup.includes(),
             f".include {ROOT / 'spice' / 'pll.sp'}",
             f".include {ROOT / 'rtl' / 'logic_cosim.sp'}",
             f".param logic_library=\"{os.path.relpath(LIBRARY, setup.folder)}\"",
             ".option method=trap",
             "Vsupply vdd 0 {vdd}",
             "* reference through a source resistance",
             f"Vref ref_source 0 pwl({reference_wave(setup, first_rise, int(stop / PERIOD) + 1)})",
             "Rref ref_source ref 1k",
             f"Vreset rst_n 0 pwl({reset})"]
    lines += [f"V{name} {name} 0 {{{bit}*vdd}}" for name, bit in straps]
    lines += ["Xlogic " + logic_ports + " logic",
              "Xpll ref fb near vctrl spine b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 p0 p1 p2 p3 s0 m0 m1"
              " wide preset trim tap0 tap1 vdd 0 pll",
              "Cspine spine 0 20f",
              "Cw_ref_source ref_source 0 {wire_cap}",
              "Cw_rst_n rst_n 0 {wire_cap}",
              "Cw_locked locked 0 {wire_cap}",
              "* preset the filter",
              ".ic " + " ".join(f"v({node})={control:.5f}" for node in filter_nodes(setup)),
              ".control",
              f"tran 1p {stop:.6e} 0 {MAX_STEP:g} uic",
              f"wrdata {title}.txt v(ref) v(fb) v(vctrl) v(locked) v(wide) v(near) i(vsupply)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


SIGNALS = ["ref", "fb", "vctrl", "locked", "wide", "near", "supply"]


def trial_feedback(setup, band, control):
    """Feedback edges with the logic held in reset and the pump off."""
    stop = 3 * PERIOD + 1e-9
    setup.simulate("trial", loop_deck(setup, band, control, 100e-9, None, stop, "trial"))
    time, signals = measure.read_wrdata(setup.folder / "trial.txt", SIGNALS)
    return measure.crossings(time, signals["fb"], setup.vdd / 2)


def place_reference(fb_edges):
    """First rising reference edge PHASE_STEP ahead of a feedback edge, with room for the release."""
    for index, edge in enumerate(fb_edges):
        first_rise = edge - PHASE_STEP
        release = first_rise - PERIOD / 4
        if release > FIRST_FALL + 0.4e-9 and (index == 0 or fb_edges[index - 1] < release - 0.1e-9):
            return first_rise, release
    raise measure.MeasureError("no feedback edge leaves room for the reference and the release")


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
    settle = measure.settle_cycle(errors, SETTLE_WINDOW, none=CYCLES + 1)
    settled = measure.settled_cycles(errors, SETTLE_WINDOW)
    final = float(np.nanmean(errors[-10:]))
    trace = {"cycle": list(range(1, CYCLES + 1)),
             "vctrl": np.interp(references, time, signals["vctrl"]).tolist(),
             "error_ps": (errors * 1e12).tolist(), "locked": locked.astype(int).tolist()}
    return {"lock_cycle": lock_cycle, "switch_cycle": switch_cycle, "switch_step_mv": step * 1e3,
            "power_mw": power * 1e3, "settle_cycle": settle, "settled_cycles": settled, "final_error_ps": final * 1e12,
            "trace": trace}


def plot(result, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    trace = result["trace"]
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    axes[0].plot(trace["cycle"], trace["vctrl"], color="tab:blue")
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(trace["cycle"], trace["error_ps"], color="tab:red")
    axes[1].axhline(0, color="grey", linewidth=0.5)
    axes[1].set_ylabel("phase error (ps)")
    axes[2].step(trace["cycle"], trace["locked"], where="post", color="tab:green")
    axes[2].set_ylabel("locked")
    axes[2].set_xlabel("reference cycle")
    if result["switch_cycle"]:
        for axis in axes:
            axis.axvline(result["switch_cycle"], color="grey", linestyle=":", linewidth=0.8)
    figure.suptitle(f"INGRA lock transient, schematic, {corner}, ratio {RATIO}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="development corner when run outside signoff")
    parser.add_argument("--standins", default="", help="comma-separated blocks to replace by bring-up stand-ins")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args()
    standins = [name for name in args.standins.split(",") if name]
    if standins and "SIGNOFF_HEADER" in os.environ:
        log("stand-ins are for bring-up only, never under signoff")
        return 2
    name = "loop" + ("-" + "-".join(standins) if standins else "")
    setup = Setup(name, CELLS, args.corner, standins=standins)
    if not LIBRARY.exists():
        log(f"missing {LIBRARY}: run make logic first")
        return 1
    try:
        band = choose_band(setup)
        control, curve = control_for(setup, band)
        fb_edges = trial_feedback(setup, band, control)
        first_rise, release = place_reference(fb_edges)
        stop = first_rise + CYCLES * PERIOD
        log(f"loop run: band {band}, vctrl {control:.4f} V, first reference edge {first_rise * 1e9:.3f} ns")
        begun = clock.time()
        setup.simulate("loop", loop_deck(setup, band, control, first_rise, release, stop, "loop"))
        minutes = (clock.time() - begun) / 60
        result = analyse(setup, first_rise, stop)
    except (SimulationError, measure.MeasureError) as error:
        log(f"loop bench failed: {error}")
        return 1
    result.update({"corner": setup.corner, "band": band, "vctrl_v": control, "run_minutes": minutes,
                   "standins": standins, "curve": curve})
    (setup.folder / "loop.json").write_text(json.dumps(result, indent=1))
    if args.plot:
        plot(result, args.plot, setup.corner)
    print(f"lock_cycle = {result['lock_cycle']}")
    print(f"switch_step_mv = {abs(result['switch_step_mv']):.3f}")
    print(f"power_mw = {result['power_mw']:.4f}")
    print(f"settled_cycles = {result['settled_cycles']}")
    print(f"settle_cycle = {result['settle_cycle']}")
    print(f"final_error_ps = {result['final_error_ps']:.2f}")
    print(f"band = {band}")
    print(f"run_minutes = {minutes:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
