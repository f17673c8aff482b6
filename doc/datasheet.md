# INGRA datasheet

INGRA is an integer-N charge-pump PLL for the ASAP7 predictive FinFET kit. It multiplies a 250 MHz reference by N = 14 to 28 and delivers 3.5 to 7.0 GHz to a clock spine through a duty-cycle corrector. The ring oscillator is tuned coarsely by a 5-bit band array and finely by the control voltage. At start-up the logic picks, for every ratio, the band whose frequency at mid-supply is nearest the target, and trims the pump current so that the loop gain ICP·R·KV/N is the same at every ratio and corner. A ratio change then relocks from the stored codes in well under a microsecond. The loop filter is second order with a tripled resistor during acquisition and third order in lock, and a class AB follower holds the idle capacitors at the junction of the two resistors, so that the change of filter leaves the control voltage where it was.

This is a pre-layout design. Each figure below says whether it comes from a schematic simulation in ngspice 45 with the kit's BSIM-CMG models (an estimated load of 0.15 fF on every local net and the corner's spread of resistors and capacitors) or from the SystemVerilog loop model, whose block parameters are fitted to short schematic benches at the same corner.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 0.7 V ± 5% |
| Junction temperature | −40 to 125 °C |
| Reference | 250 MHz, square, through a 1 kΩ source resistance in the benches |
| Ratio | 14 to 28 (N = 2P + S), or in fractional mode N.F = RATIO + FRAC/65536 from 14 up to but not including 28 |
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
| `p3` to `p0`, `s0` | in | Divider setting, N = 2P + S, changed on fb's falling edge in fractional mode |
| `m1`, `m0` | in | PFD mode: 00 off, 01 normal, 10 up held, 11 down held |
| `wide`, `preset`, `trim` | in | Filter state |
| `frac` | in | Pump offset sink, high in fractional mode: a down current of a fifth of ICP, so that in lock the reference leads `fb` by about 0.8 ns |
| `tap1`, `tap0` | in | Follower input: 00 the junction of R and R2a, 01 3/7, 10 1/2, 11 4/7 of the supply |
| `vdd`, `vss` | supply | 0.7 V and ground |

The logic's ports, states, registers and timing are listed in `rtl/README.md`.

## Use

Hold `rst_n` low over at least one falling reference edge with the straps set, and release it away from a falling edge. Every output of the logic is defined from the moment reset is asserted.

After release the logic waits 2 µs for the bias, then calibrates ratios 14 to 28 in turn. For each ratio it holds the control voltage at half the supply, finds the band by a binary search over 256-cycle counts of `fb` and keeps the neighbouring band if its count is nearer 256, and then trims the pump: it holds the pump up and then down at code 8 with the C1 side of R at half the supply, counts `fb` over 1024 cycles each way, and stores the code that brings the difference to its typical value. A whole pass takes 209.7 µs at tt (model). STATUS.calibrated then rises, and the loop acquires the ratio in RATIO: it loads the stored codes, presets the control voltage for 100 ns, releases into the wide filter and switches to the lock filter when the detector declares lock.

Write RATIO to change the frequency. The loop relocks from the stored codes. A ratio that no band reaches, or that does not lock within 4 µs and again after one band re-search, is marked failed: STATUS.failed is set and the pump is held off until you write another ratio. Write CTRL.recalibrate after a large change of supply or temperature if you want the codes taken again, and clear CTRL.enable to stop the loop.

In fractional mode the loop runs at N.F = RATIO + FRAC/65536, a step of 3.8 kHz at the output. Write FRAC_LOW (address 5), FRAC_HIGH (address 6) and RATIO, then set CTRL bit 3. The low byte is held until the high byte is written, so the word changes once. The logic takes the band whose count at the tap in the last calibration is nearest the word's target, interpolating bands that were not counted, and scales the trimmed pump code of that band's ratio by N.F over the ratio. A RATIO or FRAC write relocks from those stored counts with no new search. A MASH 1-1-1 modulator on `fb` moves the divider's modulus between N − 3 and N + 4, and lock is declared after four consecutive 64-cycle windows with exactly 64 feedback edges. A word that does not lock before the Acquire timer runs out sets STATUS.failed and turns the pump off until you write another word. The registers are listed in `rtl/README.md`.

