#!/usr/bin/env python3
"""INGRA duty bench: spine duty behind the buffer and the corrector, ten seeds, two frequencies, two input duties,
and the duty loop's phase margin from its loop gain."""
import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from ingra import measure, netlist
from ingra.deck import ROOT, Setup, SimulationError, log

CELLS = ["buffer", "corrector", "bias"]
INSTANCES = {"xbuffer": "buffer", "xcorrector": "corrector", "xbias": "bias"}
PRESCALER = ROOT / "spice" / "prescaler.sp"
EDGE = 25e-12
MAX_STEP = 3e-12
GRID = 1 / 3.5e9
WINDOW = 3 * GRID
GUARD = 25e-12
ROUNDING = 2e-12
HOLD = {"power-up": 6, "duty step": 5, "frequency step": 5, "seed": 3}
EXTENSIONS = 60
WAIT_TOLERANCE = 0.0005
TOLERANCE = 0.001
SETTLE_BAND = 0.005
SOURCE_TOLERANCE = 0.001
PRESET = ("control", "filtered")
SIGNALS = ["spine", "dcc", "in", "supply", "control", "gate"]

# loop gain
BREAK = "control"
TONES = 25e6 * np.array([1, 3, 5, 7, 9, 11, 13, 15, 19])
TONE_AMPLITUDE = 1e-3
TONE_WINDOW = 40e-9
TONE_LEAD = 10e-9
RESIDUAL = 0.1

# Each run holds one frequency and input duty and walks the seeds, so a run
# starts with a duty or frequency step on the seed that the run before ended on.
# Seeds go in the order of the control voltage that each one needs, lowest
# first (measured with this bench at tt, slow and fast), which keeps each
# change small and its settling short.
WALK = [5, 3, 2, 8, 7, 4, 10, 9, 6, 1]
RUNS = [(3.5e9, 0.4, WALK), (3.5e9, 0.6, WALK[::-1]), (7.0e9, 0.6, WALK), (7.0e9, 0.4, WALK[::-1])]

# The loop gain is taken at the end of each 7 GHz run. The same edge shift is
# twice the share of a 7 GHz period as of a 3.5 GHz one, and the walk ends on
# the seed that needs the most steering in the run's direction, where the slow
# starved side runs on the least current. These two cases have the highest
# duty gain of the bench.
MARGIN_GHZ = 7.0


@dataclass
class Case:
    frequency: float
    duty: float
    seed: int
    event: str
    margin: bool = False

    def __str__(self):
        return f"{self.frequency / 1e9:g} GHz, input {self.duty * 100:g}%, seed {self.seed}"


def walk(runs):
    """Cases in run order, each with the change that starts it."""
    cases = []
    for index, (frequency, duty, seeds) in enumerate(runs):
        for position, seed in enumerate(seeds):
            if position > 0:
                event = "seed"
            elif index == 0:
                event = "power-up"
            elif frequency != runs[index - 1][0]:
                event = "frequency step"
            else:
                event = "duty step"
            last = position == len(seeds) - 1
            cases.append(Case(frequency, duty, seed, event, last and frequency == MARGIN_GHZ * 1e9))
    return cases


def pulse(setup, case, delay):
    """Pulse train of a case from delay on, with 25 ps edges and the duty between mid-swing crossings."""
    period = 1 / case.frequency
    return f"0 {setup.vdd:g} {delay} {EDGE:g} {EDGE:g} {case.duty * period - EDGE:.6e} {period:.6e}"


def prescaler_load(setup):
    """The prescaler's clock-input devices on div, each with its channel on its own rail.

    The whole prescaler adds run time and leaves the spine duty where it is
    (0.0002% apart at 7 GHz, tt), so div sees only the gates it drives. The
    devices come from the cells under test when they hold the prescaler.
    """
    body = None
    for source in (setup.netlist, PRESCALER):
        try:
            body = netlist.subckt_body(source.read_text(), "prescaler")
            break
        except (OSError, netlist.NetlistError):
            continue
    if body is None:
        raise measure.MeasureError(f"no prescaler in {setup.netlist} or {PRESCALER}")
    lines = []
    for line in body:
        fields = line.split("$")[0].split()
        if fields[0][0] in "Nn" and fields[2] == "clk":
            rail = "vdd" if fields[5].startswith("pmos") else "0"
            lines.append(f"N{fields[0][1:]}_copy {rail} div {rail} {rail} {' '.join(fields[5:])} "
                         f"$ copy of the prescaler {fields[0]}, its clock input")
    if not lines:
        raise measure.MeasureError("no prescaler device has its gate on clk")
    return lines


