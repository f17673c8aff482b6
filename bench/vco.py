#!/usr/bin/env python3
"""INGRA oscillator bench: band curves of the ring, then the dividers at the ring's top and over a modulus sequence."""
import argparse
import sys

from ingra import measure, oscillator
from ingra.deck import Setup, SimulationError, cpu_seconds, log

BANDS = range(32)
ENDS = [0.25, 0.45]
RATIOS = [15, 27, 28]
TOP_MARGIN = 0.95
STEPS = 80
DIVIDER_STEPS = 50
F_LOW, F_HIGH = 3.5e9, 7.0e9
PERIODS = 4
SKIP_START = 2
SKIP_SWITCH = 1
START = 0.2e-9

# modulus sequence of fractional mode
FRAC_SEED = 11
FRAC_MODULI = 24
FRAC_SKIP = 2
FRAC_SPARE = 1
FRAC_MAX_STEP = 2.5e-12
CENTRE = 0.35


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


def divider_check(setup, control, f_ring):
    """Wrong feedback periods at each ratio with band 0 at control, in one run.

    The straps switch from one ratio to the next in flight. The feedback
    periods after the start and the first one after each switch are not
    counted. The run starts at the smallest ratio, whose skipped periods are
    the shortest. f_ring is the ring's frequency there with the prescaler
    alone, which times the run with some margin and sets the time step.
    """
    f_least = TOP_MARGIN * f_ring
    schedule, moment = [], START
    for ratio in RATIOS:
        skip = SKIP_SWITCH if schedule else SKIP_START
        schedule.append((moment if schedule else 0.0, ratio, skip))
        moment += (skip + PERIODS + 1) * ratio / f_least
    stop = moment
    step = min(oscillator.MAX_STEP, 1 / (DIVIDER_STEPS * f_ring))
    fixture = oscillator.fixture(setup, 0, control, [(start, ratio) for start, ratio, _ in schedule])
    deck = (f"vco dividers\n{fixture}.control\n"
            f"tran 1p {stop:.4e} 0 {step:.4g} uic\n"
            f"wrdata dividers.txt v(div) v(fb)\n.endc\n.end\n")
    setup.simulate("dividers", deck)
    time, signals = measure.read_wrdata(setup.folder / "dividers.txt", ["div", "fb"])
    clock = measure.crossings(time, signals["div"], setup.vdd / 2)
    fb = measure.crossings(time, signals["fb"], setup.vdd / 2)
    top = measure.frequency(clock[3:], first=0)

    # count each ratio between its switch and the next
    errors = 0
    ends = [start for start, _, _ in schedule[1:]] + [stop]
    for (start, ratio, skip), end in zip(schedule, ends):
        inside = fb[(fb > start) & (fb <= end)]
        wrong, checked = measure.wrong_periods(inside, clock, ratio, skip=skip)
        log(f"ratio {ratio}: {wrong} wrong of {checked} periods at {top / 1e9:.2f} GHz")
        if checked < PERIODS:
            raise measure.MeasureError(f"ratio {ratio}: only {checked} feedback periods")
        errors += wrong
    return errors, top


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


def frac_divider_check(setup, stem, band, control, f_ring):
    """Wrong feedback periods over the seeded modulus sequence with the ring at band and control, in one run.

    A stand-in for the modulator steps the straps on each falling fb edge, so
    the sequence follows the counter's own edges whatever the ring's exact
    frequency. f_ring, the ring's frequency there with the prescaler alone,
    only times the run and sets the time step.
    """
    moduli = oscillator.moduli_sequence(FRAC_SEED, FRAC_MODULI)
    states = f"{stem}.states"
    (setup.folder / states).write_text(oscillator.modulator_states(moduli))
    stop = START + (sum(moduli) + FRAC_SPARE * oscillator.MODULUS_HIGH) / (TOP_MARGIN * f_ring)

    # Cap the step at 2.5 ps, twice the sweep's, which halves the run near 3.5 GHz.
    # The counts there matched a run at 1.25 ps; at 5.7 ps the start did not converge.
    step = min(FRAC_MAX_STEP, 1 / (DIVIDER_STEPS * f_ring))
    fixture = oscillator.fixture(setup, band, control, states=states)
    deck = (f"vco moduli {stem}\n{fixture}.control\n"
            f"tran 1p {stop:.4e} 0 {step:.4g} uic\n"
            f"wrdata {stem}.txt v(div) v(fb)\n.endc\n.end\n")
    setup.simulate(stem, deck)
    time, signals = measure.read_wrdata(setup.folder / f"{stem}.txt", ["div", "fb"])
    clock = measure.crossings(time, signals["div"], setup.vdd / 2)
    rises = measure.crossings(time, signals["fb"], setup.vdd / 2)
    falls = measure.crossings(time, signals["fb"], setup.vdd / 2, "fall")
    ring = measure.frequency(clock[3:], first=0)

    # name each miss by the step into its modulus
    misses, checked = measure.wrong_moduli(rises, falls, clock, moduli, skip=FRAC_SKIP)
    for period, before, modulus, counted in misses:
        log(f"{stem}: period {period}, modulus {before} to {modulus}, counted {counted}")
    log(f"{stem}: {len(misses)} wrong of {checked} periods over {len(moduli)} moduli at {ring / 1e9:.2f} GHz")
    return len(misses)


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

        # dividers with band 0 where the pump stops rising, timed from the ring alone there
        limit = oscillator.pump_limit(setup)
        alone, _ = oscillator.sweep(setup, [0], [limit], stem="top")[0]
        errors, top = divider_check(setup, limit, alone[0][1])

        # moduli 11 to 31 at the top and near 3.5 GHz, each timed from the ring with the prescaler there
        begun_frac = cpu_seconds()
        frac_errors = frac_divider_check(setup, "moduli_top", 0, limit, alone[0][1])
        low_band, low_control = frac_band(table, F_LOW)
        low, _ = oscillator.sweep(setup, [low_band], [low_control], stem="low")[low_band]
        frac_errors += frac_divider_check(setup, "moduli_low", low_band, low_control, low[0][1])
        log(f"fractional divider check: {cpu_seconds() - begun_frac:.0f} CPU s")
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