With the override strap set, the logic enters Acquire at once with the strapped RATIO, BAND and DAC codes in the wide filter, with no wait and no preset. This is the bring-up path and the way the transistor loop run starts.

## Rows of the specification

Every row of the specification is listed below for each corner, with its limit, the figure and the run that made it. Rows that the specification states at the typical corner only appear in the first table. A stretch row is printed and gates nothing.

<!-- figures: generated by bench/datasheet.py, do not edit by hand -->

The figures below are from the signoff run of .ci/run on a clean clone of commit 29ba1e8 with an empty HOME, on 2026-12-21, which ended SIGNOFF PASS.

### Typical corner (tt, 0.70 V, 25 °C)

| Row | Figure | Limit | Value | Status | Source |
|---|---|---|---|---|---|
| range_low | Lowest frequency reached, any band, control voltage 0.25 to 0.45 V | ≤ 3.5 GHz | 2.1986 GHz | met | schematic, vco bench |
| range_high | Highest frequency reached, any band, control voltage 0.25 to 0.45 V | ≥ 7 GHz | 10.0441 GHz | met | schematic, vco bench |
| band_cover | Fewest band codes reaching any frequency from 3.5 to 7.0 GHz, control voltage 0.25 to 0.45 V | ≥ 2 bands | 10 bands | met | schematic, vco bench |
| divider_top | Wrong feedback periods at ratios 28, 27 and 15 with the ring at its top frequency, band 0 and vctrl at the pump's upper limit | ≤ 0 periods | 0 periods | met | schematic, vco bench |
| phase_error | Static phase error, untrimmed, control voltage 0.25 to 0.45 V, DAC codes 0 and 31, ten mismatch seeds | ≤ 25 ps | 14.97 ps | met | schematic, pump bench |
| spur | Reference spur at the ring output | ≤ -35 dBc | -105.5 dBc | met (stretch) | schematic, pump bench |
| lock_typical | Reference cycle from which lock is detected and held to the end of the run, ratio 28, typical corner | ≤ 25 cycles | 19 cycles | met | schematic, loop bench |
| lock_corners | Reference cycle from which lock is detected and held to the end of the run, ratio 28 | ≤ 25 cycles | 19 cycles | met | schematic, loop bench |
| settled | Reference cycles at the end of the loop run with the phase error within 20 ps | ≥ 10 cycles | 22 cycles | met | schematic, loop bench |
| switch_step | Control-voltage step at the filter switch | ≤ 15 mV | 0.067 mV | met | schematic, loop bench |
| power | Supply power at 7 GHz with buffer and corrector | ≤ 15 mW | 1.3634 mW | met | schematic, loop bench |
| logic_power | Power of the routed logic, typical library corner (0.70 V, 25 °C), clocks of the constraint, default activity of the flow | none | 0.496 mW | not judged | routed layout of the logic, flow bench |
| agreement | Model against transistors, settling after the phase step of the loop run | ≤ 20 % | 3.92 % | met | model against schematic, loop bench |
| margin_wide | Phase margin in the acquisition state, every ratio 14 to 28, after trim | ≥ 40 deg | 50.2008 deg | met | model, model bench |
| margin_lock | Phase margin in the locked state, every ratio 14 to 28, after trim | ≥ 40 deg | 46.7746 deg | met | model, model bench |
| relock | Relock after any ratio change, to lock detected and phase within 20 ps of settled | ≤ 3 us | 0.268 us | met | model, model bench |
| control_low | Lowest locked control voltage, every ratio, after calibration | ≥ 0.25 V | 0.3454 V | met | model, model bench |
| control_high | Highest locked control voltage, every ratio, after calibration | ≤ 0.45 V | 0.358 V | met | model, model bench |
| drift_low | Lowest locked control voltage, every ratio, after calibration at one temperature or supply extreme and operation at the other | ≥ 0.25 V | 0.3058 V | met | model, model bench |
| drift_high | Highest locked control voltage, every ratio, after calibration at one temperature or supply extreme and operation at the other | ≤ 0.45 V | 0.3946 V | met | model, model bench |
| bandwidth | Locked bandwidth, every ratio, after trim | ≥ 3.2 and ≤ 4.8 MHz | 4.1903 MHz | met (stretch) | model, model bench |
| jitter | Integrated jitter 10 kHz to 100 MHz at 7 GHz, estimate from the ring's ISF and device noise | ≤ 5 ps | 2.318 ps | met | estimate from schematic noise and the loop equations, jitter bench |
| duty | Worst duty error from 50% at the spine, 3.5 and 7 GHz, ten mismatch seeds | ≤ 3 % | 0.7594 % | met | schematic, duty bench |
| duty_wires2x | Duty error with every wire load doubled | ≤ 3 % | 0.7693 % | met (stretch) | schematic, duty bench |
| logic_bench | Failed checks of the self-checking logic bench, calibration failure case included | ≤ 0 | 0 | met | RTL around the model, logic bench |
| logic_reset | Outputs unknown after reset in Icarus | ≤ 0 | 0 | met | RTL in Icarus, logic bench |
| slack_setup | Worst setup slack of the routed logic, slow and fast corners, 5% derate | ≥ 0 ns | 0.2286 ns | met | routed layout of the logic, flow bench |
| slack_hold | Worst hold slack of the routed logic, slow and fast corners, 5% derate | ≥ 0 ns | 0.0182 ns | met | routed layout of the logic, flow bench |
| route | Violations left after detailed routing of the logic | ≤ 0 | 0 | met | routed layout of the logic, flow bench |
| duty_margin | Phase margin of the duty loop from its loop gain, worst over the 7 GHz cases (project row) | ≥ 45 deg | 78.97 deg | met | schematic, duty bench |

