#!/usr/bin/env python3
"""INGRA jitter bench: an estimate of the locked jitter at 7 GHz from the ring's impulse sensitivity and device noise."""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import loop as loop_bench
from ingra import fit, measure, netlist, noise, oscillator
from ingra.deck import Setup, SimulationError, cpu_seconds, figures, log

CELLS = ["ring", "buffer", "prescaler", "counter", "pfd", "pump", "bias", "filter", "follower"]

# lock point
RATIO = 28
REFERENCE_HZ = 250e6
TARGET = RATIO * REFERENCE_HZ
GAIN_SPAN = 0.02

# ring transients
RING_NODES = {"node1": "xring.node1", "node2": "xring.node2", "out": "ring_out"}
STEPS_PER_PERIOD = 200
WARM_UP = 1.5e-9
FREE_PERIODS = 6
PHASES = 24
CHECKED = (3, 9, 15, 21)
# About 1% of q_max, so the shift stays linear and still stands far above the numerical floor
CHARGE = 0.5e-15
KICK_EDGE = 0.5e-12
KICK_FLAT = 1.0e-12
SPACING = 4
SETTLE = 2
LINEARITY_LIMIT = 0.05
DELAY_FLOOR = 1e-15

# bias points and .noise sweeps
INSTANTS = 16
NOISE_START = 1e3
NOISE_STOP = 1e9
NOISE_PER_DECADE = 2
CAPACITANCE_HZ = 1e9
HOLD_GAIN = 1e-9

# budget
OFFSET_START = 1e4
OFFSET_STOP = 1e8
OFFSET_PER_DECADE = 50
SPOT = 1e6


# Calibration and lock point

def calibrated_codes(setup):
    """Band and DAC code that calibration gives ratio 28 on the model fitted at the corner, and the fit.

    The fit and the calibration run as in the loop bench, so the loop is
    judged at the code that the logic's trim stores, not at a typed one.
    """
    params = fit.fit(setup)
    path = loop_bench.write_parameters(setup, params, "corner")
    found, folder = loop_bench.run_model(setup, "model-calibrate", "calibrate", [path])
    rows = loop_bench.locked_rows(found, folder, "calibrate", "model-calibrate")
    band, code = ratio_codes(rows, RATIO)
    log(f"calibrated on the model: ratio {RATIO}, band {band}, DAC {code}")
    return band, code, params


def ratio_codes(rows, ratio):
    """Band and DAC code of one ratio in the rows of a calibration table, refused if failed or unread."""
    found = [row for row in rows if row.get("ratio") == ratio]
    if len(found) != 1:
        raise measure.MeasureError(f"the calibration table has {len(found)} rows for ratio {ratio}")
    row = found[0]
    values = [row.get(name) for name in ("failed", "band", "dac")]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise measure.MeasureError(f"the calibration row of ratio {ratio} is incomplete")
    failed, band, code = values
    if failed:
        raise measure.MeasureError(f"calibration marks ratio {ratio} failed")
    if band != int(band) or code != int(code) or not 0 <= band <= 31 or not 0 <= code <= 31:
        raise measure.MeasureError(f"ratio {ratio} has band {band:g} and code {code:g}")
    return int(band), int(code)


def lock_point(setup, band):
    """Control voltage for the target in the calibrated band, and the ring gain there, on transistors."""
    control, _ = loop_bench.control_for(setup, band)
    around, _ = oscillator.band_curve(setup, band, [control - GAIN_SPAN, control + GAIN_SPAN])
    gain = (around[1][1] - around[0][1]) / (around[1][0] - around[0][0])
    if not gain > 0:
        raise measure.MeasureError(f"band {band} does not rise with vctrl at {control:.4f} V")
    log(f"lock point: band {band} at {control:.4f} V, ring gain {gain / 1e9:.2f} GHz/V")
    return control, gain


# Ring decks

def max_step(period):
    return period / STEPS_PER_PERIOD