def injected_corrector(text):
    """A copy of the corrector whose gates on the control net take it through a series tone source.

    The integrator drives the control from a low impedance and the gates load
    it with a few fF, so the ratio of the voltages on either side of the source
    gives the loop gain (voltage injection after Middlebrook). The source is
    zero until the deck turns the tones on.
    """
    found = re.search(r"^\.subckt\s+corrector\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise netlist.NetlistError("no subcircuit corrector")
    lines = [f".subckt corrector_injected {found.group(1).strip()} tones"]
    moved = 0
    for line in netlist.subckt_body(text, "corrector"):
        fields = line.split("$")[0].split()
        if fields[0][0] in "Nn" and len(fields) > 2 and fields[2] == BREAK:
            line = " ".join(fields[:2] + [f"{BREAK}_gate"] + fields[3:])
            moved += 1
        lines.append(line)
    if not moved:
        raise netlist.NetlistError(f"no gate on the corrector's {BREAK} net")
    lines += [f"Binject {BREAK}_gate {BREAK} v = v(tones)", ".ends"]
    return lines


def tone_lines():
    """Tones of TONE_AMPLITUDE each, with phases spread so that their sum stays small, while enable is 1."""
    terms = [f"{TONE_AMPLITUDE:g}*cos({2 * np.pi * frequency:.9e}*time + {np.pi * index ** 2 / TONES.size:.6f})"
             for index, frequency in enumerate(TONES)]
    return ["Venable enable 0 dc 0", "Btones tones 0 v = v(enable)*(" + " + ".join(terms) + ")"]


def margin_lines(number):
    """Nutmeg lines that turn the tones on after a case, wait TONE_LEAD, and pause after one window."""
    return [f"* loop gain after case {number}",
            "alter @venable[dc] = 1",
            f"let margin_start = now + {TONE_LEAD:.9e}",
            f"let margin_stop = margin_start + {TONE_WINDOW + GUARD:.9e}",
            "stop when time > $&margin_stop",
            "resume",
            "delete all",
            "let now = time[length(time)-1]",
            f"if now lt margin_stop - {ROUNDING:g}",
            f"  echo \"error: loop gain window of case {number} paused at $&now s\"",
            "end",
            "alter @venable[dc] = 0",
            "print margin_start"]


def settle_lines(number, hold):
    """Nutmeg lines that resume until three windows of mean spine voltage agree, or the extensions run out.

    The mean over whole periods only decides how long to wait. The bench
    reads the duty from crossings afterwards and checks the settling again.
    """
    lines = [f"let check = now + {hold * WINDOW:.9e}",
             "let extra = 0",
             "let quiet = 0",
             "while quiet eq 0",
             "  stop when time > $&check",
             "  resume",
             "  delete all",
             "  let now = time[length(time)-1]",
             f"  if now lt check - {ROUNDING:g}",
             f"    echo \"error: case {number} paused at $&now s\"",
             "    let quiet = 1",
             "  end"]

    # Take the mean of each window from meas integ, because meas avg weights
    # the samples unevenly. The window ends go to meas by name, because $&
    # rounds them to six digits.
    for index, name in enumerate(("first", "second", "third")):
        lines += [f"  let area = {-index - 1}",
                  f"  let window_start = now - {(3 - index) * WINDOW:.9e}",
                  f"  let window_stop = now - {(2 - index) * WINDOW:.9e}",
                  "  meas tran area integ v(spine) from=window_start to=window_stop > /dev/null",
                  f"  let {name} = area/{WINDOW:.9e}"]
    # A spine that has not started yet is quiet too, so the wait also needs a
    # mean off the rails, as a clock that runs has.
    lines += ["  if abs(second - first) le tolerance",
              "    if abs(third - second) le tolerance",
              "      if abs(third - rail_middle) lt rail_margin",
              "        let quiet = 1",
              "      end",
              "    end",
              "  end",
              f"  if extra ge {EXTENSIONS}",
              "    let quiet = 1",
              "  end",
              f"  let check = now + {WINDOW:.9e}",
              "  let extra = extra + 1",
              "end",
              "let case_stop = now",
              "print case_stop"]
    return lines


def deck(setup, cases, max_step):
    """One transient through every case, paused at each change of seed, duty or frequency and around each tone window."""
    try:
        text = setup.netlist.read_text()
        devices = netlist.instance_devices(text, INSTANCES)
        missing = set(PRESET) - netlist.capacitor_nodes(text, "corrector")
        injected = injected_corrector(text)
    except netlist.NetlistError as error:
        raise measure.MeasureError(f"{setup.netlist}: {error}") from error
    if missing:
        raise measure.MeasureError(f"the corrector has no capacitor on {', '.join(sorted(missing))} to preset")
    sigma = setup.params["vt_sigma_fin"]
    longest = sum((HOLD[case.event] + EXTENSIONS + 2) * WINDOW
                  + case.margin * (TONE_LEAD + TONE_WINDOW + 2 * GUARD) for case in cases)

    lines = ["duty bench", setup.includes(), ".option method=trap",
             "Vsupply vdd 0 {vdd}",
             "Vcorrector vdd_corrector 0 {vdd}",
             f"Vclock source 0 pulse({pulse(setup, cases[0], 0)})",
             "Rsource source in {1k*res_scale}",
             "Xbuffer in div dcc vdd 0 buffer"]
    lines += prescaler_load(setup)
    lines += injected + tone_lines()
    lines += ["Xcorrector dcc spine icorr vdd_corrector 0 tones corrector_injected",
             "Cspine spine 0 {20f*cap_scale}",
             "Xbias ipump ifollow icorr vdd 0 bias",
             "Npump_input ipump ipump 0 0 nmos_lvt l=40n nfin=57 $ copy of the pump Nref diode",
             "Nfollower_input ifollow ifollow 0 0 nmos_lvt l=40n nfin=4 $ copy of the follower Nbias_diode"]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}"
              for net in ("source", "in", "div", "dcc", "spine", "icorr", "ipump", "ifollow")]

    # Start from zero as at power-up, since the operating point does not
    # converge at every corner, and preset the integrator and the sensor at
    # mid-supply so that they do not start from a rail.
    lines.append(".ic " + " ".join(f"v(xcorrector.{node})={{vdd/2}}" for node in PRESET))

    # start on the first seed, paused at once so that every case resumes
    lines += [".control", "set numdgt=12",
              f"save v(spine) v(dcc) v(in) i(vcorrector) v(xcorrector.{BREAK}) v(xcorrector.{BREAK}_gate)",
              f"let tolerance = {WAIT_TOLERANCE * setup.vdd:.6e}",
              f"let rail_middle = {setup.vdd / 2:.6e}",
              f"let rail_margin = {0.4 * setup.vdd:.6e}"]
    lines += netlist.alter_lines(netlist.offsets(devices, sigma, cases[0].seed))
    lines += ["stop when time > 1e-12",
              f"tran 1p {longest:.6e} 0 {max_step:g} uic",
              "delete all",
              "let now = time[length(time)-1]"]

    for number, case in enumerate(cases, 1):
        lines += ["", f"* case {number}: {case}, {case.event}"]
        if case.event == "seed":
            lines += netlist.alter_lines(netlist.offsets(devices, sigma, case.seed))
        elif case.event != "power-up":
            # change the clock just before a rise of the 3.5 GHz grid, where every clock is low
            lines += [f"let switch = (floor((now + {GUARD + 5e-12:g})/{GRID:.9e}) + 1)*{GRID:.9e} - {GUARD:g}",
                      "stop when time > $&switch",
                      "resume",
                      "delete all",
                      "let now = time[length(time)-1]",
                      f"if now ge switch + {GUARD - 2e-12:g}",
                      f"  echo \"error: clock change of case {number} missed, paused at $&now s\"",
                      "end",
                      f"let train = switch + {GUARD:g}",
                      f"alter @vclock[pulse] = [ {pulse(setup, case, '$&train')} ]"]
        lines += ["let case_start = now", "print case_start"]
        lines += settle_lines(number, HOLD[case.event])
        if case.margin:
            lines += margin_lines(number)
    lines += [f"wrdata duty.txt v(spine) v(dcc) v(in) i(vcorrector) v(xcorrector.{BREAK}) v(xcorrector.{BREAK}_gate)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def worst_margin(margins):
    """The (margin, crossover) pair of least margin."""
    if not margins:
        raise measure.MeasureError("no loop-gain window was read")
    if not all(np.isfinite(value) for pair in margins for value in pair):
        raise measure.MeasureError("a margin or crossover is not a number")
    return min(margins, key=lambda pair: pair[0])


def boundaries(output, name, count):
    """Times printed as name = value, one a case, in order."""
    found = [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)]
    if len(found) != count:
        raise measure.MeasureError(f"{len(found)} values of {name} in the log, {count} expected")
    return found