### Slow corner (ss, 0.665 V, 125 °C, resistors +20%, capacitors +10%)

| Row | Figure | Limit | Value | Status | Source |
|---|---|---|---|---|---|
| range_low | Lowest frequency reached, any band, control voltage 0.25 to 0.45 V | ≤ 3.5 GHz | 1.6448 GHz | met | schematic, vco bench |
| range_high | Highest frequency reached, any band, control voltage 0.25 to 0.45 V | ≥ 7 GHz | 7.8277 GHz | met | schematic, vco bench |
| band_cover | Fewest band codes reaching any frequency from 3.5 to 7.0 GHz, control voltage 0.25 to 0.45 V | ≥ 2 bands | 3 bands | met | schematic, vco bench |
| divider_top | Wrong feedback periods at ratios 28, 27 and 15 with the ring at its top frequency, band 0 and vctrl at the pump's upper limit | ≤ 0 periods | 0 periods | met | schematic, vco bench |
| phase_error | Static phase error, untrimmed, control voltage 0.25 to 0.45 V, DAC codes 0 and 31, ten mismatch seeds | ≤ 25 ps | 15.78 ps | met | schematic, pump bench |
| spur | Reference spur at the ring output | ≤ -35 dBc | -104.8 dBc | met (stretch) | schematic, pump bench |
| lock_corners | Reference cycle from which lock is detected and held to the end of the run, ratio 28 | ≤ 25 cycles | 19 cycles | met | schematic, loop bench |
| settled | Reference cycles at the end of the loop run with the phase error within 20 ps | ≥ 10 cycles | 32 cycles | met | schematic, loop bench |
| switch_step | Control-voltage step at the filter switch | ≤ 15 mV | 0.134 mV | met | schematic, loop bench |
| agreement | Model against transistors, settling after the phase step of the loop run | ≤ 20 % | 8.31 % | met | model against schematic, loop bench |
| margin_wide | Phase margin in the acquisition state, every ratio 14 to 28, after trim | ≥ 40 deg | 48.895 deg | met | model, model bench |
| margin_lock | Phase margin in the locked state, every ratio 14 to 28, after trim | ≥ 40 deg | 43.441 deg | met | model, model bench |
| relock | Relock after any ratio change, to lock detected and phase within 20 ps of settled | ≤ 3 us | 0.446 us | met | model, model bench |
| control_low | Lowest locked control voltage, every ratio, after calibration | ≥ 0.25 V | 0.3243 V | met | model, model bench |
| control_high | Highest locked control voltage, every ratio, after calibration | ≤ 0.45 V | 0.3864 V | met | model, model bench |
| drift_low | Lowest locked control voltage, every ratio, after calibration at one temperature or supply extreme and operation at the other | ≥ 0.25 V | 0.303 V | met | model, model bench |
| drift_high | Highest locked control voltage, every ratio, after calibration at one temperature or supply extreme and operation at the other | ≤ 0.45 V | 0.3992 V | met | model, model bench |
| bandwidth | Locked bandwidth, every ratio, after trim | ≥ 3.2 and ≤ 4.8 MHz | 3.8054 MHz | met (stretch) | model, model bench |
| duty | Worst duty error from 50% at the spine, 3.5 and 7 GHz, ten mismatch seeds | ≤ 3 % | 1.0063 % | met | schematic, duty bench |
| band_cover_wires2x | Band cover with every wire load doubled, at the slow corner, where it binds; make wires reports every corner | ≥ 2 bands | 3 bands | met (stretch) | schematic, vco bench |
| margin_wide_wires2x | Acquisition phase margin with every wire load doubled, at the slow corner, where it binds; make wires reports every corner | ≥ 40 deg | 48.4038 deg | met (stretch) | model, model bench |
| margin_lock_wires2x | Locked phase margin with every wire load doubled, at the slow corner, where it binds; make wires reports every corner | ≥ 40 deg | 42.9606 deg | met (stretch) | model, model bench |
| duty_margin | Phase margin of the duty loop from its loop gain, worst over the 7 GHz cases (project row) | ≥ 45 deg | 78.04 deg | met | schematic, duty bench |
| margin_lock_slow_cold | Phase margin in the locked state, every ratio, after trim, over the drift cases, slow devices at -40 C (project row) | ≥ 40 deg | 43.3354 deg | met | model, model bench |