def free_run(setup, band, control):
    """Period and the last rising edge of node 1 after the warm-up, from a short run of the free ring."""
    period = 1 / TARGET
    stop = WARM_UP + FREE_PERIODS * period * 1.2
    deck = (f"ring free run, band {band}\n{oscillator.fixture(setup, band, control, ring_supply=True)}"
            ".control\n"
            f"tran 0.1p {stop:.6e} 0 {max_step(period):.4g} uic\n"
            "wrdata isf-free.txt v(xring.node1)\n.endc\n.end\n")
    setup.simulate("isf-free", deck)
    time, signals = measure.read_wrdata(setup.folder / "isf-free.txt", ["node1"])
    rises = measure.crossings(time, signals["node1"], setup.vdd / 2)
    rises = rises[rises > WARM_UP]
    if rises.size < 4:
        raise measure.MeasureError(f"the free ring gives {rises.size} edges after {WARM_UP * 1e9:g} ns")
    return float(np.mean(np.diff(rises[-3:]))), float(rises[-1])


def kick_plan(base, period):
    """Times and charges of the kicks: PHASES phases over a period, and a kick twice as large after each checked one."""
    phases, charges = [], []
    for index in range(PHASES):
        phases.append(index / PHASES)
        charges.append(CHARGE)
        if index in CHECKED:
            phases.append(index / PHASES)
            charges.append(2 * CHARGE)
    times = [base + (k * SPACING + phase) * period for k, phase in enumerate(phases)]
    return np.array(times), np.array(charges)


