#!/usr/bin/env python3
"""INGRA oscillator bench: band curves of the ring, then the dividers at the ring's top frequency."""
import argparse
import sys

import numpy as np

from ingra import measure, oscillator
from ingra.deck import Setup, SimulationError, log

BANDS = range(32)
ENDS = [0.25, 0.45]
RATIOS = [28, 27, 15]
PUMP_HEADROOM = 0.2
F_LOW, F_HIGH = 3.5e9, 7.0e9
PERIODS = 10


def band_table(setup, controls):
    """Frequency of every band at the given control voltages."""
    return {band: oscillator.band_curve(setup, band, controls)[0] for band in BANDS}


def plot(table, corner, path):
    """Tuning curve of every band, with the output range shaded."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    axes.axhspan(F_LOW / 1e9, F_HIGH / 1e9, color="0.9", label="output range")
    for band, points in table.items():
        axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], color="tab:blue", linewidth=0.8)
        axes.annotate(str(band), (points[-1][0], points[-1][1] / 1e9), fontsize=6,
                      xytext=(2, 0), textcoords="offset points", va="center")
    axes.set_xlabel("control voltage (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Ring tuning curves, bands 0 to 31, {corner} corner (vco bench, schematic)")
    axes.title.set_fontsize(9)
    axes.legend(loc="upper left", fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def divider_check(setup, ratio, control):
    """Wrong feedback periods with band 0 at the pump's upper limit."""
    fixture = oscillator.fixture(setup, 0, control, ratio)
    stop = 1e-9 + (PERIODS + 2) * ratio / 10e9
    deck = (f"vco divider {ratio}\n{fixture}.control\n"
            f"tran 1p {stop:.4e} 0 {oscillator.MAX_STEP:g} uic\n"
            f"wrdata divider{ratio}.txt v(div) v(fb)\n.endc\n.end\n")
    setup.simulate(f"divider{ratio}", deck)
    time, signals = measure.read_wrdata(setup.folder / f"divider{ratio}.txt", ["div", "fb"])
    clock = measure.crossings(time, signals["div"], setup.vdd / 2)
    fb = measure.crossings(time, signals["fb"], setup.vdd / 2)
    wrong, checked = measure.wrong_periods(fb, clock, ratio, skip=2)
    top = measure.frequency(clock[3:], first=0)
    log(f"ratio {ratio}: {wrong} wrong of {checked} periods at {top / 1e9:.2f} GHz")
    if checked < PERIODS - 2:
        raise measure.MeasureError(f"ratio {ratio}: only {checked} feedback periods")
    return wrong, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="development corner when run outside signoff")
    parser.add_argument("--plot", help="also measure every band at five control voltages and plot them here")
    args = parser.parse_args()
    setup = Setup("vco", oscillator.CELLS, args.corner)
    try:
        table = band_table(setup, oscillator.CONTROLS if args.plot else ENDS)
        reach = measure.band_reach(table, ENDS[0], ENDS[-1])
        f_low = min(low for low, _ in reach.values())
        f_high = max(high for _, high in reach.values())
        cover = measure.cover(reach, F_LOW, F_HIGH)
        kv = 0.0
        for target in (F_HIGH, F_LOW):
            band = min(table, key=lambda code: abs(sum(f for _, f in table[code]) / 2 - target))
            curve, power = oscillator.band_curve(setup, band, oscillator.CONTROLS)
            kv = max(kv, measure.kv_ratio(curve, oscillator.CONTROLS[0], oscillator.CONTROLS[-1]))
            if target == F_HIGH:
                vco_power = power[oscillator.CONTROLS.index(0.35)]
        control = setup.vdd - PUMP_HEADROOM
        errors = 0
        for ratio in RATIOS:
            wrong, top = divider_check(setup, ratio, control)
            errors += wrong
    except (SimulationError, measure.MeasureError) as error:
        log(f"vco bench failed: {error}")
        return 1
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"cover = {cover}")
    print(f"divider_errors = {errors}")
    print(f"kv_ratio = {kv:.3f}")
    print(f"top_ghz = {top / 1e9:.3f}")
    print(f"vco_power_mw = {vco_power * 1e3:.4f}")
    if args.plot:
        plot(table, setup.corner, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
