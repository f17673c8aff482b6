#!/usr/bin/env python3
"""INGRA pump bench: static phase error of the locked detector, pump and filter, and the reference spur."""
import argparse
import re
import sys
from dataclasses import dataclass, field

import numpy as np

import jitter
from ingra import fit, measure, netlist, oscillator
from ingra.deck import Setup, SimulationError, cpu_seconds, figures, log

CELLS = ["pfd", "pump", "bias", "filter", "follower", "ring", "buffer", "prescaler", "counter"]
INSTANCES = {"xpfd": "pfd", "xpump": "pump", "xbias": "bias", "xfilter": "filter", "xfollower": "follower"}

# cases
CONTROLS = (0.25, 0.35, 0.45)
CODES = (0, 31)
SEEDS = tuple(range(1, 11))

# timing of a case
PERIOD = 4e-9
EDGE = 20e-12
STEP = 25e-12
WIDEN = 3
OPENS = 1e-9
QUIET = 0.5e-9
TAIL = 0.2e-9
PAUSE_DELAY = 50e-12

# steps and checks
MAX_STEP = 50e-12
CHARGE_TOLERANCE = 1e-18
OFFSET_TOLERANCE = 2e-12
SETTLE_TOLERANCE = 0.25e-12
MEMORY_TOLERANCE = 0.5e-12
START_TOLERANCE = 0.1e-12
HOLD_CONDUCTANCE = 1.0

# start of every case from the state a cycle leaves, and trial cases run both ways
LEAD = 1
CAPTURE_CONTROL = 0.25
CAPTURE_CODE = 0
TRIALS = ((0.25, 0, 2), (0.35, 31, 5), (0.45, 0, 8))
STATIC = {"m0": 1, "m1": 0, "wide": 0, "preset": 0, "trim": 0, "tap0": 0, "tap1": 0}

# spur at the lock point
RATIO = 28
SPUR_CODE = 31
SPUR_SETTLE = 1
SPUR_CYCLES = 3
SPUR_STEP = 2.5e-12
SPUR_DRIFT = 2
EMPTY = (375e6, 625e6)
RING_TOLERANCE = 0.03

# lock point and spur with the offset sink on, at typical only, as the row states it,
# at the band and DAC code that calibration on the fitted model gives ratio 28
FRAC_CORNERS = ("tt",)
FRAC_OFFSETS = (0.6e-9, 1.0e-9)


@dataclass
class Case:
    """One seed and code at one control voltage; an offset of None is chosen in the run, STEP early or late."""
    control: float
    code: int
    seed: int
    offsets: tuple = (0.0, None)
    lead: int = 0
    rises: list = field(default_factory=list)
    frac: bool = False


@dataclass
class Result:
    case: Case
    offsets: np.ndarray
    charges: np.ndarray
    quiet: float
    zero: float | None
    drift: float = 0.0
    memory: float | None = None


def code_bits(code):
    return [(code >> k) & 1 for k in range(5)]


def timeline(case):
    """Place the lead cycles and the case's cycles in its transient; return the stop time."""
    first = case.lead * PERIOD + OPENS
    case.rises = [first + k * PERIOD for k in range(len(case.offsets))]
    return first - OPENS + len(case.offsets) * PERIOD + TAIL