def kick_wave(times, charges, scale):
    """PWL current of the kicks, scaled by scale. Scale 0 keeps the same breakpoints without charge."""
    points = [(0.0, 0.0)]
    for time, charge in zip(times, charges):
        level = scale * charge / (KICK_FLAT + KICK_EDGE)
        points += [(time, 0.0), (time + KICK_EDGE, level), (time + KICK_EDGE + KICK_FLAT, level),
                   (time + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
    return "pwl(" + " ".join(f"{time:.9e} {level:.6e}" for time, level in points) + ")"


def kick_deck(setup, band, control, times, charges, period, scale, stem):
    stop = times[-1] + SPACING * period
    saved = " ".join(f"v({node})" for node in RING_NODES.values())
    return (f"ring kicks, band {band}, {'kicked' if scale else 'reference'}\n"
            f"{oscillator.fixture(setup, band, control, ring_supply=True)}"
            "* charge kicks into node 1\n"
            f"Ikick 0 xring.node1 {kick_wave(times, charges, scale)}\n"
            ".control\n"
            f"tran 0.1p {stop:.6e} 0 {max_step(period):.4g} uic\n"
            f"wrdata {stem}.txt {saved} i(vring_supply)\n.endc\n.end\n")


def edges(setup, path):
    """Waveforms of a kick run and its crossings, one array a node and edge."""
    time, signals = measure.read_wrdata(path, [*RING_NODES, "supply"])
    series = {(node, edge): measure.crossings(time, signals[node], setup.vdd / 2, edge)
              for node in RING_NODES for edge in ("rise", "fall")}
    return time, signals, series


def impulse_sensitivity(setup, band, control):
    """The ring's ISF over q_max on node 1, from two runs alike but for the kicks, and what the noise runs need."""
    period, last = free_run(setup, band, control)
    base = last + 2 * period
    times, charges = kick_plan(base, period)
    log(f"free ring at {1 / period / 1e9:.4f} GHz, {len(times)} kicks of {CHARGE * 1e15:g} and "
        f"{2 * CHARGE * 1e15:g} fC, one every {SPACING} periods")
    stems = ("isf-reference", "isf-kicked")
    decks = [kick_deck(setup, band, control, times, charges, period, scale, stem)
             for scale, stem in zip((0.0, 1.0), stems)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        for done in [pool.submit(setup.simulate, stem, deck) for stem, deck in zip(stems, decks)]:
            done.result()
    time, signals, reference = edges(setup, setup.folder / "isf-reference.txt")
    _, _, kicked = edges(setup, setup.folder / "isf-kicked.txt")

    # period and power of the unkicked ring over whole periods
    rises = reference[("node1", "rise")]
    rises = rises[rises > WARM_UP]
    period = float(np.mean(np.diff(rises)))
    power = measure.mean_power(time, signals["supply"], setup.vdd, rises[0], rises[-1])

    # shift of each kick, checked to be zero before the first
    edge_times, delays = noise.matched_delays(list(reference.values()), list(kicked.values()))
    before = np.abs(delays[edge_times < times[0]])
    if before.size == 0 or before.max() > DELAY_FLOOR:
        raise measure.MeasureError("the kicked and reference runs differ before the first kick")
    shifts = noise.kick_shifts(edge_times, delays, times, period, SETTLE, times[0] - 2 * period)
    phases = noise.kick_phases(times, kicked[("node1", "rise")])
    sensitivity = noise.impulse_sensitivity(shifts, charges, period)

    # linearity from the kicks twice as large
    single = charges == CHARGE
    doubled = np.nonzero(~single)[0]
    # The larger kick lands later in the phase by the smaller one's shift, so it is
    # compared with the small-kick ISF interpolated at its own phase.
    expected = noise.periodic_value(phases[single], sensitivity[single], phases[doubled])
    linearity = noise.linearity_error(expected, sensitivity[doubled])
    for index in doubled:
        log(f"kicks at phase {phases[index - 1]:.4f} and {phases[index]:.4f}: {sensitivity[index - 1]:.4g} rad/C "
            f"at {CHARGE * 1e15:g} fC, {sensitivity[index]:.4g} at {2 * CHARGE * 1e15:g} fC")
    if linearity > LINEARITY_LIMIT:
        raise measure.MeasureError(f"the phase shift is not linear in the kick: {linearity:.1%} of the peak ISF")

    # lag of each node behind node 1, as a fraction of the period
    lags = {}
    for node in RING_NODES:
        own = reference[(node, "rise")]
        own = own[(own > rises[0]) & (own < rises[-1])]
        previous = rises[np.searchsorted(rises, own, side="right") - 1]
        lags[node] = float(np.mean(((own - previous) / period) % 1.0))

    # bias points over the period before the first kick
    start = rises[rises < times[0] - period][-1]
    instants = start + np.arange(INSTANTS) / INSTANTS * period
    voltages = {node: np.interp(instants, time, signals[node]) for node in RING_NODES}
    for phase, value in zip(phases[single], sensitivity[single]):
        log(f"ISF node1 phase {phase:.3f}: {value:+.4g} rad/C")
    return {"period": period, "power": power, "phases": phases[single], "sensitivity": sensitivity[single],
            "linearity": linearity, "lags": lags, "voltages": voltages}


def ring_noise_deck(setup, band, control, voltages, flicker_names):
    """The ring with its three nodes held at each instant's voltages, and .noise of each holding current."""
    lines = [f"ring noise at {INSTANTS} bias points, band {band}",
             oscillator.fixture(setup, band, control, prescaler=False, ring_supply=True).rstrip(),
             "* hold the ring nodes, and read each holding current through a noiseless current-controlled source"]
    for index, (name, node) in enumerate(RING_NODES.items()):
        level = voltages[name][0]
        lines += [f"Vhold_{name} {node} 0 dc {level:.6f} ac {1 if index == 0 else 0}",
                  f"Hsense_{name} sense_{name} 0 Vhold_{name} 1"]
    lines += ["Vnoise_input noise_input 0 dc 0 ac 1", ".control"]
    # one summary point a sweep, so that ngspice keeps each device's part
    sweep = f"dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1"
    for instant in range(INSTANTS):
        lines += ["", f"* instant {instant}"]
        lines += [f"alter vhold_{name} dc = {voltages[name][instant]:.6f}" for name in RING_NODES]
        lines += [f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                  "let admittance = -i(vhold_node1)",
                  "let capacitance = abs(imag(admittance)) / (2 * pi * frequency)",
                  f'echo "capacitance_{instant} = $&capacitance"',
                  "destroy all"]
        for name in RING_NODES:
            lines += [f"noise v(sense_{name}) vnoise_input {sweep}",
                      "setplot noise1",
                      f"wrdata ring-noise-{instant}-{name}.txt onoise_spectrum "
                      + " ".join(flicker_names),
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_noise(setup, band, control, ring):
    """White density and per-device flicker coefficients into each ring node at each instant, and q_max."""
    devices = [path for path, _ in netlist.instance_devices(setup.netlist.read_text(), {"xring": "ring"})]
    flicker_names = [f"onoise_{path}_1overf" for path in devices]
    output = setup.simulate("ring-noise", ring_noise_deck(setup, band, control, ring["voltages"], flicker_names))
    found = printed(output, [f"capacitance_{instant}" for instant in range(INSTANTS)])
    capacitance = np.array([found[f"capacitance_{instant}"] for instant in range(INSTANTS)])
    white = np.zeros((len(RING_NODES), INSTANTS))
    flicker = np.zeros((len(RING_NODES), len(devices), INSTANTS))
    for instant in range(INSTANTS):
        for row, name in enumerate(RING_NODES):
            frequency, signals = measure.read_wrdata(setup.folder / f"ring-noise-{instant}-{name}.txt",
                                                     ["total", *devices])
            white[row, instant], _ = noise.fit_white_flicker(frequency, signals["total"] ** 2)
            for column, path in enumerate(devices):
                _, flicker[row, column, instant] = noise.fit_white_flicker(frequency, signals[path] ** 2)
    return white, flicker, float(np.mean(capacitance)) * setup.vdd


def printed(output, names):
    """Figures that a run echoed, every name required."""
    found = figures(output)
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"the run printed no {', '.join(missing)}")
    return found


# Pump and filter

def pump_noise(condition, control, code):
    """ICP at the lock point and the noise current into cp with up and down both on, as in the reset pulse."""
    vdd = condition.vdd
    title = f"pump noise at {control:.4f} V, code {code}"
    circuit = fit.pump_circuit(condition, title, code, "both", control)
    circuit += ("* read the current of cp through a noiseless current-controlled source\n"
                "Hsense_cp sense_cp 0 Vcp 1\n"
                "Vnoise_input noise_input 0 dc 0 ac 1\n")
    start = fit.nodeset(condition, "pump-noise", circuit)
    lines = [circuit.rstrip(), start, ".control",
             f"noise v(sense_cp) vnoise_input dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
             "setplot noise1",
             f"wrdata {condition.stem('pump-noise')}.txt onoise_spectrum",
             "destroy all"]
    for state, levels in {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}.items():
        lines += [f"alter v{name} dc = {level:g}" for name, level in zip(("up", "upb", "dn", "dnb"), levels)]
        lines += ["op", "let current = i(vcp)", f'echo "{state}_a = $&current"', "destroy all"]
    lines += [".endc", ".end"]
    found = printed(condition.simulate("pump-noise", "\n".join(lines) + "\n"), ["up_a", "dn_a"])
    up, down = found["up_a"], -found["dn_a"]
    if not up > 0 or not down > 0:
        raise measure.MeasureError(f"pump currents {up:g} A up and {down:g} A down")
    frequency, signals = measure.read_wrdata(condition.folder / f"{condition.stem('pump-noise')}.txt", ["total"])
    return (up + down) / 2, frequency, signals["total"] ** 2


def filter_noise(condition, control):
    """Noise voltage at vctrl of the filter in lock at the lock point, the pump output taken as open.

    cp is held in DC by a transconductance of HOLD_GAIN, which is noiseless
    and puts its pole below 1 Hz on C1.
    """
    title = f"filter noise at {control:.4f} V"
    devices = ["rzero", "rpole"]
    lines = [title, condition.includes().rstrip(),
             "Vsupply vdd 0 {vdd}",
             f"Vtarget target 0 {control:.6f}",
             f"Gdc 0 cp target cp {HOLD_GAIN:g}",
             f"Vhold hold 0 {control:.6f}",
             "Vwide wide 0 0", "Vpreset preset 0 0", "Vtrim trim 0 0",
             "Vnoise_input noise_input 0 dc 0 ac 1",
             "Xfilter cp vctrl mid hold wide preset trim vdd 0 filter"]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in ("cp", "vctrl", "mid", "hold")]
    lines += [".control",
              f"noise v(vctrl) vnoise_input dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
              "setplot noise1",
              f"wrdata {condition.stem('filter-noise')}.txt onoise_spectrum "
              + " ".join(f"onoise_r.xfilter.{device}" for device in devices),
              ".endc", ".end"]
    condition.simulate("filter-noise", "\n".join(lines) + "\n")
    frequency, signals = measure.read_wrdata(condition.folder / f"{condition.stem('filter-noise')}.txt",
                                             ["total", *devices])
    return frequency, {name: values ** 2 for name, values in signals.items()}


# Budget

def spectrum_at(frequency, density, offsets):
    """A .noise density on the offset grid, interpolated on log scales."""
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def ring_terms(ring, white, flicker):
    """White and flicker terms of the ring, each node weighted by node 1's ISF shifted by its lag."""
    isf = np.array([noise.periodic_value(ring["phases"], ring["sensitivity"],
                                         np.arange(INSTANTS) / INSTANTS - ring["lags"][node])
                    for node in RING_NODES])
    return noise.white_term(isf, white), noise.flicker_term(isf, flicker)


def budget(offsets, free, loop, pump, filter_parts):
    """Phase noise at the output of each source on the offset grid, by the loop's transfer functions.

    The pump conducts only in the reset pulse, so its white density is
    scaled by the pulse's share of the reference period, and its flicker,
    which is slow against the pulses, by the square of that share.
    """
    equations, params, icp, kv, reset = loop
    impedance = equations.lock_impedance(params)
    gain = np.array([equations.open_loop(2j * math.pi * f, impedance, icp, kv, RATIO) for f in offsets])
    duty = reset * REFERENCE_HZ
    pump_white, pump_flicker = noise.fit_white_flicker(*pump)
    pump_current = duty * pump_white + duty ** 2 * pump_flicker / offsets
    frequency, densities = filter_parts
    curves = {"ring": noise.ring_output(free, gain),
              "pump": noise.pump_output(pump_current, gain, RATIO, icp)}
    for name, part in (("filter", "total"), ("r", "rzero"), ("r3", "rpole")):
        curves[name] = noise.filter_output(spectrum_at(frequency, densities[part], offsets), gain, kv, offsets)
    return curves


def plot(path, offsets, free, curves, total, rms):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.semilogx(offsets, noise.decibels(free), color="0.6", linestyle="--", label="ring, free-running")
    for name, label in (("ring", "ring"), ("pump", "pump"), ("filter", "filter (R, R3, switches)")):
        axes.semilogx(offsets, noise.decibels(curves[name]), label=f"{label}, locked")
    axes.semilogx(offsets, noise.decibels(total), color="black", linewidth=2, label=f"total, {rms * 1e12:.2f} ps rms")
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise at 7 GHz, typical: estimate from the schematic")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run(setup):
    """Every run of the bench and the budget, giving the figures and the curves of the plot."""
    # calibrate on the model and find the lock point in that band
    band, code, params = calibrated_codes(setup)
    control, kv = lock_point(setup, band)

    # measure the ring's ISF and noise there
    ring = impulse_sensitivity(setup, band, control)
    white, flicker, q_max = ring_noise(setup, band, control, ring)
    white_part, flicker_part = ring_terms(ring, white, flicker)
    carrier = 1 / ring["period"]
    lags = ", ".join(f"{node} {lag:.3f}" for node, lag in ring["lags"].items())
    log(f"ring node lags behind node1, in periods: {lags}")

    # measure the pump and the filter at the lock point, and take the reset pulse from the fit
    condition = fit.Condition(setup, setup.corner)
    icp, *pump = pump_noise(condition, control, code)
    reset = params["pfd_reset_s"]
    filter_parts = filter_noise(condition, control)
    equations = fit.loop_equations()
    impedance = equations.lock_impedance(params)
    bandwidth = equations.crossover(impedance, icp, kv, RATIO)
    margin = equations.phase_margin(impedance, icp, kv, RATIO)
    log(f"loop at code {code}: ICP {icp * 1e6:.2f} uA, KV {kv / 1e9:.2f} GHz/V, crossover {bandwidth / 1e6:.2f} MHz, "
        f"margin {margin:.1f} deg, reset pulse {reset * 1e12:.1f} ps")

    # shape every source by the loop and integrate
    offsets = noise.log_grid(OFFSET_START, OFFSET_STOP, OFFSET_PER_DECADE)
    free = noise.ring_phase_noise(offsets, white_part, flicker_part)
    curves = budget(offsets, free, (equations, params, icp, kv, reset), pump, filter_parts)
    total = curves["ring"] + curves["pump"] + curves["filter"]
    rms = noise.rms_jitter(offsets, total, carrier)
    parts = {name: noise.rms_jitter(offsets, curve, carrier) for name, curve in curves.items()}
    spot = float(noise.decibels(noise.ring_phase_noise(np.array([SPOT]), white_part, flicker_part))[0])
    isf_rms, isf_mean = noise.isf_summary(ring["phases"], ring["sensitivity"])
    log(f"ring: ISF rms {isf_rms * q_max:.3f} and mean {isf_mean * q_max:+.3f} at q_max {q_max * 1e15:.1f} fC, "
        f"flicker corner {flicker_part / white_part / 1e3:.0f} kHz, kick linearity {ring['linearity']:.1%}")
    log("per source (estimate): " + ", ".join(f"{name} {value * 1e12:.2f} ps" for name, value in parts.items())
        + ". The filter holds R, R3 and the switches. Left out: reference, detector and divider timing, supply")
    log(f"rms jitter 10 kHz to 100 MHz at {carrier / 1e9:.3f} GHz: {rms * 1e12:.2f} ps (estimate)")

    found = {"rms_ps": rms * 1e12,
             **{f"{name}_ps": value * 1e12 for name, value in parts.items()},
             "ring_1mhz_dbc": spot,
             "ring_fom_db": noise.figure_of_merit(spot, SPOT, carrier, ring["power"]),
             "ring_power_mw": ring["power"] * 1e3,
             "flicker_corner_khz": flicker_part / white_part / 1e3,
             "isf_rms": isf_rms * q_max,
             "isf_mean": isf_mean * q_max,
             "q_max_fc": q_max * 1e15,
             "kick_linearity_pct": ring["linearity"] * 100,
             "bandwidth_mhz": bandwidth / 1e6,
             "margin_deg": margin,
             "icp_ua": icp * 1e6,
             "kv_ghz_v": kv / 1e9,
             "reset_ps": reset * 1e12,
             "lock_band": band,
             "lock_code": code,
             "lock_control_v": control,
             "lock_ghz": carrier / 1e9}
    return found, (offsets, free, curves, total, rms)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="development corner when run outside signoff")
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    args = parser.parse_args()
    setup = Setup("jitter", CELLS, args.corner)
    begun = cpu_seconds()
    try:
        found, curves = run(setup)
    except (SimulationError, measure.MeasureError, fit.FitError, noise.NoiseError) as error:
        log(f"jitter bench failed: {error}")
        return 1
    if args.plot:
        plot(args.plot, *curves)
        log(f"wrote {args.plot}")
    found["cpu_s"] = cpu_seconds() - begun
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