### Fast corner (ff, 0.735 V, −40 °C, resistors −20%, capacitors −10%)

| Row | Figure | Limit | Value | Status | Source |
|---|---|---|---|---|---|
| range_low | Lowest frequency reached, any band, control voltage 0.25 to 0.45 V | ≤ 3.5 GHz | 3.0751 GHz | met | schematic, vco bench |
| range_high | Highest frequency reached, any band, control voltage 0.25 to 0.45 V | ≥ 7 GHz | 12.7017 GHz | met | schematic, vco bench |
| band_cover | Fewest band codes reaching any frequency from 3.5 to 7.0 GHz, control voltage 0.25 to 0.45 V | ≥ 2 bands | 7 bands | met | schematic, vco bench |
| divider_top | Wrong feedback periods at ratios 28, 27 and 15 with the ring at its top frequency, band 0 and vctrl at the pump's upper limit | ≤ 0 periods | 0 periods | met | schematic, vco bench |
| phase_error | Static phase error, untrimmed, control voltage 0.25 to 0.45 V, DAC codes 0 and 31, ten mismatch seeds | ≤ 25 ps | 13.7 ps | met | schematic, pump bench |
| spur | Reference spur at the ring output | ≤ -35 dBc | -109.1 dBc | met (stretch) | schematic, pump bench |
| lock_corners | Reference cycle from which lock is detected and held to the end of the run, ratio 28 | ≤ 25 cycles | 19 cycles | met | schematic, loop bench |
| settled | Reference cycles at the end of the loop run with the phase error within 20 ps | ≥ 10 cycles | 22 cycles | met | schematic, loop bench |
| switch_step | Control-voltage step at the filter switch | ≤ 15 mV | 0.128 mV | met | schematic, loop bench |
| agreement | Model against transistors, settling after the phase step of the loop run | ≤ 20 % | 3.19 % | met | model against schematic, loop bench |
| margin_wide | Phase margin in the acquisition state, every ratio 14 to 28, after trim | ≥ 40 deg | 48.7332 deg | met | model, model bench |
| margin_lock | Phase margin in the locked state, every ratio 14 to 28, after trim | ≥ 40 deg | 48.9543 deg | met | model, model bench |
| relock | Relock after any ratio change, to lock detected and phase within 20 ps of settled | ≤ 3 us | 0.332 us | met | model, model bench |
| control_low | Lowest locked control voltage, every ratio, after calibration | ≥ 0.25 V | 0.2932 V | met | model, model bench |
| control_high | Highest locked control voltage, every ratio, after calibration | ≤ 0.45 V | 0.3711 V | met | model, model bench |
| drift_low | Lowest locked control voltage, every ratio, after calibration at one temperature or supply extreme and operation at the other | ≥ 0.25 V | 0.2898 V | met | model, model bench |
| drift_high | Highest locked control voltage, every ratio, after calibration at one temperature or supply extreme and operation at the other | ≤ 0.45 V | 0.4013 V | met | model, model bench |
| bandwidth | Locked bandwidth, every ratio, after trim | ≥ 3.2 and ≤ 4.8 MHz | 3.3829 MHz | met (stretch) | model, model bench |
| duty | Worst duty error from 50% at the spine, 3.5 and 7 GHz, ten mismatch seeds | ≤ 3 % | 0.8217 % | met | schematic, duty bench |
| duty_margin | Phase margin of the duty loop from its loop gain, worst over the 7 GHz cases (project row) | ≥ 45 deg | 78.23 deg | met | schematic, duty bench |
| duty_fast_passives_slow | Worst duty error from 50% at the spine, fast devices with resistors +20% and capacitors +10% (project row) | ≤ 3 % | 0.8029 % | met | schematic, duty bench |
| duty_margin_fast_passives_slow | Phase margin of the duty loop, fast devices with resistors +20% and capacitors +10% (project row) | ≥ 45 deg | 74.22 deg | met | schematic, duty bench |

