"""Ring, buffer and dividers with static codes, as the vco and loop benches run them."""
from . import measure
from .deck import log

CELLS = ["ring", "buffer", "prescaler", "counter"]
MAX_STEP = 1.25e-12
CONTROLS = [0.25, 0.30, 0.35, 0.40, 0.45]
ATTEMPTS = 3
MIN_EDGES = 5


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def fixture(setup, band, control, ratio=None):
    """Deck body: the ring loaded by the buffer and the prescaler, and the counter when a ratio is given.

    Without a ratio the prescaler divides by 2 into a load like the counter's clock input.
    """
    lines = [setup.includes(), ".option method=trap", "Vsupply vdd 0 {vdd}",
             f"Vctrl vctrl 0 {control}"]
    lines += [f"Vb{k} b{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(bits(band, 5))]
    lines += ["Xring vctrl b0 b1 b2 b3 b4 ring_out vdd 0 ring",
              "Xbuffer ring_out div dcc vdd 0 buffer",
              "Xprescaler div mc prescaled vdd 0 prescaler",
              "* load dcc as the corrector input does",
              "Cdcc_load dcc 0 {1f*cap_scale}"]
    nets = ["vctrl", "ring_out", "div", "dcc", "mc", "prescaled"]
    if ratio is None:
        lines += ["Vmc mc 0 0", "Cprescaled_load prescaled 0 {0.5f*cap_scale}"]
    else:
        prescale, swallow = divmod(ratio, 2)
        lines += [f"Vp{k} p{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(bits(prescale, 4))]
        lines += [f"Vs0 s0 0 {{{swallow}*vdd}}",
                  "Xcounter prescaled p0 p1 p2 p3 s0 mc fb vdd 0 counter",
                  "* load fb as the pfd input does",
                  "Cfb_load fb 0 {0.5f*cap_scale}"]
        nets.append("fb")
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in nets]
    return "\n".join(lines) + "\n"


def band_curve(setup, band, controls, first_stop=3e-9, cycles=8):
    """Frequency and supply power of one band at each control voltage, in one ngspice run.

    Each run starts from zero, as at power-up (uic), which spares the operating
    point of the dynamic prescaler. The first control voltage should be the
    lowest, since its frequency sets the length of the runs after it.
    """
    curve, power = [], []
    stop = first_stop
    for index, control in enumerate(controls):
        name = f"band{band}_{index}"

        # lengthen the run for a slow band, a bounded number of times
        for attempt in range(ATTEMPTS):
            deck = (f"band {band} at {control} V\n{fixture(setup, band, control)}.control\n"
                    f"tran 1p {stop:.4e} 0 {MAX_STEP:g} uic\nwrdata {name}.txt v(div) i(vsupply)\n.endc\n.end\n")
            setup.simulate(name, deck)
            time, signals = measure.read_wrdata(setup.folder / f"{name}.txt", ["div", "supply"])
            edges = measure.crossings(time, signals["div"], setup.vdd / 2)[3:]
            if edges.size >= MIN_EDGES or attempt == ATTEMPTS - 1:
                break
            stop *= 2
        f = measure.frequency(edges, first=0)
        curve.append((control, f))
        power.append(measure.mean_power(time, signals["supply"], setup.vdd, edges[0], edges[-1]))
        stop = 0.6e-9 + cycles / f
    log(f"band {band:2d}: " + " ".join(f"{v:.2f} V {f / 1e9:.2f}" for v, f in curve) + " GHz")
    return curve, power