def edge_waves(setup, case):
    """PWL points of the reference and of the feedback with its open offsets early and late.

    The lead cycles take the case's first offset.
    """
    vdd = setup.vdd
    cycles = [(OPENS + k * PERIOD, case.offsets[0]) for k in range(case.lead)]
    cycles += list(zip(case.rises, case.offsets))
    reference = [(0.0, 0.0)]
    early, late = [(0.0, 0.0)], [(0.0, 0.0)]
    for rise, offset in cycles:
        fall = rise + PERIOD / 2
        # A corner at each window end puts a time point there, so that a window
        # integral needs no interpolation in the ringing of the held nodes.
        reference += [(rise - OPENS, 0.0), (rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0),
                      (rise - OPENS + PERIOD, 0.0)]
        # Both inputs fall together: only rising edges set the detector, and a shared edge costs fewer steps.
        for wave, shift in ((early, -STEP), (late, STEP)):
            moved = shift if offset is None else offset
            wave += [(rise + moved, 0.0), (rise + moved + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return reference, early, late


def stamp(time):
    """A time as every deck line writes it, so that a window end meets its PWL corner exactly."""
    return f"{time:.9e}"


def pwl(points):
    """A PWL source value from (time, level) points, repeated points dropped."""
    kept = []
    for time, level in points:
        time = float(stamp(time))
        if kept and time < kept[-1][0]:
            raise measure.MeasureError(f"PWL time runs back at {time:g} s")
        if not kept or (time, level) != kept[-1]:
            kept.append((time, level))
    return "pwl(" + " ".join(f"{stamp(time)} {level:g}" for time, level in kept) + ")"


def filter_nodes(setup):
    """Nodes of the loop filter's own capacitors, as the deck names them, and the sources that hold them."""
    try:
        nodes = netlist.capacitor_nodes(setup.netlist.read_text(), "filter")
    except netlist.NetlistError as error:
        raise measure.MeasureError(f"{setup.netlist}: {error}") from error
    if not {"cp", "vctrl"} <= nodes:
        raise measure.MeasureError("the filter has no capacitor on cp or vctrl")
    return {("" if node in ("cp", "vctrl") else "xfilter.") + node: f"vheld_{node}" for node in sorted(nodes)}


def detector_lines(setup, reference, early, late, code, frac=False):
    """Sources, the five cells and their loads, with the feedback early or late as the choice node says."""
    lines = ["Vsupply vdd 0 {vdd}",
             "",
             "* reference, and feedback early or late as the choice says, through a source resistance",
             f"Vref ref_source 0 {pwl(reference)}",
             "Rref ref_source ref 1k",
             f"Vearly early 0 {pwl(early)}",
             f"Vlate late 0 {pwl(late)}",
             "Vchoice choice 0 0",
             "Bfb fb_source 0 v = v(early) + v(choice) * (v(late) - v(early))",
             "Rfb fb_source fb 1k",
             "",
             "* normal mode, lock filter, follower on mid"]
    lines += [f"V{name} {name} 0 {{{level}*vdd}}" for name, level in STATIC.items()]
    lines += [f"Vd{k} d{k} 0 {bit * setup.vdd:g}" for k, bit in enumerate(code_bits(code))]
    lines += [f"Vfrac frac 0 {{{int(frac)}*vdd}}",
              "",
              "Xpfd ref fb m0 m1 up upb dn dnb near vdd 0 pfd",
              "Xpump up upb dn dnb frac d0 d1 d2 d3 d4 ipump cp vdd 0 pump",
              "Xfilter cp vctrl mid hold wide preset trim vdd 0 filter",
              "Xfollower mid tap0 tap1 hold ifollow vdd 0 follower",
              "Xbias ipump ifollow icorr vdd 0 bias",
              "Ncorrector_input icorr icorr 0 0 nmos_lvt l=20n nfin=4 $ copy of the corrector Nbias diode",
              "Cnear_load near 0 {0.5f*cap_scale} $ logic input on near"]
    nets = ["ref_source", "ref", "early", "late", "choice", "fb_source", "fb", *STATIC,
            *(f"d{k}" for k in range(5)), "frac", "up", "upb", "dn", "dnb", "near", "cp", "mid", "vctrl", "hold",
            "ipump", "ifollow", "icorr"]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in nets]
    return lines


def locked_circuit(setup, control, code, waves, held, frac=False):
    """Detector, pump, bias, filter and follower in the locked state, every filter capacitor held.

    waves holds the PWL points of the reference and the early and late
    feedback.
    """
    reference, early, late = waves

    # Shunt every node with 1 Tohm. With every filter node on a source, the
    # switches' internal nodes left the matrix singular at slow, 0.45 V and
    # code 31 once C3's switches were scaled up, and the operating point failed.
    # The shunts carry 0.5 pA, against the 0.25 nA of an attocoulomb a period.
    lines = [setup.includes(), f".option method=trap chgtol={CHARGE_TOLERANCE:g} rshunt=1e12"]
    lines += detector_lines(setup, reference, early, late, code, frac)
    # A free filter capacitor would carry any disturbance into the count for
    # tens of nanoseconds, through the switches that join it.
    lines += ["", "* hold every filter capacitor at the control voltage, so that its source takes the charge"]
    lines += [f"{source} {node} 0 {control:g}" for node, source in held.items()]
    return "\n".join(lines) + "\n"


def start_point(setup, control, code, seed, frac=False):
    """Node voltages of the locked circuit run from rest with quiet inputs, as a .nodeset line.

    The operating point of a run then starts from the settled bias and
    follower; without it Newton lost the point at the slow corner.
    """
    flat = [(0.0, 0.0), (1.0, 0.0)]
    held = filter_nodes(setup)
    circuit = f"pump bench rest at {control:g} V\n" + locked_circuit(setup, control, code, (flat,) * 3, held, frac)
    settle = netlist.alter_lines(netlist.offsets(devices(setup), setup.params["vt_sigma_fin"], seed))
    settle.append(f"tran {fit.SETTLE_STEP:g} {fit.SETTLE_TIME:.4e} 0 {fit.SETTLE_STEP:g} uic")
    stem = f"rest-{control:g}-{code}" + ("-frac" if frac else "")
    return fit.nodeset(setup, stem, circuit, "\n".join(settle))


def devices(setup):
    try:
        return netlist.instance_devices(setup.netlist.read_text(), INSTANCES)
    except netlist.NetlistError as error:
        raise measure.MeasureError(f"{setup.netlist}: {error}") from error


def pause(moment, latest, what, started, stop):
    """Nutmeg lines that run on to moment and stop there, or fail if the pause comes after latest."""
    lines = [f"stop when time > {stamp(moment)}",
             "resume" if started else f"tran 1p {stamp(stop)} 0 {MAX_STEP:g}",
             "delete all",
             "let now = time[length(time)-1]",
             f"if now gt {stamp(latest)}",
             f"  echo \"error: {what} paused late at $&now s\"",
             "end"]
    return lines


def detector_nodes(setup):
    """Nodes of the detector that hold its state between cycles, as the deck names them: its own, and near."""
    try:
        text = setup.netlist.read_text()
        body = netlist.subckt_body(text, "pfd")
    except netlist.NetlistError as error:
        raise measure.MeasureError(f"{setup.netlist}: {error}") from error
    ports = set(re.search(r"^\.subckt\s+pfd\s+(.*)$", text, re.IGNORECASE | re.MULTILINE).group(1).split())
    nodes = set()
    for line in body:
        fields = line.split("$")[0].split()
        if fields[0][0] in "Nn":
            nodes.update(fields[1:5])
        elif fields[0][0] in "Cc":
            nodes.update(fields[1:3])
    return ["near"] + [f"xpfd.{node}" for node in sorted(nodes - ports - {"0"})]


def hold_lines(nodes):
    """Sources that hold each node at its state source during the operating point alone, as .ic would.

    An .ic line serves every transient of a run, while each case needs the
    state of its own seed, which an alter of the state sources sets.
    """
    lines = []
    for k, node in enumerate(nodes):
        lines += [f"Vstate{k} state{k} 0 0",
                  f"Bstate{k} {node} 0 i = time > 0 ? 0 : {HOLD_CONDUCTANCE:g}*(v({node}) - v(state{k}))"]
    return lines


def state_lines(nodes, state):
    """Alter lines that set the state sources to a state, as {node: voltage}."""
    missing = set(nodes) - set(state)
    if missing:
        raise measure.MeasureError(f"the state has no value for {', '.join(sorted(missing))}")
    return [f"alter vstate{k} dc = {state[node]:.6g}" for k, node in enumerate(nodes)]


def run_deck(setup, cases, stem, start, states=None, capture=False):
    """One transient for each case, all in one ngspice run.

    Each transient starts from an operating point with the case's control
    voltage, code and threshold offsets, so the filter, the follower, the
    bias and the pump mirrors begin settled. A code change within a
    transient took 40 ns to settle at the fast corner, and new offsets set at
    a pause of a running transient left Newton unable to find the next point.
    A transient pauses after the first cycle of a case whose second offset is
    open, to take the side on which the charge crosses zero. The cases share
    one timeline, and start is the .nodeset line for their control voltage and code.

    With states, as {seed: state}, the operating point of each case holds
    the detector in its seed's state, as a cycle leaves it. With capture,
    each transient runs its lead cycles only and prints the detector's state
    where its first measured cycle would open.
    """
    stops = [timeline(case) for case in cases]
    if any((case.control, case.code, case.offsets, case.lead, case.frac)
           != (cases[0].control, cases[0].code, cases[0].offsets, cases[0].lead, cases[0].frac) for case in cases):
        raise measure.MeasureError(f"{stem}: the cases of one run need the same control voltage, code, "
                                   "offsets, lead cycles and sink")
    if capture and not cases[0].lead:
        raise measure.MeasureError(f"{stem}: a state is captured after a lead cycle")
    every = devices(setup)
    held = filter_nodes(setup)
    currents = " ".join(f"i({source})" for source in held.values())
    nodes = detector_nodes(setup)
    first = cases[0]
    lines = [f"pump bench {stem}, filter held at {first.control:g} V",
             locked_circuit(setup, first.control, first.code, edge_waves(setup, first), held, first.frac).rstrip(),
             start]
    if states is not None:
        lines += ["", "* start the detector as a cycle leaves it"] + hold_lines(nodes)
    saved = "".join(f" v({node})" for node in nodes) if capture else f" {currents}"
    lines += [".control", f"save v(ref) v(fb){saved}"]
    previous = None
    for index, (case, stop) in enumerate(zip(cases, stops)):
        lines += ["", f"* cp {case.control:g} V, seed {case.seed}, code {case.code}"]
        if previous is None or case.seed != previous.seed:
            lines += netlist.alter_lines(netlist.offsets(every, setup.params["vt_sigma_fin"], case.seed))
            if states is not None:
                lines += state_lines(nodes, states[case.seed])
        previous = case
        if capture:
            opens = case.rises[0] - OPENS
            lines += [f"tran 1p {stamp(opens + PAUSE_DELAY)} 0 {MAX_STEP:g}",
                      "* detector state where the first measured cycle would open"]
            lines += [f"meas tran state{index}_{k} find v({node}) at={stamp(opens)}" for k, node in enumerate(nodes)]
            lines.append("destroy all")
            continue
        started = False
        for position, offset in enumerate(case.offsets):
            if offset is not None:
                continue
            if position == 0:
                raise measure.MeasureError("the first offset of a case must be set")
            opens = case.rises[position - 1] - OPENS
            moment = opens + PERIOD + PAUSE_DELAY
            lines += pause(moment, case.rises[position] - 2 * STEP, f"seed {case.seed}, code {case.code}",
                           started, stop)
            started = True
            # Read the charge as a mean current: meas integ misread one window after a pause.
            lines.append("* the sign of the last cycle's charge gives the side of zero")
            lines += [f"meas tran current_{k} avg i({source}) from={stamp(opens)} to={stamp(opens + PERIOD)}"
                      for k, source in enumerate(held.values())]
            lines += ["if " + " + ".join(f"current_{k}" for k in range(len(held))) + " gt 0",
                      "  alter vchoice dc = 0",
                      "else",
                      "  alter vchoice dc = 1",
                      "end"]
        lines.append("resume" if started else f"tran 1p {stamp(stop)} 0 {MAX_STEP:g}")
        lines += [f"wrdata {stem}-{index}.txt v(ref) v(fb) {currents}", "destroy all"]
    lines += [".endc", ".end"]
    simulated = sum(case.rises[0] - OPENS + PAUSE_DELAY for case in cases) if capture else sum(stops)
    return "\n".join(lines) + "\n", simulated


def detector_states(setup, output, count):
    """The detector state printed for each of count cases with lead cycles, as {node: voltage}."""
    found = figures(output)
    nodes = detector_nodes(setup)
    try:
        return [{node: found[f"state{index}_{k}"] for k, node in enumerate(nodes)} for index in range(count)]
    except KeyError as error:
        raise measure.MeasureError(f"no detector state {error.args[0]} in the log") from error


def edge_offsets(time, signals, level, case):
    """Feedback edge minus reference edge at the detector inputs, one a cycle of the case."""
    references = measure.crossings(time, signals["ref"], level)
    feedbacks = measure.crossings(time, signals["fb"], level)
    found = []
    for rise, planned in zip(case.rises, case.offsets):
        reference = references[(references > rise) & (references < rise + PERIOD / 4)]
        if reference.size != 1:
            raise measure.MeasureError(f"cycle at {rise * 1e9:.3f} ns has {reference.size} reference edges")
        expected = 0.0 if planned is None else planned
        feedback = feedbacks[np.abs(feedbacks - reference[0] - expected) < PERIOD / 8]
        if feedback.size != 1:
            raise measure.MeasureError(f"cycle at {rise * 1e9:.3f} ns has {feedback.size} feedback edges")
        offset = feedback[0] - reference[0]
        candidates = (-STEP, STEP) if planned is None else (planned,)
        if min(abs(offset - candidate) for candidate in candidates) > OFFSET_TOLERANCE:
            raise measure.MeasureError(f"cycle at {rise * 1e9:.3f} ns: edges {offset * 1e12:.2f} ps apart, "
                                       f"planned {', '.join(f'{c * 1e12:.0f}' for c in candidates)} ps")
        found.append(offset)
    return np.array(found)


def analyse(setup, stem, cases):
    """Offsets, charges, quiet current and zero-charge offset of every case of a run.

    The quiet current is the current into the filter at the operating point,
    read over the two halves of the time before the first edge, which must
    agree within SETTLE_TOLERANCE of phase over a cycle at the case's pump
    current. In a case with a lead cycle, the lead cycle and the first
    measured cycle have the same offset, and their charges must agree within
    MEMORY_TOLERANCE, or the charge of a single cycle would not be that of the
    locked loop, whose every cycle is alike. phase_cases refuses a case that
    fails either.
    """
    held = filter_nodes(setup)
    results = []
    for index, case in enumerate(cases):
        time, signals = measure.read_wrdata(setup.folder / f"{stem}-{index}.txt", ["ref", "fb", *held])
        current = sum(signals[node] for node in held)
        offsets = edge_offsets(time, signals, setup.vdd / 2, case)
        charges = measure.window_charges(time, current, np.array(case.rises) - OPENS, PERIOD)
        zero = measure.zero_offset(offsets, charges)

        # check that the operating point is steady and that a cycle leaves no memory
        slope = np.diff(charges)[0] / np.diff(offsets)[0]
        # Take the mean over each exact half: a window end moved to the nearest
        # sample turns the steady sink current into a false drift.
        before = measure.window_mean(time, current, 0.0, OPENS / 2)
        quiet = measure.window_mean(time, current, OPENS / 2, OPENS)
        drift = abs(quiet - before) * PERIOD / slope
        memory = None
        if case.lead:
            lead = measure.window_charges(time, current, [case.rises[0] - OPENS - PERIOD], PERIOD)[0]
            memory = abs(charges[0] - lead) / slope
        results.append(Result(case, offsets, charges, quiet, zero, drift, memory))
    return results


def run(setup, cases, stem, start, states=None):
    """Run cases in one deck, from their seeds' detector states when given, and read them."""
    text, simulated = run_deck(setup, cases, stem, start, states)
    begun = cpu_seconds()
    setup.simulate_paused(stem, text)
    log(f"{stem}: {len(cases)} cases, {simulated * 1e9:.0f} ns in {cpu_seconds() - begun:.0f} CPU s")
    return analyse(setup, stem, cases), simulated


def capture_states(setup, seeds, start):
    """Detector state after a lead cycle for each seed, at one control voltage and code, as {seed: state}."""
    cases = [Case(CAPTURE_CONTROL, CAPTURE_CODE, seed, (0.0,), LEAD) for seed in seeds]
    text, simulated = run_deck(setup, cases, "capture", start, capture=True)
    begun = cpu_seconds()
    output = setup.simulate("capture", text)
    log(f"capture: {len(cases)} seeds, {simulated * 1e9:.0f} ns in {cpu_seconds() - begun:.0f} CPU s")
    return dict(zip(seeds, detector_states(setup, output, len(cases)))), simulated


def widened(result):
    """The case again, with both offsets beyond the side where its charge kept its sign."""
    case = result.case
    if np.all(result.charges > 0):
        low = min(result.offsets)
        offsets = (low - (WIDEN - 1) * STEP, low)
    else:
        high = max(result.offsets)
        offsets = (high, high + (WIDEN - 1) * STEP)
    return Case(case.control, case.code, case.seed, tuple(round(offset * 1e12) * 1e-12 for offset in offsets),
                case.lead)


def describe(result):
    case = result.case
    pairs = ", ".join(f"{charge * 1e18:.1f} aC at {offset * 1e12:+.2f} ps"
                      for offset, charge in zip(result.offsets, result.charges))
    zero = "not bracketed" if result.zero is None else f"{result.zero * 1e12:+.2f} ps"
    memory = "" if result.memory is None else f", after the lead cycle {result.memory * 1e12:.2f} ps"
    return (f"cp {case.control:.2f} V, code {case.code:2d}, seed {case.seed:2d}: zero charge {zero} "
            f"({pairs}), quiet {result.quiet * 1e9:+.3f} nA, drift {result.drift * 1e12:.2f} ps{memory}")


def start_check(trials, results):
    """Largest change of a trial case's zero-charge offset from its lead cycle to the forced start."""
    worst = 0.0
    for trial in trials:
        case = trial.case
        forced = [result for result in results
                  if (result.case.control, result.case.code, result.case.seed) == (case.control, case.code, case.seed)]
        if len(forced) != 1 or trial.zero is None or forced[0].zero is None:
            raise measure.MeasureError(f"no pair of zeros for the trial case {describe(trial)}")
        change = forced[0].zero - trial.zero
        log(f"trial cp {case.control:.2f} V, code {case.code}, seed {case.seed}: zero {trial.zero * 1e12:+.3f} ps "
            f"after a lead cycle, {forced[0].zero * 1e12:+.3f} ps from the forced start")
        worst = max(worst, abs(change))
    if worst > START_TOLERANCE:
        raise measure.MeasureError(f"the forced start moves a trial case's zero by {worst * 1e12:.3f} ps")
    return worst


def phase_cases(setup, state_start=False):
    """Every case at every control voltage, with the unbracketed ones run again once with wider offsets.

    Each case runs a lead cycle before the cycles it measures. With
    state_start, a case instead starts from the detector state that a lead
    cycle leaves, which depends on the seed alone (within 0.01 mV over the
    control voltages and codes at tt), and the trial cases run both ways and
    must agree within START_TOLERANCE. That start saves a third of the case
    time, but at fast it moved a trial's zero by 0.13 ps, as much as a change
    of the largest time step from 50 to 40 ps moves the lead-cycle start at
    code 0, so it is not the default.
    """
    log("offsets are feedback edge minus reference edge, positive when the feedback is late")
    starts = {(control, code): start_point(setup, control, code, SEEDS[0]) for control in CONTROLS for code in CODES}
    simulated, trials, states = 0.0, [], None
    if state_start:
        states, simulated = capture_states(setup, SEEDS, starts[CAPTURE_CONTROL, CAPTURE_CODE])
        for control, code, seed in TRIALS:
            found, stop = run(setup, [Case(control, code, seed, lead=LEAD)], f"trial-{control:g}-{code}-{seed}",
                              starts[control, code])
            trials += found
            simulated += stop
    results = []
    for control in CONTROLS:
        for code in CODES:
            cases = [Case(control, code, seed, lead=0 if state_start else LEAD) for seed in SEEDS]
            found, stop = run(setup, cases, f"cases-{control:g}-{code}", starts[control, code], states)
            results += found
            simulated += stop

    # run the unbracketed cases again, once
    every = trials + results
    again = [index for index, result in enumerate(every) if result.zero is None]
    for index in again:
        case = widened(every[index])
        found, stop = run(setup, [case], f"wide-{case.control:g}-{case.code}-{case.seed}-{case.lead}",
                          starts[case.control, case.code], None if case.lead else states)
        simulated += stop
        every[index] = found[0]
    trials, results = every[:len(trials)], every[len(trials):]
    for result in every:
        log(describe(result))
    missed = [result for result in every if result.zero is None]
    if missed:
        raise measure.MeasureError(f"{len(missed)} cases have no zero charge within "
                                   f"{WIDEN * STEP * 1e12:.0f} ps: " + "; ".join(describe(r) for r in missed))
    unsteady = [result for result in every if result.drift > SETTLE_TOLERANCE
                or (result.memory is not None and result.memory > MEMORY_TOLERANCE)]
    if unsteady:
        raise measure.MeasureError(f"{len(unsteady)} cases drift at the operating point or change from the lead "
                                   "cycle to the next: " + "; ".join(describe(r) for r in unsteady))
    return results, simulated, len(again), start_check(trials, results) if state_start else None


def spur_case(results, control):
    """Seed of the largest offset at the spur code, and its zero-charge offset at control, interpolated."""
    at_code = [result for result in results if result.case.code == SPUR_CODE]
    index, _ = measure.worst_deviation([result.zero for result in at_code], 0.0)
    seed = at_code[index].case.seed
    points = sorted((r.case.control, r.zero) for r in at_code if r.case.seed == seed)
    offset = float(np.interp(control, [v for v, _ in points], [z for _, z in points]))
    return seed, offset


def spur_deck(setup, band, control, seed, offset, code=SPUR_CODE, frac=False):
    """The locked detector and pump on the free filter, with the ring on vctrl and its loads.

    The five cells take the threshold offsets of seed. The ring and its loads
    are nominal, as on the runs that give the ring gain.
    """
    vdd = setup.vdd
    cycles = SPUR_SETTLE + SPUR_CYCLES
    stop = cycles * PERIOD + TAIL
    reference, feedback = [(0.0, 0.0)], [(0.0, 0.0)]
    for k in range(cycles + 1):
        rise = OPENS + k * PERIOD
        fall = rise + PERIOD / 2
        reference += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        feedback += [(rise + offset, 0.0), (rise + offset + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    presets = [f"v({node})={control:.5f}" for node in [*filter_nodes(setup), "mid", "hold"]]
    presets.append(oscillator.preset(setup, "xring"))
    # Shunt every node with 1 Tohm as the cases do, and go straight to gmin
    # stepping, because at fast and 0.32 V the internal nodes of the filter's
    # open switches leave the plain Newton operating point singular.
    lines = [f"pump bench spur, band {band}, code {code}, seed {seed}" + (", offset sink on" if frac else ""),
             setup.includes(),
             ".option method=trap rshunt=1e12 noopiter"]
    lines += detector_lines(setup, reference, feedback, feedback, code, frac)
    lines += ["",
              "* ring on vctrl, loaded as in the vco bench"]
    lines += [f"Vb{k} b{k} 0 {bit * vdd:g}" for k, bit in enumerate(oscillator.bits(band, 5))]
    lines += ["Xring vctrl b0 b1 b2 b3 b4 ring_out vdd 0 ring",
              "Xbuffer ring_out div dcc vdd 0 buffer",
              "Cdcc_load dcc 0 {1f*cap_scale} $ corrector input",
              "Xprescaler div mc prescaled vdd 0 prescaler",
              "Vmc mc 0 0",
              "Cprescaled_load prescaled 0 {0.5f*cap_scale} $ counter clock input"]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in
              [*(f"b{k}" for k in range(5)), "ring_out", "div", "dcc", "mc", "prescaled"]]
    lines += ["", "* preset the filter at the lock point and start the ring", ".ic " + " ".join(presets),
              start_point(setup, control, code, seed, frac), ".control"]
    lines += netlist.alter_lines(netlist.offsets(devices(setup), setup.params["vt_sigma_fin"], seed))
    lines += [f"tran 1p {stop:.6e} 0 {SPUR_STEP:g}",
              f"wrdata {spur_stem(frac)}.txt v(vctrl) v(ring_out) v(ref) v(fb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spur_stem(frac):
    return "spur-frac" if frac else "spur"


def spur_level(ripple, floor):
    """The ripple that the spur figure takes: the one found, or the floor where it is not above the floor."""
    return max(ripple, floor)


def spur_run(setup, lock, seed, offset, code=SPUR_CODE, frac=False):
    """Ripple of vctrl at 250 MHz in the spur deck and its floor, as (ripple, floor, ring frequency)."""
    band, control, _ = lock
    stem = spur_stem(frac)
    setup.simulate(stem, spur_deck(setup, band, control, seed, offset, code, frac))
    time, signals = measure.read_wrdata(setup.folder / f"{stem}.txt", ["vctrl", "ring", "ref", "fb"])
    start = SPUR_SETTLE * PERIOD
    stop = start + SPUR_CYCLES * PERIOD
    edges = measure.crossings(time, signals["ring"], setup.vdd / 2)
    ring = measure.frequency(edges[edges > start], first=0)
    if abs(ring * PERIOD / RATIO - 1) > RING_TOLERANCE:
        raise measure.MeasureError(f"the ring runs at {ring / 1e9:.3f} GHz in the {stem} run")
    ripple, floor = measure.reference_ripple(time, signals["vctrl"], 1 / PERIOD, start, stop, EMPTY, SPUR_DRIFT)
    return ripple, floor, ring


def spur(setup, results):
    """Reference spur from the 250 MHz ripple of vctrl at the lock point and the ring gain there, with its floor.

    The ripple is the tone that a fit with a quadratic drift finds at 250 MHz
    over the cycles after the first. The floor is the largest tone that the
    same fit finds at 375 and 625 MHz, where the run holds nothing but its
    numerical noise and the rest of its settling. The ripple is 0.15 uV
    against a floor of 0.055 uV at tt, and below the floor at slow and fast
    (0.22 against 0.34 uV, 0.12 against 0.13 uV), so the figure is the spur
    of the larger of the two and is no bound. At tt the ripple moved by up
    to 2.8 dB with the start of a three-cycle window, and by up to 0.1 uV
    when the time step was halved. Returns the figures, the lock point and
    the seed.
    """
    lock = oscillator.lock_point(setup, RATIO / PERIOD)
    band, control, gain = lock
    seed, offset = spur_case(results, control)
    log(f"spur run: code {SPUR_CODE}, seed {seed}, feedback {offset * 1e12:+.2f} ps")
    amplitude, floor, ring = spur_run(setup, lock, seed, offset)
    found = {"spur_dbc": measure.spur_dbc(spur_level(amplitude, floor), gain, 1 / PERIOD),
             "spur_floor_dbc": measure.spur_dbc(floor, gain, 1 / PERIOD),
             "ripple_uv": amplitude * 1e6, "ripple_floor_uv": floor * 1e6, "kv_ghz_v": gain / 1e9,
             "spur_band": band, "spur_control_v": control, "spur_seed": seed, "spur_offset_ps": offset * 1e12,
             "spur_ring_ghz": ring / 1e9}
    log(f"spur: ripple {amplitude * 1e6:.3f} uV at 250 MHz against a floor of {floor * 1e6:.3f} uV, "
        f"ring {ring / 1e9:.3f} GHz, {found['spur_dbc']:.1f} dBc against {found['spur_floor_dbc']:.1f} dBc")
    return found, lock, seed


def frac_offset(setup, control, code, seed):
    """Offset at which the charge into the held filter is zero with the sink on, at the code and seed.

    The up pulse alone varies with the offset, so the charge is linear in it
    and one pair of offsets around the sink's lead brackets the zero.
    """
    case = Case(control, code, seed, FRAC_OFFSETS, LEAD, frac=True)
    start = start_point(setup, control, code, seed, frac=True)
    (result,), _ = run(setup, [case], "frac-offset", start)
    log(describe(result))
    if result.zero is None:
        raise measure.MeasureError(f"no zero charge with the sink on: {describe(result)}")
    if result.drift > SETTLE_TOLERANCE or result.memory > MEMORY_TOLERANCE:
        raise measure.MeasureError(f"the case with the sink on is not steady: {describe(result)}")
    return result.zero


def frac_lock(setup, lock):
    """Band, DAC code, control voltage and ring gain of the loop at ratio 28, as calibration leaves it.

    The integer spur takes code 31, where ICP x KV is about 1.7 times what
    the trim gives, and that would overstate the spur in fractional mode,
    which runs at the trimmed code of the band. The lock point of the
    integer spur is reused when calibration picks the same band.
    """
    band, code, _ = jitter.calibrated_codes(setup)
    if band == lock[0]:
        return band, code, lock[1], lock[2]
    control, gain = jitter.lock_point(setup, band)
    return band, code, control, gain


def frac_spur(setup, lock, seed):
    """Reference spur with the offset sink on at the loop's operating point near 7 GHz, with the integer spur's seed."""
    band, code, control, gain = frac_lock(setup, lock)
    offset = frac_offset(setup, control, code, seed)
    log(f"spur run with the sink on: band {band}, code {code}, seed {seed}, feedback {offset * 1e12:+.2f} ps")
    amplitude, floor, ring = spur_run(setup, (band, control, gain), seed, offset, code, frac=True)
    found = {"frac_spur_ref_dbc": measure.spur_dbc(spur_level(amplitude, floor), gain, 1 / PERIOD),
             "frac_spur_floor_dbc": measure.spur_dbc(floor, gain, 1 / PERIOD),
             "frac_ripple_uv": amplitude * 1e6, "frac_ripple_floor_uv": floor * 1e6,
             "frac_spur_band": band, "frac_spur_code": code, "frac_control_v": control,
             "frac_kv_ghz_v": gain / 1e9, "frac_offset_ps": offset * 1e12, "frac_ring_ghz": ring / 1e9}
    log(f"spur with the sink on at the calibrated point of ratio 28 (band {band}, code {code}, "
        f"{control:.4f} V, {gain / 1e9:.2f} GHz/V): ripple {amplitude * 1e6:.3f} uV at 250 MHz against a floor of "
        f"{floor * 1e6:.3f} uV, {found['frac_spur_ref_dbc']:.1f} dBc")
    return found


def summary(results):
    """Figures of the phase cases: the worst offset and its case, pump currents and leakage."""
    zeros = [result.zero for result in results]
    index, worst = measure.worst_deviation(zeros, 0.0)
    slopes = {code: [abs(np.diff(r.charges)[0] / np.diff(r.offsets)[0]) for r in results if r.case.code == code]
              for code in CODES}
    _, leak = measure.worst_deviation([result.quiet for result in results], 0.0)
    case = results[index].case
    return {"phase_error_ps": abs(worst) * 1e12,
            "worst_offset_ps": worst * 1e12,
            "worst_seed": case.seed,
            "worst_code": case.code,
            "worst_control_v": case.control,
            "seeds": len({r.case.seed for r in results}),
            "cases": len(results),
            **{f"icp_code{code}_ua": float(np.mean(values)) * 1e6 for code, values in slopes.items()},
            "leak_na": leak * 1e9}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="development corner when run outside signoff")
    parser.add_argument("--state-start", action="store_true",
                        help="start each case from its seed's post-cycle detector state instead of a lead cycle")
    args = parser.parse_args()
    setup = Setup("pump", CELLS, args.corner)
    begun = cpu_seconds()
    try:
        # find every case's zero-charge offset, then the spur at the lock point
        results, simulated, widened_cases, start_change = phase_cases(setup, args.state_start)
        found = summary(results)
        cases_cpu = cpu_seconds() - begun
        figures_found, lock, seed = spur(setup, results)
        found.update(figures_found)
        spur_cpu = cpu_seconds() - begun - cases_cpu
        if setup.corner in FRAC_CORNERS:
            found.update(frac_spur(setup, lock, seed))
            found["frac_cpu_s"] = cpu_seconds() - begun - cases_cpu - spur_cpu
    except (SimulationError, measure.MeasureError, fit.FitError) as error:
        log(f"pump bench failed: {error}")
        return 1
    found["widened_cases"] = widened_cases
    if start_change is not None:
        found["start_check_ps"] = start_change * 1e12
    found["simulated_ns"] = simulated * 1e9
    found["cases_cpu_s"] = cases_cpu
    found["spur_cpu_s"] = spur_cpu
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
