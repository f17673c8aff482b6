#!/usr/bin/env python3
"""INGRA loop equations."""
import argparse
import cmath
import math
import sys

import numpy as np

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

# Nodes of the filter network, as spice/filter.sp names them. The follower
# output (hold) is a source.
FILTER_NODES = ("cp", "mid", "c1", "vctrl", "zero_held", "shunt_held", "pole_held")
HOLD = "hold"

# Levels of wide, preset and trim in each state, as the logic drives them
FILTER_STATES = {"lock": (0, 0, 0), "wide": (1, 0, 0), "preset": (1, 1, 0), "trim": (1, 0, 1)}
EVERY = tuple(FILTER_STATES)
HELD = ("wide", "preset", "trim")

# Branches: nodes, the parameter and index of the resistance, states in which it conducts
FILTER_BRANCHES = (
    ("cp", "mid", "filter_r", 0, EVERY),
    ("mid", "c1", "filter_r2a", 0, EVERY),
    ("cp", "vctrl", "filter_r3", 0, EVERY),
    ("mid", "c1", "filter_lock_r", 0, ("lock",)),
    ("zero_held", "c1", "filter_lock_r", 1, ("lock",)),
    ("shunt_held", "cp", "filter_lock_r", 2, ("lock",)),
    ("pole_held", "vctrl", "filter_lock_r", 3, ("lock",)),
    ("zero_held", HOLD, "filter_hold_r", 0, HELD),
    ("shunt_held", HOLD, "filter_hold_r", 1, HELD),
    ("pole_held", HOLD, "filter_hold_r", 2, HELD),
    ("cp", "vctrl", "filter_hold_r", 3, HELD),
    ("cp", HOLD, "filter_preset_r", 0, ("preset",)),
    ("c1", HOLD, "filter_preset_r", 1, ("preset",)),
    ("vctrl", HOLD, "filter_preset_r", 2, ("preset",)),
    ("mid", HOLD, "filter_trim_r", 0, ("trim",)),
)

# Capacitors: node, element, index of its held fraction, and whether it is the held part
FILTER_CAPACITORS = (
    ("c1", "filter_c1", 0, False), ("zero_held", "filter_c1", 0, True),
    ("cp", "filter_c2", 1, False), ("shunt_held", "filter_c2", 1, True),
    ("vctrl", "filter_c3", 2, False), ("pole_held", "filter_c3", 2, True),
)
MID_CAPACITOR = ("mid", "filter_c_mid")


def parameter_value(params, name, index=0):
    """One value of a parameter, whether the file gives it one value or several."""
    value = params[name]
    return value[index] if isinstance(value, (list, tuple)) else value


def filter_capacitances(params):
    """Capacitance at each node of the network, from the elements and their held fractions."""
    found = dict.fromkeys(FILTER_NODES, 0.0)
    for node, element, part, held in FILTER_CAPACITORS:
        fraction = parameter_value(params, "filter_held", part)
        found[node] += params[element] * (fraction if held else 1 - fraction)
    node, element = MID_CAPACITOR
    found[node] += params[element]
    return found


def filter_matrices(params, state):
    """Conductance and capacitance matrices of the network in a state, and the conductances to hold."""
    if state not in FILTER_STATES:
        raise ValueError(f"unknown filter state {state!r}")
    index = {node: k for k, node in enumerate(FILTER_NODES)}
    size = len(FILTER_NODES)
    conductance = np.zeros((size, size))
    to_hold = np.zeros(size)
    for a, b, name, part, states in FILTER_BRANCHES:
        if state not in states:
            continue
        g = 1 / parameter_value(params, name, part)
        for near, far in ((a, b), (b, a)):
            if near == HOLD:
                continue
            conductance[index[near], index[near]] += g
            if far == HOLD:
                to_hold[index[near]] += g
            else:
                conductance[index[near], index[far]] -= g
    capacitance = np.diag([filter_capacitances(params)[node] for node in FILTER_NODES])
    return conductance, capacitance, to_hold


def filter_response(params, state):
    """Node voltages at s for a current into cp and a voltage on hold, as a function of (s, current, hold)."""
    conductance, capacitance, to_hold = filter_matrices(params, state)
    inject = np.zeros(len(FILTER_NODES))
    inject[FILTER_NODES.index("cp")] = 1.0

    def response(s, current=1.0, hold=0.0):
        voltages = np.linalg.solve(conductance + s * capacitance, current * inject + hold * to_hold)
        return dict(zip(FILTER_NODES, voltages))
    return response


def lock_impedance(params):
    """vctrl over the pump current in lock: R, the bypass and joins, C1, C2 and R3, C3 with their held parts."""
    return impedance_of(params, "lock")


def wide_impedance(params):
    """vctrl over the pump current in acquisition: R + R2a to the fixed C1, the fixed C2 and C3, R3 shorted."""
    return impedance_of(params, "wide")


def impedance_of(params, state):
    response = filter_response(params, state)

    def impedance(s):
        return complex(response(s)["vctrl"])
    return impedance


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