def read_case(setup, case, time, signals, start, stop):
    """Spine duty of the last three windows, buffer and source duty, power and settling from the start."""
    half = setup.vdd / 2
    spine = [measure.duty_cycle(time, signals["spine"], half, stop - (3 - k) * WINDOW, stop - (2 - k) * WINDOW)
             for k in range(3)]
    source = measure.duty_cycle(time, signals["in"], half, stop - WINDOW, stop)
    if abs(source - case.duty) > SOURCE_TOLERANCE:
        raise measure.MeasureError(f"{case}: the source reads {source * 100:.3f}%")
    ends, track = measure.duty_track(time, signals["spine"], half, start, stop, WINDOW, stuck=np.nan)
    settled = measure.settled(spine, TOLERANCE, count=3)

    # A case whose last window on the start-aligned grid is outside the band
    # has not settled either. It stays in as a miss, so the cases after it are still read.
    try:
        settle = measure.settle_time(ends, track, spine[-1], SETTLE_BAND, start)
    except measure.MeasureError:
        settled, settle = False, float("nan")
    return {"spine": spine[-1], "windows": spine, "settled": settled,
            "buffer": measure.duty_cycle(time, signals["dcc"], half, stop - WINDOW, stop),
            "power": measure.mean_power(time, signals["supply"], setup.vdd, stop - WINDOW, stop),
            "control": measure.window_mean(time, signals["control"], stop - WINDOW, stop),
            "settle": settle}


