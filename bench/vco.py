#!/usr/bin/env python3
"""INGRA oscillator bench: band curves of the ring, then the dividers at the ring's top frequency."""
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
    except (SimulationError, measure.MeasureError) as error:
        log(f"vco bench failed: {error}")
        return 1
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"cover = {cover}")
    print(f"divider_errors = {errors}")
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
