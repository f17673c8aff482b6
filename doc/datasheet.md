# INGRA datasheet

INGRA is an integer-N charge-pump PLL for the ASAP7 predictive FinFET kit. It multiplies a 250 MHz reference by N = 14 to 28 and delivers 3.5 to 7.0 GHz to a clock spine through a duty-cycle corrector. The ring oscillator is tuned coarsely by a 5-bit band array and finely by the control voltage, so that the loop always works in the middle of the control range, where the ring gain is nearly constant. The loop filter is second order with a tripled resistor during acquisition and third order in lock, and a class AB follower holds the idle capacitors at the control voltage, so that the change of filter leaves the loop where it was.

This is a pre-layout design. Every figure below comes from a schematic simulation in ngspice 45 with the kit's BSIM-CMG models, an estimated load of 0.15 fF on every local net, and the corner's spread of resistors and capacitors. No figure comes from the loop model yet, because the model is not built.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 0.7 V ± 5% |
| Junction temperature | −40 to 125 °C |
| Reference | 250 MHz, square, through a 1 kΩ source resistance in the benches |
| Ratio | 14 to 28 (N = 2P + S) |
| Spine load | 20 fF |

The corners are typical (tt, 0.70 V, 25 °C), slow (ss, 0.665 V, 125 °C, resistors +20%, capacitors +10%) and fast (ff, 0.735 V, −40 °C, resistors −20%, capacitors −10%).

## Pins

The analog core is `.subckt pll` in `spice/pll.sp`. The loop logic (`rtl/`) drives its digital inputs on falling reference edges.

| Pin | Direction | Function |
|---|---|---|
| `ref` | in | 250 MHz reference |
| `fb` | out | Divided feedback clock, to the logic's lock detector |
| `near` | out | PFD flag, high when the last reference and feedback edges were close |
| `vctrl` | out | Control voltage, for observation only |
| `spine` | out | Corrected clock to the spine |
| `b4` to `b0` | in | Band code, 0 is the fastest band |
| `d4` to `d0` | in | Pump DAC code, ICP = Iu (2.82 + code) |
| `p3` to `p0`, `s0` | in | Divider setting, N = 2P + S |
| `m1`, `m0` | in | PFD mode: 00 off, 01 normal, 10 up held, 11 down held |
| `wide`, `preset`, `trim` | in | Filter state |
| `tap1`, `tap0` | in | Follower input: 00 vctrl, 01 3/7, 10 1/2, 11 4/7 of the supply |
| `vdd`, `vss` | supply | 0.7 V and ground |

The logic's ports, states and registers are listed in `rtl/README.md`.

## Use

Hold `rst_n` low over at least one falling reference edge with the straps set, and release it away from a falling edge. With the override strap set, the logic enters Acquire at once with the strapped RATIO, BAND and DAC codes in the wide filter, and declares lock after two equal 8-cycle windows with `near` high. The filter then changes to the lock state. A write to RATIO, BAND or DAC returns the loop to Acquire. The start-up sequencer, which chooses the band and trims the pump by itself, is not built yet, so today you must strap a band whose frequency at 0.35 V is near the target.

## Performance

The loop and oscillator figures come from the two sign-off benches at each corner, and are the ones in the README's results table (vco bench as `make tuning` and `python3 bench/vco.py --corner slow|fast`, loop bench as `make lock` and `python3 bench/loop.py --corner slow|fast`, schematic, 2026-12-20). The block figures come from the block benches at the typical corner, run as `bench/blockrun bench/blocks/BLOCK.sp tt` on the same day, also schematic.

| Parameter | tt | slow | fast | Source |
|---|---|---|---|---|
| Ring range, 0.25 to 0.45 V, all bands | 2.08 to 12.31 GHz | 1.40 to 8.65 GHz | 3.19 to 17.11 GHz | vco bench |
| Fewest bands reaching any output frequency | 5 | 3 | 4 | vco bench |
| Divider top frequency tested, no wrong period | 12.78 GHz | 8.74 GHz | 18.22 GHz | vco bench |
| Lock cycle after a 200 ps phase step, ratio 28 | 19 | 19 | 19 | loop bench |
| Control-voltage step at the filter switch | 0.21 mV | 0.38 mV | 0.25 mV | loop bench |
| Supply power at 7 GHz | 0.98 mW | 0.72 mW | 1.37 mW | loop bench |
| Ring gain at 7 GHz (band 6) | 12.0 GHz/V | | | ring block bench |
| Ring power at 7 GHz | 0.66 mW | | | ring block bench |
| Largest and smallest band step | 9.3%, 2.5% | | | ring block bench |
| Band 6 drift at 0.35 V: −40 °C, 125 °C | +6.4%, −4.2% | | | ring block bench |
| Band 6 drift at 0.35 V: 0.665 V, 0.735 V | −5.6%, +4.8% | | | ring block bench |
| Pump current at codes 0, 16 and 31 | 5.0, 35.5, 63.8 µA | | | pump block bench |
| Pump up/down mismatch, nominal and worst of the seeds | 2.0%, 9.6% | | | pump block bench |
| PFD reset pulse, up and down | 25.9, 26.3 ps | | | PFD block bench |
| Static phase error at DAC codes 0 and 31, no mismatch | 12.8, 4.2 ps | | | PFD block bench |
| `near` window, feedback early and late | −116, +44 ps | | | PFD block bench |
| Bias current per output | 10.08 µA | | | bias block bench |
| Filter leakage, lock and wide states | 0.97, 1.74 nA | | | filter block bench |
| Spine duty, worst of 3.5 and 7 GHz with 40 and 60% input | 50% ± 0.10% | | | corrector block bench |
| Corrector power at 7 GHz | 0.13 mW | | | corrector block bench |

No figure of this release comes from the loop model, and jitter has not been estimated.

## Limits of this release

The rows of the specification that are not met yet, and the parts that are not built yet, are listed with their reasons in `signoff/pending`. The ones that a user notices first:

- There is no automatic band search or pump trim, so the codes come from the straps or the registers.
- Phase margin, relock time and bandwidth come from the loop model, which is not built.
- Jitter is not estimated yet.
- A band chosen at one temperature can leave too little tuning room after a large temperature change (design review, second review, case 3).
