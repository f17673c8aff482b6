#!/usr/bin/env python3
"""INGRA oscillator bench: band curves of the ring, then the dividers over moduli 11 to 31 at the top and at 3.5 GHz."""
import argparse
import sys

from ingra import measure, oscillator
from ingra.deck import Setup, SimulationError, cpu_seconds, log

BANDS = range(32)
ENDS = [0.25, 0.45]
RATIOS = [15, 27, 28]
STEPS = 80
F_LOW, F_HIGH = 3.5e9, 7.0e9
START = 0.2e-9

# modulus sequences at the ring's top and near 3.5 GHz
TOP_SEED = 11
LOW_SEED = 12
DIVIDER_STEPS = 50
RUN_MARGIN = 0.8
CENTRE = 0.35

# Cap the step at 4 ps near 3.5 GHz, where 50 steps a ring period would be
# 5.7 ps: at 5.8 ps the run stopped on too small a time step at a divider
# edge. A run that stops so is repeated at 3 ps, then at 2.5 ps. With the
# late strap launch the fast corner's run stopped so at 4, 2.5 and 2 ps, each
# time at a strap step, and ran through at 3 ps.
FRAC_MAX_STEPS = [4e-12, 3e-12, 2.5e-12]


def plot(table, corner, path):
    """Tuning curve of every band, with the output range shaded."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    axes.axhspan(F_LOW / 1e9, F_HIGH / 1e9, color="0.9", label="output range")
    for band, points in table.items():
        axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], color="tab:blue", linewidth=0.8)
        axes.annotate(str(band), (points[-1][0], points[-1][1] / 1e9), fontsize=6,
                      xytext=(2, 0), textcoords="offset points", va="center")
    axes.set_xlabel("control voltage (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_yscale("log")
    frequencies = [f / 1e9 for points in table.values() for _, f in points]
    axes.set_yticks([2, 3, 4, 5, 6, 7, 8, 10, 12, 15, 20])
    axes.set_ylim(0.95 * min(frequencies), 1.05 * max(frequencies))
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_title(f"Ring tuning curves, bands 0 to 31, {corner} corner (vco bench, schematic)")
    axes.title.set_fontsize(9)
    axes.legend(loc="upper left", fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)


def frac_band(table, target):
    """Band whose control voltage for target lies nearest CENTRE in the swept table, and that voltage."""
    found = {}
    for band, curve in table.items():
        try:
            found[band] = measure.solve_control(curve, target)
        except measure.MeasureError:
            continue
    if not found:
        raise measure.MeasureError(f"no band reaches {target / 1e9:g} GHz")
    band = min(found, key=lambda code: abs(found[code] - CENTRE))
    return band, found[band]


def frac_divider_check(setup, stem, band, control, f_ring, seed, held=()):
    """Feedback periods over a seeded modulus sequence with the ring at band and control, in one run.

    A stand-in for the modulator steps the straps on each falling fb edge, so
    the sequence follows the counter's own edges whatever the ring's exact
    frequency, and the run stops once the last modulus has had its period.
    f_ring, the ring's frequency there, sets the time step, the stand-in's
    launch delay and bounds the run.
    Returns the wrong periods after the start, every period as
    measure.modulus_periods gives it, and the ring's frequency over the run.
    """
    moduli = oscillator.moduli_sequence(seed, held)
    states = f"{stem}.states"
    (setup.folder / states).write_text(oscillator.modulator_states(moduli))
    stop = START + (sum(moduli) + 2 * oscillator.MODULUS_HIGH) / (RUN_MARGIN * f_ring)
    fixture = oscillator.fixture(setup, band, control, states=states, f_ring=f_ring)
    steps = sorted({min(cap, 1 / (DIVIDER_STEPS * f_ring)) for cap in FRAC_MAX_STEPS}, reverse=True)
    for attempt, step in enumerate(steps):
        deck = (f"vco moduli {stem}\n{fixture}.control\n"
                f"stop when v(done) > {setup.vdd / 2:g}\n"
                f"tran 1p {stop:.4e} 0 {step:.4g} uic\n"
                f"wrdata {stem}.txt v(div) v(fb)\n.endc\n.end\n")
        try:
            setup.simulate_paused(stem, deck)
            break
        except SimulationError:
            stopped = "timestep too small" in (setup.folder / f"{stem}.log").read_text().lower()
            if not stopped or attempt == len(steps) - 1:
                raise
            log(f"{stem}: time step too small at {step * 1e12:.2f} ps, "
                f"run again at {steps[attempt + 1] * 1e12:.2f} ps")
    time, signals = measure.read_wrdata(setup.folder / f"{stem}.txt", ["div", "fb"])
    clock = measure.crossings(time, signals["div"], setup.vdd / 2)
    rises = measure.crossings(time, signals["fb"], setup.vdd / 2)
    falls = measure.crossings(time, signals["fb"], setup.vdd / 2, "fall")
    ring = measure.frequency(clock[3:], first=0)

    # name each miss by the step into its modulus, checking every period after the start
    misses, checked = measure.wrong_moduli(rises, falls, clock, moduli, skip=oscillator.LEAD_IN)
    for period, before, modulus, counted in misses:
        log(f"{stem}: period {period}, modulus {before} to {modulus}, counted {counted}")
    log(f"{stem}: {len(misses)} wrong of {checked} periods over {len(moduli) - oscillator.LEAD_IN} moduli "
        f"at {ring / 1e9:.2f} GHz, step {step * 1e12:.2f} ps")
    return len(misses), measure.modulus_periods(rises, falls, clock, moduli), ring


def static_errors(periods, ratios, top):
    """Wrong periods at each ratio whose straps did not change at its start, the start-up periods left out."""
    errors = 0
    for ratio in ratios:
        counts = measure.held_periods(periods, ratio, skip=oscillator.LEAD_IN)
        if len(counts) < oscillator.HOLD - 1:
            raise measure.MeasureError(f"ratio {ratio}: only {len(counts)} periods with static straps")
        wrong = sum(counted != ratio for counted in counts)
        log(f"ratio {ratio}: {wrong} wrong of {len(counts)} periods at {top / 1e9:.2f} GHz")
        errors += wrong
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="development corner when run outside signoff")
    parser.add_argument("--plot", help="also measure every band at five control voltages and plot them here")
    args = parser.parse_args()
    setup = Setup("vco", oscillator.CELLS + oscillator.LIMIT_CELLS, args.corner)
    begun = cpu_seconds()
    try:
        # sweep every band, the ring alone on the buffer
        controls = oscillator.CONTROLS if args.plot else ENDS
        swept = oscillator.sweep(setup, BANDS, controls, stem="bands", prescaler=False, steps=STEPS)
        table = {band: curve for band, (curve, _) in swept.items()}
        reach = measure.band_reach(table, ENDS[0], ENDS[-1])
        f_low = min(low for low, _ in reach.values())
        f_high = max(high for _, high in reach.values())
        cover = measure.cover(reach, F_LOW, F_HIGH)
        step = measure.band_step(table, F_LOW, F_HIGH)

        # gain and power of the bands at the range ends, with the prescaler
        nearest = {target: min(table, key=lambda code: abs(sum(f for _, f in table[code]) / len(table[code])
                                                          - target))
                   for target in (F_HIGH, F_LOW)}
        gain = oscillator.sweep(setup, sorted(set(nearest.values())), oscillator.CONTROLS, stem="gain",
                                steps=STEPS)
        kv = max(measure.kv_ratio(curve, oscillator.CONTROLS[0], oscillator.CONTROLS[-1])
                 for curve, _ in gain.values())
        vco_power = gain[nearest[F_HIGH]][1][oscillator.CONTROLS.index(0.35)]

        # dividers over every modulus with band 0 where the pump stops rising, the integer ratios held
        limit = oscillator.pump_limit(setup)
        alone, _ = oscillator.sweep(setup, [0], [limit], stem="top")[0]
        begun_dividers = cpu_seconds()
        frac_errors, periods, top = frac_divider_check(setup, "moduli_top", 0, limit, alone[0][1], TOP_SEED,
                                                       held=RATIOS)
        errors = static_errors(periods, RATIOS, top)

        # every modulus again near 3.5 GHz, in the band the sweep puts there
        low_band, low_control = frac_band(table, F_LOW)
        low_errors, _, _ = frac_divider_check(setup, "moduli_low", low_band, low_control, F_LOW, LOW_SEED)
        frac_errors += low_errors
        log(f"divider checks: {cpu_seconds() - begun_dividers:.0f} CPU s")
    except (SimulationError, measure.MeasureError) as error:
        log(f"vco bench failed: {error}")
        return 1
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"cover = {cover}")
    print(f"divider_errors = {errors}")
    print(f"frac_divider_errors = {frac_errors}")
    print(f"band_step_pct = {step * 100:.3f}")
    print(f"kv_ratio = {kv:.3f}")
    print(f"top_ghz = {top / 1e9:.3f}")
    print(f"pump_limit_v = {limit:.5f}")
    print(f"vco_power_mw = {vco_power * 1e3:.4f}")
    print(f"cpu_s = {cpu_seconds() - begun:.0f}")
    if args.plot:
        plot(table, setup.corner, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
