#!/usr/bin/env python3
"""INGRA loop equations."""
import argparse
import cmath
import math
import sys

REFERENCE_HZ = 250e6
SAMPLING_DELAY = 0.5 / REFERENCE_HZ
RING_FADE = 0.1
BAND_BITS = 5
STATES = ("lock", "wide")


class Curve:
    """Monotone cubic through table points, as the SystemVerilog model interpolates.

    Beyond the ends it goes on with the end slope, or with a slope that fades
    over `fade` volts when fade is positive.
    """

    def __init__(self, xs, ys, fade=0.0):
        if len(xs) != len(ys) or len(xs) < 3:
            raise ValueError("a curve needs at least three points")
        self.x = [float(x) for x in xs]
        self.y = [float(y) for y in ys]
        self.fade = fade
        if any(b <= a for a, b in zip(self.x, self.x[1:])):
            raise ValueError("curve points must rise")
        h = [b - a for a, b in zip(self.x, self.x[1:])]
        secant = [(y1 - y0) / step for y0, y1, step in zip(self.y, self.y[1:], h)]
        last = len(self.x) - 1

        # set inner slopes by the weighted harmonic mean
        self.slope = [0.0] * len(self.x)
        for k in range(1, last):
            if secant[k - 1] * secant[k] > 0:
                self.slope[k] = 3 * (h[k - 1] + h[k]) / ((2 * h[k] + h[k - 1]) / secant[k - 1]
                                                         + (h[k] + 2 * h[k - 1]) / secant[k])

        # set end slopes from three points, kept monotone
        self.slope[0] = self.end_slope(h[0], h[1], secant[0], secant[1])
        self.slope[last] = self.end_slope(h[last - 1], h[last - 2], secant[last - 1], secant[last - 2])

    @staticmethod
    def end_slope(h0, h1, d0, d1):
        m = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if m * d0 <= 0:
            return 0.0
        if d0 * d1 <= 0 and m * m > 9 * d0 * d0:
            return 3 * d0
        return m

    def beyond(self, distance):
        """Distance travelled at the end slope, and its derivative."""
        if self.fade > 0:
            return self.fade * (1 - math.exp(-distance / self.fade)), math.exp(-distance / self.fade)
        return distance, 1.0

    def value(self, at):
        return self.evaluate(at)[0]

    def derivative(self, at):
        return self.evaluate(at)[1]

    def evaluate(self, at):
        """Value and slope at a point."""
        last = len(self.x) - 1
        if at < self.x[0]:
            travel, rate = self.beyond(self.x[0] - at)
            return self.y[0] - self.slope[0] * travel, self.slope[0] * rate
        if at > self.x[last]:
            travel, rate = self.beyond(at - self.x[last])
            return self.y[last] + self.slope[last] * travel, self.slope[last] * rate
        k = 0
        while k < last - 1 and at > self.x[k + 1]:
            k += 1
        h = self.x[k + 1] - self.x[k]
        t = (at - self.x[k]) / h
        m0, m1 = self.slope[k] * h, self.slope[k + 1] * h
        value = ((2 * t ** 3 - 3 * t ** 2 + 1) * self.y[k] + (t ** 3 - 2 * t ** 2 + t) * m0
                 + (-2 * t ** 3 + 3 * t ** 2) * self.y[k + 1] + (t ** 3 - t ** 2) * m1)
        slope = ((6 * t ** 2 - 6 * t) * self.y[k] + (3 * t ** 2 - 4 * t + 1) * m0
                 + (-6 * t ** 2 + 6 * t) * self.y[k + 1] + (3 * t ** 2 - 2 * t) * m1) / h
        return value, slope


# Ring

def band_units(params, band):
    """Sum of the weights of the bits set in a band code."""
    return sum(weight for k, weight in enumerate(params["ring_weights"]) if (band >> k) & 1)


def ring_curves(params):
    """ln T0 and ln S against the control voltage."""
    return (Curve(params["ring_volts"], [math.log(value) for value in params["ring_t0"]], RING_FADE),
            Curve(params["ring_volts"], [math.log(value) for value in params["ring_unit"]], RING_FADE))


def ring_period(params, band, volts):
    """Ring period at a band and control voltage, the control held between 0 and vdd."""
    log_t0, log_unit = ring_curves(params)
    held = min(max(volts, 0.0), params["vdd"])
    return math.exp(log_t0.value(held)) + band_units(params, band) * math.exp(log_unit.value(held))


def ring_hz(params, band, volts):
    return 1 / ring_period(params, band, volts)


def ring_kv(params, band, volts):
    """Local ring gain df/dv in Hz/V, the derivative of the model's own curve."""
    if not 0 <= volts <= params["vdd"]:
        return 0.0
    log_t0, log_unit = ring_curves(params)
    t0, t0_slope = log_t0.evaluate(volts)
    unit, unit_slope = log_unit.evaluate(volts)
    units = band_units(params, band)
    period = math.exp(t0) + units * math.exp(unit)
    change = math.exp(t0) * t0_slope + units * math.exp(unit) * unit_slope
    return -change / period ** 2


def control_for(params, band, frequency):
    """Control voltage that gives a frequency in a band, by bisection over 0 to vdd."""
    low, high = 0.0, params["vdd"]
    for _ in range(60):
        middle = (low + high) / 2
        if ring_hz(params, band, middle) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def lock_point(params, ratio):
    """Band nearest the target at the middle tap, as the band search ends, and the control voltage there."""
    target = ratio * REFERENCE_HZ
    tap = params["tap_volts"][1]
    band = min(range(2 ** BAND_BITS), key=lambda code: abs(ring_hz(params, code, tap) - target))
    return band, control_for(params, band, target)


