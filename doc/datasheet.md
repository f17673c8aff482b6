# INGRA datasheet

INGRA is an integer-N charge-pump PLL for the ASAP7 predictive FinFET kit. It multiplies a 250 MHz reference by N = 14 to 28 and delivers 3.5 to 7.0 GHz to a clock spine through a duty-cycle corrector. The ring oscillator is tuned coarsely by a 5-bit band array and finely by the control voltage. At start-up the logic picks, for every ratio, the band whose frequency at mid-supply is nearest the target, and trims the pump current so that the loop gain ICP·R·KV/N is the same at every ratio and corner. A ratio change then relocks from the stored codes in well under a microsecond. The loop filter is second order with a tripled resistor during acquisition and third order in lock, and a class AB follower holds the idle capacitors at the junction of the two resistors, so that the change of filter leaves the control voltage where it was.

This is a pre-layout design. Each figure below says whether it comes from a schematic simulation in ngspice 45 with the kit's BSIM-CMG models (an estimated load of 0.15 fF on every local net and the corner's spread of resistors and capacitors) or from the SystemVerilog loop model, whose block parameters are fitted to short schematic benches at the same corner.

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
| `fb` | out | Divided feedback clock, to the logic's lock detector and counters |
| `near` | out | PFD flag, high when the last reference and feedback edges were close |
| `vctrl` | out | Control voltage, for observation only |
| `spine` | out | Corrected clock to the spine |
| `b4` to `b0` | in | Band code, 0 is the fastest band |
| `d4` to `d0` | in | Pump DAC code, ICP = Iu (2.82 + code) |
| `p3` to `p0`, `s0` | in | Divider setting, N = 2P + S |
| `m1`, `m0` | in | PFD mode: 00 off, 01 normal, 10 up held, 11 down held |
| `wide`, `preset`, `trim` | in | Filter state |
| `tap1`, `tap0` | in | Follower input: 00 the junction of R and R2a, 01 3/7, 10 1/2, 11 4/7 of the supply |
| `vdd`, `vss` | supply | 0.7 V and ground |

The logic's ports, states, registers and timing are listed in `rtl/README.md`.

## Use

Hold `rst_n` low over at least one falling reference edge with the straps set, and release it away from a falling edge. Every output of the logic is defined from the moment reset is asserted.

After release the logic waits 2 µs for the bias, then calibrates ratios 14 to 28 in turn. For each ratio it holds the control voltage at half the supply, finds the band by a binary search over 256-cycle counts of `fb` and keeps the neighbouring band if its count is nearer 256, and then trims the pump: it holds the pump up and then down at code 8 with the C1 side of R at half the supply, counts `fb` over 1024 cycles each way, and stores the code that brings the difference to its typical value. A whole pass takes 209.7 µs at tt (model). STATUS.calibrated then rises, and the loop acquires the ratio in RATIO: it loads the stored codes, presets the control voltage for 100 ns, releases into the wide filter and switches to the lock filter when the detector declares lock.

Write RATIO to change the frequency. The loop relocks from the stored codes. A ratio that no band reaches, or that does not lock within 4 µs and again after one band re-search, is marked failed: STATUS.failed is set and the pump is held off until you write another ratio. Write CTRL.recalibrate after a large change of supply or temperature if you want the codes taken again, and clear CTRL.enable to stop the loop.

With the override strap set, the logic enters Acquire at once with the strapped RATIO, BAND and DAC codes in the wide filter, with no wait and no preset. This is the bring-up path and the way the transistor loop run starts.

## Performance

The rows of the specification, with their runs, are in the results table of `README.md`. The figures below add what a user of the clock generator needs beyond them. All were run on 2026-12-20 and 2026-12-21.