<!-- end of generated figures -->

## Further figures

The figures below add what a user of the clock generator needs beyond the rows. Where the source names a bench, the figure comes from that bench's run in the `signoff run` of `.ci/run` on a clean clone of commit 29ba1e8 (2026-12-21). The ring gain, tuning room, drift and bias rows come from the block benches run on 2026-12-20.

| Parameter | tt | slow | fast | Source |
|---|---|---|---|---|
| Ring range, 0.25 to 0.45 V, all bands | 2.20 to 10.04 GHz | 1.64 to 7.83 GHz | 3.08 to 12.70 GHz | schematic, vco bench |
| Largest band step within 3.5 to 7.0 GHz | 5.1% | 5.8% | 4.3% | schematic, vco bench |
| Highest control voltage the pump reaches (code 31, up held) | 0.69993 V | 0.66301 V | 0.73499 V | schematic, vco bench |
| Band 0 at that voltage, dividers checked over every modulus 11 to 31 | 12.92 GHz | 9.65 GHz | 16.68 GHz | schematic, vco bench |
| Ring gain at 5.25 GHz | 16.1 GHz/V | | | schematic, ring block bench (`bench/blockrun bench/blocks/ring.sp tt`) |
| Tuning room from the tap, worst band and tap, up and down | 22.3%, 25.8% | 18.4%, 23.0% | 24.9%, 27.8% | schematic, ring block bench at each corner |
| Ring drift at 0.35 V: −40 °C, 125 °C, 0.665 V, 0.735 V | +3.3%, −0.6%, −3.0%, +2.8% | | | schematic, ring block bench at tt moved by CORNER_TEMP and CORNER_VDD |
| Ring power at 7 GHz, ring on its own supply | 0.92 mW | | | schematic, jitter bench |
| Ring, buffer and prescaler power, band nearest 7 GHz at 0.35 V | 0.93 mW | 0.65 mW | 1.39 mW | schematic, vco bench |
| Bias current times R, −40 to 125 °C, largest over smallest | 1.0076 | 1.0084 | 1.0080 | schematic, `bench/blockrun bench/blocks/bias.sp C` |
| PFD reset pulse | 25.5 ps | | | schematic, fit of the jitter bench |
| Supply power at 7 GHz, all blocks | 1.36 mW | 1.08 mW | 2.03 mW | schematic, loop bench |
| Routed logic power, constraint clocks (fb at 640 ps), default activity | 4.1 mW | | | routed logic at the typical library corner, flow bench in the `signoff run` of commit 294c63b (0.50 mW before the fractional logic) |
| Static phase error, worst of ten seeds, codes 0 and 31, 0.25 to 0.45 V | 15.0 ps | 15.8 ps | 13.7 ps | schematic, pump bench |
| Pump current at code 0 and code 31 | 5.10, 64.9 µA | 4.74, 55.3 µA | 6.33, 81.2 µA | schematic, pump bench |
| 250 MHz ripple of vctrl at the lock point, and the run's numerical floor | 0.131, 0.072 µV | 0.193, 0.099 µV | 0.078, 0.021 µV | schematic, pump bench |
| Reference spur from that ripple, and from the floor | −105.5, −110.8 dBc | −104.8, −110.6 dBc | −109.1, −120.6 dBc | schematic, pump bench |
| Phase error at the end of the loop run (mean of the last 10 cycles) | 1.4 ps | −10.5 ps | 12.3 ps | schematic, loop bench |
| Spine duty, worst of ten seeds, 3.5 and 7 GHz, input 40 and 60% | 49.24% | 48.99% | 49.18% | schematic, duty bench |
| Corrector settling after an input duty step, to 0.5% | 14.6 ns | 22.3 ns | 9.4 ns | schematic, duty bench |
| Duty loop crossover and phase margin, worst 7 GHz case | 109.6 MHz, 79.0° | 69.7 MHz, 78.0° | 176.7 MHz, 78.2° | schematic, duty bench |
| Corrector supply power at 7 GHz | 130 µW | 114 µW | 151 µW | schematic, duty bench |
| Calibration of all 15 ratios | 209.7 µs | 211.8 µs | 209.7 µs | model, model bench |
| Crossover and margin in lock, ratios 14 to 28 after trim | 3.98 to 4.19 MHz, 49.4 to 49.9° | | | model, model bench at tt (loop equations) |
| Free-running ring phase noise at 1 MHz, 7.0 GHz | −84.6 dBc/Hz | | | schematic, jitter bench |
| Ring figure of merit at 7.0 GHz, and flicker corner | −161.8 dB, 398 kHz | | | schematic, jitter bench (flicker from the BSIM-CMG defaults) |
| Locked jitter at 7 GHz, 10 kHz to 100 MHz: ring, filter (R and R3), pump, total | 1.34, 1.88 (1.13 and 1.47), 0.23, 2.32 ps | | | estimate from schematic noise and the loop equations, jitter bench at band 3 and code 18 |