# Pump

def pump_currents(params, code, volts):
    """Up and down currents at a DAC code and output voltage, as the model's pump gives them."""
    law = params["pump_unit_a"] * (params["pump_offset"] + code)
    up_scale = Curve(params["pump_volts"], params["pump_up_scale"]).value(volts)
    dn_scale = Curve(params["pump_volts"], params["pump_dn_scale"]).value(volts)
    up = law * up_scale if volts < params["vdd"] and up_scale > 0 else 0.0
    dn = law * dn_scale if volts > 0 and dn_scale > 0 else 0.0
    return up, dn


def pump_icp(params, code, volts):
    """ICP, the mean of the up and down currents."""
    return sum(pump_currents(params, code, volts)) / 2


# Filter

def lock_impedance(params):
    """vctrl over the pump current in lock: R and a switch in series with C1, C2 shunt, R3 and C3."""
    series = params["filter_r"] + params["filter_switch_r"]
    c1, c2 = params["filter_c1"], params["filter_c2"]
    r3, c3 = params["filter_r3"], params["filter_c3"]

    def impedance(s):
        admittance = s * c1 / (1 + s * series * c1) + s * c2 + s * c3 / (1 + s * r3 * c3)
        return 1 / (admittance * (1 + s * r3 * c3))
    return impedance


def wide_impedance(params):
    """vctrl over the pump current in acquisition: R + R2a in series with C1/9, C2/9 shunt, R3 shorted."""
    series = params["filter_r"] + params["filter_r2a"]
    c1, c2 = params["filter_c1"] / 9, params["filter_c2"] / 9

    def impedance(s):
        return 1 / (s * c2 + s * c1 / (1 + s * series * c1))
    return impedance


def impedance_of(params, state):
    if state == "lock":
        return lock_impedance(params)
    if state == "wide":
        return wide_impedance(params)
    raise ValueError(f"unknown filter state {state!r}")


# Open loop

def open_loop(s, impedance, icp, kv, ratio, delay=SAMPLING_DELAY):
    """L(s) = (ICP / 2 pi) Z(s) (2 pi KV / s) / N e^(-s Td), KV in Hz/V."""
    return (icp / (2 * math.pi)) * impedance(s) * (2 * math.pi * kv / s) / ratio * cmath.exp(-s * delay)


def crossover(impedance, icp, kv, ratio, delay=SAMPLING_DELAY, low=1e3, high=1e10):
    """Frequency in Hz at which |L| falls through 1, by bisection on a log scale."""
    def gain(f):
        return abs(open_loop(2j * math.pi * f, impedance, icp, kv, ratio, delay))
    if not gain(low) > 1 > gain(high):
        raise ValueError("the loop gain does not cross 1 between 1 kHz and 10 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(impedance, icp, kv, ratio, delay=SAMPLING_DELAY):
    """Phase margin in degrees at the crossover.

    The phase is summed from its parts, so it never wraps: the network's own
    phase (between -180 and 0 degrees), -90 for the integrator and -w Td.
    """
    f = crossover(impedance, icp, kv, ratio, delay)
    omega = 2 * math.pi * f
    network = math.degrees(cmath.phase(impedance(1j * omega)))
    return 180 + network - 90 - math.degrees(omega * delay)


def margins(params, state, icp, kv, ratio, delay=SAMPLING_DELAY):
    """Crossover in Hz and phase margin in degrees of one filter state."""
    impedance = impedance_of(params, state)
    return crossover(impedance, icp, kv, ratio, delay), phase_margin(impedance, icp, kv, ratio, delay)


def loop_at(params, ratio, code):
    """Lock point, ICP, KV and both states' crossover and margin at a ratio and DAC code."""
    band, volts = lock_point(params, ratio)
    icp = pump_icp(params, code, volts)
    kv = ring_kv(params, band, volts)
    result = {"ratio": ratio, "band": band, "vctrl": volts, "icp": icp, "kv": kv}
    for state in STATES:
        result[state] = margins(params, state, icp, kv, ratio)
    return result


def read_parameters(path):
    """Values of a parameter file, one name a line; the fit's own reader checks it against the contract."""
    params = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("#", 1)[0].split()
            if fields:
                values = [float(value) for value in fields[1:]]
                params[fields[0]] = values[0] if len(values) == 1 else values
    return params


def main():
    parser = argparse.ArgumentParser(description="Crossover and phase margin of both filter states from a parameter file")
    parser.add_argument("parameters", help="parameter file of one operating condition")
    parser.add_argument("--ratios", type=int, nargs="+", default=[14, 21, 28])
    parser.add_argument("--code", type=int, default=16, help="pump DAC code")
    args = parser.parse_args()
    params = read_parameters(args.parameters)
    print(f"{'N':>3} {'band':>4} {'vctrl V':>8} {'ICP uA':>7} {'KV GHz/V':>9} "
          f"{'lock MHz':>9} {'lock deg':>8} {'wide MHz':>9} {'wide deg':>8}")
    for ratio in args.ratios:
        row = loop_at(params, ratio, args.code)
        print(f"{ratio:3d} {row['band']:4d} {row['vctrl']:8.4f} {row['icp'] * 1e6:7.2f} {row['kv'] / 1e9:9.3f} "
              f"{row['lock'][0] / 1e6:9.3f} {row['lock'][1]:8.2f} {row['wide'][0] / 1e6:9.3f} {row['wide'][1]:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