def read_margin(case, time, signals, start):
    """Phase margin and crossover of the duty loop from the tone window that starts at start."""
    gains = measure.loop_gains(time, signals["gate"], signals["control"], TONES, start, start + TONE_WINDOW,
                               smooth=1 / case.frequency, residual=RESIDUAL)
    margin, crossover = measure.phase_margin(TONES, gains)
    log(f"loop gain after {case}: " + ", ".join(
        f"{abs(gain):.2f} at {np.degrees(np.angle(gain)):.0f} deg" for gain in gains)
        + f" at {', '.join(f'{tone / 1e6:g}' for tone in TONES)} MHz; "
        f"crossover {crossover / 1e6:.1f} MHz, margin {margin:.1f} deg")
    return margin, crossover


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="development corner when run outside signoff")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step in s")
    parser.add_argument("--case", help="run one case from the start instead, as GHZ,PERCENT,SEED (7,40,1)")
    args = parser.parse_args()
    setup = Setup("duty", CELLS, args.corner)
    if args.case:
        ghz, percent, seed = args.case.split(",")
        cases = [Case(float(ghz) * 1e9, float(percent) / 100, int(seed), "power-up", margin=True)]
    else:
        cases = walk(RUNS)
    try:
        log(f"{len(cases)} cases in one transient, steps up to {args.max_step * 1e12:g} ps")
        output = setup.simulate_paused("duty", deck(setup, cases, args.max_step))
        starts = boundaries(output, "case_start", len(cases))
        stops = boundaries(output, "case_stop", len(cases))
        tone_starts = boundaries(output, "margin_start", sum(case.margin for case in cases))
        time, signals = measure.read_wrdata(setup.folder / "duty.txt", SIGNALS)

        # read every case, and keep the unsettled ones as misses
        results = []
        for case, start, stop in zip(cases, starts, stops):
            found = read_case(setup, case, time, signals, start, stop)
            log(f"{case} ({case.event}, {start * 1e9:.2f} to {stop * 1e9:.2f} ns): "
                f"spine {found['spine'] * 100:.3f}% (windows before "
                + ", ".join(f"{value * 100:.3f}" for value in found["windows"][:-1])
                + f"), buffer {found['buffer'] * 100:.3f}%, within 0.5% {found['settle'] * 1e9:.2f} ns "
                f"after the {case.event}, corrector {found['power'] * 1e6:.1f} uW, "
                f"control {found['control'] * 1e3:.1f} mV")
            results.append(found)

        unsettled = [case for case, found in zip(cases, results) if not found["settled"]]
        for case in unsettled:
            log(f"not settled: {case}")

        # loop gain at the tone windows, worst margin
        margins = [read_margin(case, time, signals, start)
                   for case, start in zip([case for case in cases if case.margin], tone_starts)]
        margin, crossover = worst_margin(margins)
        if unsettled:
            raise measure.MeasureError(f"{len(unsettled)} of {len(cases)} cases have not settled")
        index, error = measure.worst_deviation([found["spine"] for found in results], 0.5)
    except (SimulationError, measure.MeasureError) as error:
        log(f"duty bench failed: {error}")
        return 1

    # settling from the input duty steps, and the corrector's power at 7 GHz
    steps = [found["settle"] for case, found in zip(cases, results) if case.event == "duty step"]
    settle = max(steps) if steps else results[0]["settle"]
    log(f"settle_ns runs from the {'input duty step' if steps else 'start'} to the end of the last "
        f"{WINDOW * 1e9:.3f} ns window more than 0.5% from the settled duty")
    power = max((found["power"] for case, found in zip(cases, results) if case.frequency > 5e9), default=None)
    worst = cases[index]
    print(f"error_pct = {abs(error) * 100:.4f}")
    print(f"worst_duty_pct = {results[index]['spine'] * 100:.4f}")
    print(f"worst_seed = {worst.seed}")
    print(f"worst_ghz = {worst.frequency / 1e9:g}")
    print(f"worst_input_pct = {worst.duty * 100:g}")
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"loop_margin_deg = {margin:.2f}")
    print(f"loop_crossover_mhz = {crossover / 1e6:.1f}")
    if power is not None:
        print(f"power_uw = {power * 1e6:.1f}")
    print(f"seeds = {len({case.seed for case in cases})}")
    print(f"cases = {len(cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
