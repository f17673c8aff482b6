"""Ring decks with static codes, and the pump's upper limit on vctrl."""
import numpy as np

from . import fit, measure, netlist
from .deck import log

CELLS = ["ring", "buffer", "prescaler", "counter"]
MAX_STEP = 1.25e-12
CONTROLS = [0.25, 0.30, 0.35, 0.40, 0.45]
ATTEMPTS = 3
PERIODS = 4
SKIP_START = 4
SKIP_STEP = 2
FIRST_PERIOD = 200e-12
CODE_SLOPE = 0.07
LEAD = 50e-12
EDGE = 10e-12
LEVEL_TOLERANCE = 1e-3

# pump's upper limit
LIMIT_CELLS = ["pump", "bias", "filter", "follower"]
LIMIT_CODE = 31
LIMIT_START = 0.45
LIMIT_RUN = 600e-9
LIMIT_STEP = 0.5e-9
LIMIT_PERIOD = 4e-9
LIMIT_RISE = 20e-6

# modulator stand-in
MODULUS_LOW = 11
MODULUS_HIGH = 31
LEAD_IN = 2
HOLD = 3
LAUNCH_PERIODS = 7
LAUNCH_EDGE = 20e-12
SAMPLE_DELAY = 1e-12


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def preset(setup, ring="xring"):
    """Initial condition that starts the ring in a uic run, as v(node)=value.

    The three stages are alike, so a noiseless run from a symmetric state
    can stay at the operating point. Node 1 starts at the supply.
    """
    return f"v({ring}.node1)={setup.vdd:g}"


def moduli_sequence(seed, held=()):
    """Seeded moduli: LEAD_IN of 11 to start the counter, then every modulus from 11 to 31 once, shuffled.

    31, 11, 31 stand back to back at a seeded place, so that both ends meet in
    both orders, and each modulus in held runs for HOLD periods, which gives it
    static straps after its first period.
    """
    rng = np.random.default_rng(seed)
    inner = [int(modulus) for modulus in rng.permutation(np.arange(MODULUS_LOW + 1, MODULUS_HIGH))]
    place = int(rng.integers(0, len(inner) + 1))
    body = inner[:place] + [MODULUS_HIGH, MODULUS_LOW, MODULUS_HIGH] + inner[place:]
    moduli = [MODULUS_LOW] * LEAD_IN
    for modulus in body:
        moduli += [modulus] * (HOLD if modulus in held else 1)
    return moduli