The loop filter is R = 1.0 kΩ, C1 = 140 pF, C2 = 9.2 pF, R3 = 1.25 kΩ and C3 = 3.2 pF in lock, with R2a = 2.0 kΩ added and C1 and C2 cut to a ninth in acquisition. C1/(C2 + C3) is 11.25 and R3·C3 4 ns, so the third pole sits at 40 MHz. The values are scaled from the ring gain at 5.25 GHz with ICP = 35 µA at N = 21.

## Limits of this release

Every row of the specification is met at the corners that it names, and the `signoff run` in the tables above ended SIGNOFF PASS. The project's own rows hold two crossings in CI: the locked margin at slow and −40 °C (43.3°) and the duty at fast with resistors +20% and capacitors +10% (0.80%, duty loop margin 74.2°). The cases below lie off those corners or outside the rows. The two crossing cases that miss are listed with their reasons in `signoff/pending`.

- At fast and hot at 0.665 V (ff, 125 °C) the model bench stops in its filter fit. With cp driven in lock, the fitted network misses the measured impedance by 18% at 100 MHz and 45% at 1 GHz, so the margins there are not measured (`make crossings`). The cause has not been found.
- At the same point with resistors +20% and capacitors +10%, one duty case (3.5 GHz, input 60%, seed 6) does not meet the duty bench's 0.1% settling check, and the bench stops there. Its last three windows read 48.83 to 48.98%, and the other 39 cases settle within 1.1% of 50% (`make crossings`, schematic).
- The follower's offset reaches 0.13 to 0.14 mV at slow −40 °C and at fast 0.665 V, where its pMOS tail runs short of headroom at 0.45 V, and the pump's seeded up/down mismatch reaches 12.4% at two crossings (block benches, schematic). Both exceed their block budgets but no row.
- The jitter figure is an estimate. The kit's model cards carry no flicker parameters, so the ring's flicker noise comes from the BSIM-CMG defaults, and the reference, the dividers, the PFD's timing noise and the supply are not in it.