| Parameter | tt | slow | fast | Source |
|---|---|---|---|---|
| Ring range, 0.25 to 0.45 V, all bands | 2.20 to 10.04 GHz | 1.65 to 7.83 GHz | 3.08 to 12.70 GHz | schematic, `python3 bench/vco.py --corner C` |
| Largest band step within 3.5 to 7.0 GHz | 5.1% | 5.8% | 4.3% | schematic, same runs |
| Ring gain at 5.25 GHz | 16.1 GHz/V | | | schematic, ring block bench (`bench/blockrun bench/blocks/ring.sp tt`) |
| Tuning room from the tap, worst band and tap, up and down | 22.3%, 25.8% | 18.4%, 23.0% | 24.9%, 27.8% | schematic, ring block bench at each corner |
| Ring drift at 0.35 V: −40 °C, 125 °C, 0.665 V, 0.735 V | +3.3%, −0.6%, −3.0%, +2.8% | | | schematic, ring block bench at tt moved by CORNER_TEMP and CORNER_VDD |
| Ring power at 7 GHz | 0.92 mW | 0.70 mW | 1.37 mW | schematic, ring block bench |
| Bias current times R, −40 to 125 °C, largest over smallest | 1.0076 | 1.0084 | 1.0080 | schematic, `bench/blockrun bench/blocks/bias.sp C` |
| Pump unit current Iu | 1.90 µA | 1.62 µA | 2.38 µA | schematic, fit of the model bench |
| PFD reset pulse | 25.4 ps | 33.2 ps | 20.6 ps | schematic, fit of the model bench |
| `near` window, feedback early and late | 114, 42 ps | 158, 62 ps | 90, 30 ps | schematic, fit of the model bench |
| Supply power at 7 GHz, all blocks | 1.35 mW | 1.07 mW | 2.01 mW | schematic, loop bench |
| Static phase error, worst of ten seeds, codes 0 and 31, 0.25 to 0.45 V | 15.0 ps | 15.9 ps | 13.8 ps | schematic, `python3 bench/pump.py --corner C` |
| Pump current at code 0 and code 31 | 5.09, 64.8 µA | 4.73, 55.3 µA | 6.33, 81.2 µA | schematic, same runs |
| Reference spur at the ring output, upper bound | −97 dBc | −107 dBc | −91 dBc | schematic, same runs |
| Spine duty, worst of ten seeds, 3.5 and 7 GHz, input 40 and 60% | 49.15% | 49.19% | 49.16% | schematic, `python3 bench/duty.py --corner C` |
| Corrector settling after an input duty step, to 0.5% | 8.6 ns | 16.3 ns | 5.1 ns | schematic, same runs |
| Corrector supply power at 7 GHz | 125 µW | 109 µW | 143 µW | schematic, same runs |
| Calibration of all 15 ratios | 209.7 µs | 216.1 µs | 209.7 µs | model, model bench |
| Crossover and margin in lock, ratios 14 to 28 after trim | 3.96 to 4.17 MHz, 48.1 to 48.7° | | | model, model bench at tt (loop equations) |

The loop filter is R = 1.0 kΩ, C1 = 140 pF, C2 = 12.4 pF, R3 = 5 kΩ and C3 = 0.8 pF in lock, with R2a = 2.0 kΩ added and C1 and C2 cut to a ninth in acquisition, scaled from the ring gain at 5.25 GHz with ICP = 35 µA at N = 21.

## Limits of this release

The rows of the specification that are not met yet, and the parts that are not built yet, are listed with their reasons in `signoff/pending`. The ones that a user notices first:

- The follower's offset reaches 0.13 to 0.14 mV at slow −40 °C and at fast 0.665 V, where its pMOS tail runs short of headroom at 0.45 V (follower block bench, schematic); at the three corners it is at most 0.023 mV.
- At slow and cold (ss, 0.665 V, −40 °C) the locked phase margin is 39.4° (model, `make crossings`), below 40°. The three corners hold 40.5° or more.
- At fast with resistors +20% and capacitors +10% the duty bench stops on its settling check, and at slow with resistors −20% and capacitors −10% the duty error is 2.10% (schematic, `make crossings`).
- The jitter has no sign-off bench yet.
- The logic has not been through the place-and-route flow yet.