def modulator_states(moduli):
    """State file of the modulator stand-in: one state a modulus, each held until fb falls.

    Two more states keep the last modulus: the one after the last modulus's
    own period, and the last, which also raises done and stays.
    """
    lines = ["* state, p0 to p3, s0 and done, input, next state"]
    last = len(moduli) + 1
    for index in range(last + 1):
        modulus = moduli[min(index, len(moduli) - 1)]
        if not MODULUS_LOW <= modulus <= MODULUS_HIGH:
            raise measure.MeasureError(f"modulus {modulus} is outside {MODULUS_LOW} to {MODULUS_HIGH}")
        levels = " ".join(f"{bit}s" for bit in bits(modulus // 2, 4) + [modulus % 2, int(index == last)])
        following = min(index + 1, last)
        lines += [f"{index} {levels} {level} -> {following}" for level in (0, 1)]
    return "\n".join(lines) + "\n"


def launch_delay(f_ring):
    """Delay of the stand-in's step after fb falls, so that the straps cross half the supply LAUNCH_PERIODS ring periods later."""
    return LAUNCH_PERIODS / f_ring - 2 * SAMPLE_DELAY - LAUNCH_EDGE / 2


def modulator(setup, states, delay):
    """Straps driven from a state file, one step delay after each falling fb edge, as the modulator launches P and S.

    done rises one falling fb edge after the last modulus has had its period.
    """
    half = setup.vdd / 2
    return ["* sample fb and ground",
            "Amodulator_sample [fb 0] [fb_digital low_digital] modulator_sample",
            f".model modulator_sample adc_bridge(in_low={half:g} in_high={half:g} "
            f"rise_delay={SAMPLE_DELAY:g} fall_delay={SAMPLE_DELAY:g})",
            "Amodulator_invert fb_digital fb_fall modulator_invert",
            f".model modulator_invert d_inverter(rise_delay={SAMPLE_DELAY:g} fall_delay={SAMPLE_DELAY:g})",
            "",
            "* step the moduli on falling fb edges",
            "* Launch late, one ring period before fb rises again at modulus 11. The logic's",
            "* straps are timed to settle within eight ring periods of the fall, and the",
            "* counter must divide right with straps that arrive that late.",
            "Amodulator_step [low_digital] fb_fall low_digital "
            "[p0_digital p1_digital p2_digital p3_digital s0_digital done_digital] modulator_step",
            f".model modulator_step d_state(clk_delay={delay:.4g} reset_delay={delay:.4g} "
            f'state_file="{states}" reset_state=0)',
            "Amodulator_drive [p0_digital p1_digital p2_digital p3_digital s0_digital done_digital] "
            "[p0 p1 p2 p3 s0 done] modulator_drive",
            f".model modulator_drive dac_bridge(out_low=0 out_high={setup.vdd:g} out_undef={half:g} "
            f"t_rise={LAUNCH_EDGE:g} t_fall={LAUNCH_EDGE:g})"]


def fixture(setup, band, control, prescaler=True, ring_supply=False, states=None, f_ring=None):
    """Deck body: the ring loaded by the buffer and the prescaler, and the counter when states are given.

    Without states the prescaler divides by 2 into a load like the counter's clock input.
    Without the prescaler, div carries a capacitor like the prescaler's clock input, which
    the ring itself does not see. With states, the modulator stand-in steps the straps
    through that state file LAUNCH_PERIODS periods of f_ring after each falling fb edge.
    With ring_supply the ring alone draws from its own source, Vring_supply on ring_vdd,
    so that its power can be read. The ring starts from its preset.
    """
    lines = [setup.includes(), ".option method=trap", "Vsupply vdd 0 {vdd}"]
    if ring_supply:
        lines.append("Vring_supply ring_vdd 0 {vdd}")
    lines.append(f"Vctrl vctrl 0 pwl(0 {control} 1 {control})")
    lines += [f"Vb{k} b{k} 0 {bit * setup.vdd:g}" for k, bit in enumerate(bits(band, 5))]
    lines += [f"Xring vctrl b0 b1 b2 b3 b4 ring_out {'ring_vdd' if ring_supply else 'vdd'} 0 ring",
              "Xbuffer ring_out div dcc vdd 0 buffer",
              "* load dcc as the corrector input does",
              "Cdcc_load dcc 0 {1f*cap_scale}"]
    nets = ["vctrl", "ring_out", "div", "dcc"]
    if not prescaler:
        lines += ["* load div as the prescaler clock input does",
                  "Cdiv_load div 0 {1.5f*cap_scale}"]
    elif states is None:
        lines += ["Xprescaler div mc prescaled vdd 0 prescaler",
                  "Vmc mc 0 0", "Cprescaled_load prescaled 0 {0.5f*cap_scale}"]
        nets += ["mc", "prescaled"]
    else:
        lines += ["Xprescaler div mc prescaled vdd 0 prescaler"]
        lines += modulator(setup, states, launch_delay(f_ring))
        lines += ["Xcounter prescaled p0 p1 p2 p3 s0 mc fb vdd 0 counter",
                  "* load fb as the pfd input does",
                  "Cfb_load fb 0 {0.5f*cap_scale}"]
        nets += ["mc", "prescaled", "fb", "done"]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in nets]
    lines += [f".ic {preset(setup)}"]
    return "\n".join(lines) + "\n"


def estimate(band):
    """Generous ring period of a band at 0.25 V, for the first run of a sweep."""
    return FIRST_PERIOD * (1 + CODE_SLOPE * band)


def sweep_deck(setup, stem, bands, controls, prescaler, stretch, steps=None):
    """One ngspice run: each band in one transient, with vctrl stepped through the controls.

    Each band's segments are timed from the periods measured on the band before,
    scaled by the code, so the run needs no estimate of the corner. With steps,
    a band's largest time step is its shortest period over steps, but never
    below MAX_STEP, once a band before it has been measured.
    """
    half = setup.vdd / 2
    first = bands[0]
    lines = [f"vco band sweep {stem}", fixture(setup, first, controls[0], prescaler=prescaler).rstrip(),
             ".control"]

    # start every segment from a generous period
    for k in range(len(controls)):
        lines.append(f"let period{k} = {estimate(first):.4e}")
    lines.append("let measured = 0")
    previous = first
    for band in bands:
        lines += ["", f"* band {band}"]
        for k, bit in enumerate(bits(band, 5)):
            lines.append(f"alter vb{k} {bit * setup.vdd:g}")
        scale = (1 + CODE_SLOPE * band) / (1 + CODE_SLOPE * previous)
        previous = band
        wave = []
        for k, control in enumerate(controls):
            skip = SKIP_START if k == 0 else SKIP_STEP
            lines.append(f"let period{k} = period{k}*{scale * stretch:.5f}")
            if k == 0:
                lines.append("let begin0 = 0")
                lines.append(f"let end0 = {LEAD:.3e} + {skip + PERIODS + 2}*period0")
            else:
                lines.append(f"let begin{k} = end{k - 1} + {EDGE:.3e}")
                lines.append(f"let end{k} = begin{k} + {skip + PERIODS + 2}*period{k}")
            wave += [f"$&begin{k}", f"{control:g}", f"$&end{k}", f"{control:g}"]
        last = len(controls) - 1
        lines.append(f"alter @vctrl[pwl] = [ {' '.join(wave)} ]")
        if steps is None:
            lines.append(f"tran 1p $&end{last} 0 {MAX_STEP:g} uic")
        else:
            # take the step from the shortest period, as measured and scaled
            lines += [f"let step = {MAX_STEP:g}",
                      "let shortest = period0"]
            for k in range(1, len(controls)):
                lines += [f"if period{k} lt shortest", f"  let shortest = period{k}", "end"]
            lines += ["if measured gt 0",
                      f"  if shortest/{stretch * steps:g} gt step",
                      f"    let step = shortest/{stretch * steps:g}",
                      "  end",
                      "end",
                      f"tran 1p $&end{last} 0 $&step uic"]
        lines.append(f"wrdata {stem}_band{band}.txt v(div) v(vctrl) i(vsupply)")

        # time the next band from this one, or keep the old period if a measurement fails
        lines.append("let measured = 1")
        for k in range(len(controls)):
            skip = SKIP_START if k == 0 else SKIP_STEP
            lines += [f"let first{k} = 0", f"let last{k} = 0",
                      f"meas tran first{k} when v(div)={half:g} rise={skip + 1} td=$&begin{k} > /dev/null",
                      f"meas tran last{k} when v(div)={half:g} rise={skip + 1 + PERIODS} td=$&begin{k} > /dev/null",
                      f"if last{k} gt first{k}",
                      f"  let period{k} = (last{k} - first{k})/{PERIODS}",
                      "else",
                      "  let measured = 0",
                      "end"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_band(setup, path, controls):
    """Frequency and supply power at each control of one band's stepped run, or None for a short segment."""
    time, signals = measure.read_wrdata(path, ["div", "vctrl", "supply"])
    edges = measure.crossings(time, signals["div"], setup.vdd / 2)
    curve, power = [], []
    for k, control in enumerate(controls):
        inside = np.nonzero(np.abs(signals["vctrl"] - control) < LEVEL_TOLERANCE)[0]
        if inside.size == 0:
            raise measure.MeasureError(f"{path.name}: vctrl never reaches {control} V")
        begin, end = time[inside[0]], time[inside[-1]]
        skip = SKIP_START if k == 0 else SKIP_STEP
        held = edges[(edges > begin) & (edges <= end)][skip:]
        if held.size < PERIODS + 1:
            return None

        # average an even number of periods: the divide-by-2 load alternates them
        held = held[-(PERIODS + 1):]
        curve.append((control, measure.frequency(held, first=0)))
        power.append(measure.mean_power(time, signals["supply"], setup.vdd, held[0], held[-1]))
    return curve, power


def sweep(setup, bands, controls, stem="sweep", prescaler=True, steps=None):
    """Frequency and supply power of each band at each control voltage, one transient a band.

    Returns {band: (curve, power)}. A band whose run is too short for its
    segments is run again, twice as long, a bounded number of times. steps
    sets the time steps a period, as sweep_deck takes it.
    """
    bands = list(bands)
    found = {}
    stretch = 1.0
    for attempt in range(ATTEMPTS):
        missing = [band for band in bands if band not in found]
        if not missing:
            break
        name = stem if attempt == 0 else f"{stem}_retry{attempt}"
        setup.simulate(name, sweep_deck(setup, name, missing, controls, prescaler, stretch, steps))
        for band in missing:
            result = read_band(setup, setup.folder / f"{name}_band{band}.txt", controls)
            if result is not None:
                found[band] = result
        stretch *= 2
    short = [band for band in bands if band not in found]
    if short:
        raise measure.MeasureError(f"bands {short}: fewer than {PERIODS} periods at a control voltage")
    for band in bands:
        curve = found[band][0]
        log(f"band {band:2d}: " + " ".join(f"{v:.2f} V {f / 1e9:.2f}" for v, f in curve) + " GHz")
    return {band: found[band] for band in bands}


def band_curve(setup, band, controls):
    """Frequency and supply power of one band at each control voltage, in one ngspice run.

    The run starts from zero (uic) with node 1 of the ring preset, as at power-up,
    which spares the operating point of the dynamic prescaler.
    """
    return sweep(setup, [band], controls, stem=f"band{band}")[band]


def lock_point(setup, target, centre=0.35, controls=(0.25, 0.35, 0.45), span=0.02):
    """Band whose control voltage for target lies nearest centre, that voltage, and the ring gain there.

    The fastest band gives a first guess of the code from the band law of the
    vco sweep; the codes around it are swept over the control range.
    """
    top, _ = band_curve(setup, 0, [centre])
    guess = round((top[0][1] / target - 1) / CODE_SLOPE)
    bands = [band for band in range(guess - 1, guess + 2) if 0 <= band <= 31] or [0]
    swept = sweep(setup, bands, list(controls), stem="lock-bands")
    found = {}
    for band, (curve, _) in swept.items():
        try:
            found[band] = measure.solve_control(curve, target)
        except measure.MeasureError:
            continue
    if not found:
        raise measure.MeasureError(f"bands {bands} do not reach {target / 1e9:g} GHz from "
                                   f"{controls[0]:g} to {controls[-1]:g} V")
    band = min(found, key=lambda code: abs(found[code] - centre))
    control = found[band]
    around, _ = band_curve(setup, band, [control - span, control + span])
    gain = (around[1][1] - around[0][1]) / (around[1][0] - around[0][0])
    if not gain > 0:
        raise measure.MeasureError(f"band {band} does not rise with vctrl at {control:.4f} V")
    log(f"lock point: band {band} at {control:.4f} V, ring gain {gain / 1e9:.2f} GHz/V")
    return band, control, gain


def gate_load(run, cell, port, net):
    """Copies of a cell's devices whose gate is port, on net, each with its channel on its own rail."""
    try:
        body = netlist.subckt_body(run.netlist.read_text(), cell)
    except netlist.NetlistError as error:
        raise measure.MeasureError(f"{run.netlist}: {error}") from error
    lines = []
    for line in body:
        fields = line.split("$")[0].split()
        if fields[0][0] in "Nn" and fields[2] == port:
            rail = "vdd" if fields[5].startswith("pmos") else "0"
            lines.append(f"N{fields[0][1:]}_copy {rail} {net} {rail} {rail} {' '.join(fields[5:])} "
                         f"$ copy of the {cell} {fields[0]}, its gate on {port}")
    if not lines:
        raise measure.MeasureError(f"no {cell} device has its gate on {port}")
    return lines


def limit_nodes(run):
    """Filter nodes preset at the start of the limit run: its capacitors, mid and hold."""
    try:
        nodes = netlist.capacitor_nodes(run.netlist.read_text(), "filter")
    except netlist.NetlistError as error:
        raise measure.MeasureError(f"{run.netlist}: {error}") from error
    return [("" if node in ("cp", "vctrl") else "xfilter.") + node for node in sorted(nodes)] + ["mid", "hold"]


def limit_circuit(run):
    """Pump with up held at code 31 on the filter in its wide state, the follower and the ring's gates."""
    lines = [f"pump upper limit, code {LIMIT_CODE}", run.includes().rstrip(), ".option method=trap",
             "Vsupply vdd 0 {vdd}",
             "",
             "* up held as with no feedback edges, wide filter as in acquisition, follower on mid",
             "Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             "Vwide wide 0 {vdd}", "Vpreset preset 0 0", "Vtrim trim 0 0", "Vtap0 tap0 0 0", "Vtap1 tap1 0 0"]
    lines += [f"Vd{k} d{k} 0 {bit * run.vdd:g}" for k, bit in enumerate(bits(LIMIT_CODE, 5))]
    lines += ["",
              "Xpump up upb dn dnb 0 d0 d1 d2 d3 d4 ipump cp vdd 0 pump",
              "Xfilter cp vctrl mid hold wide preset trim vdd 0 filter",
              "Xfollower mid tap0 tap1 hold ifollow vdd 0 follower",
              "Xbias ipump ifollow icorr vdd 0 bias",
              "Ncorrector_input icorr icorr 0 0 nmos_lvt l=20n nfin=4 $ copy of the corrector Nbias diode",
              "",
              "* ring gates on vctrl"]
    lines += gate_load(run, "ring", "vctrl", "vctrl")
    nets = ["up", "upb", "dn", "dnb", "wide", "preset", "trim", "tap0", "tap1", *(f"d{k}" for k in range(5)),
            "cp", "vctrl", "mid", "hold", "ipump", "ifollow", "icorr"]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in nets]
    lines.append(".ic " + " ".join(f"v({node})={LIMIT_START:g}" for node in limit_nodes(run)))
    return "\n".join(lines) + "\n"


def pump_limit(run):
    """Highest control voltage the pump reaches, up held at code 31, where vctrl stops rising.

    run is a bench setup or a fit condition. The filter starts at the top of
    the control range and the run is doubled until vctrl rises by less than
    LIMIT_RISE over the last reference period.
    """
    circuit = limit_circuit(run)
    try:
        start = fit.nodeset(run, "limit", circuit)
    except fit.FitError as error:
        raise measure.MeasureError(str(error)) from error
    stop = LIMIT_RUN
    for _ in range(ATTEMPTS):
        run.simulate("limit", f"{circuit}{start}\n.control\n"
                     f"tran {LIMIT_STEP:g} {stop:.4e} 0 {LIMIT_STEP:g}\n"
                     f"wrdata {run.stem('limit')}.txt v(vctrl) v(cp)\n.endc\n.end\n")
        time, signals = measure.read_wrdata(run.folder / f"{run.stem('limit')}.txt", ["vctrl", "cp"])
        highest, rise = measure.last_rise(time, signals["vctrl"], LIMIT_PERIOD)
        log(f"pump limit: vctrl {highest:.5f} V after {stop * 1e9:.0f} ns, "
            f"{rise * 1e6:.2f} uV in the last reference period")
        if rise <= LIMIT_RISE:
            return highest
        stop *= 2
    raise measure.MeasureError(f"vctrl still rises by {rise * 1e6:.1f} uV a reference period after "
                               f"{stop / 2 * 1e9:.0f} ns")
