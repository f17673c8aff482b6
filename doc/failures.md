# Design failures

Each failure met while the loop was built, with its cause and its fix. Block failures come first, then those of the closed loop. Where a figure is given, it comes from the schematic at the corner named.

## Ring and buffer

**Tuning too steep with a plain footer.** Tuning was 2.3:1 over the control range, with a gain of 4 to 6 times f per volt, three times steeper at 0.275 V than at 0.425 V. The footer current rises six times over the range, and the fall is footer-limited only at the low end. The nMOS is now 1.5 times the pMOS and an lvt bleed beside each footer carries a fixed share, so the local gain lies within 0.93 to 1.17 times the secant.

**Resistor bleed did not track.** With a resistor as the bleed, tuning was 1.22:1 at slow against 1.38:1 at fast, a band margin of only 1.1 at slow. A resistor does not follow the transistor corners, so the bleed is a transistor.

**Small band switches.** With 2 fins for every 3 fF, codes 1 to 4 barely moved the frequency. The switch RC of about 8 ps left the plates swinging. The switches have 8 fins a unit (3 ps), and the frequency is read only after the ring node passes 85% of the supply.

**Ring held at its operating point.** At slow, code 0 and 0.25 V, the ring sat at its symmetric operating point for 12 ns, because a transient has no noise to break it. The first fix made stage 3's bleed one fin short, which the product must not carry. The three stages are now alike, and every bench that runs the ring from zero (`uic`) starts node1 at the supply. A start value of 0 V does nothing there, because every node of a `uic` run starts at 0 V.

**Floating plates at −40 °C.** The operating point failed at the slow and cold crossing because the off switches leak too little to define the capacitor plates. Each plate has 10 MΩ to vss, which moves the frequency by less than 0.02%.

**Band steps up to 9.4% and tuning flat above 0.40 V.** Calibration picks a band at one temperature and supply, and the loop must then stay within 0.25 to 0.45 V over the other extremes with no new search. With a 4.4 fF unit on 17 fF of fixed load the binary array stepped by up to 9.4% near 7 GHz (slow), and with an 80-fin pMOS and a 120-fin fall nMOS the rise and the fall device's own delay were a fixed share of the period, so the local ln f slope fell to 0.66 of the secant above 0.40 V. The fixed load is now 20 fF against a 4.3 fF unit, and the inverters are 240 and 360 fins. Every band now tunes 18.1% or more each way from any of the three taps, at every corner and extreme (ring block bench), and steps by at most 5.8% (vco bench).

**lvt footer flattened the low end.** An lvt footer cut the temperature drift, but at 0.25 V it sits in weak inversion and the bleed carries the fall, so the lowest segment fell to 0.68 to 0.79 of the secant. The slvt footer stays, and a smaller bleed lowers the drift instead.

**Fastest bands short of room at slow.** Band 0 has the least load, so its fixed delays flatten its top most. With a 20-fin bleed it tuned only 17.3% above 0.3675 V at slow. An 18-fin bleed gives 18.4%, and the unit went from 4.5 to 4.3 fF to hold the step.

## Dividers

**Operating point of the dynamic dividers.** gmin and source stepping fail on the TSPC nodes, and with the ring at its metastable point the divider's clock sits at mid-supply. The divider and loop benches start from zero with `uic`, as at power-up, and preset only the filter nodes.

**False toggle in the prescaler.** With the clock pMOS at the supply end of the NOR stack that forms the next toggle state, charge left on the stack's inner nodes reached `toggle_next` while the clock was high and gave a false high. The clock pMOS now sits next to `toggle_next`, where it cuts the stack off, and every counter cell is built the same way.

**vco bench dominated by the dividers.** Three divider runs of 10 periods each, timed for an assumed 10 GHz, took 43% of the bench. They are one run now, with the straps switched in flight and the run timed from the measured top frequency, and each ratio is checked over 4 to 6 feedback periods.

The divider's own block bench (`bench/blocks/divider.sp`) was not run to the end at the slow and fast corners. Its evidence at the corners is the vco bench, which counts wrong feedback periods at ratios 28, 27 and 15 with the ring at its top frequency.

**Divider check below the pump's reach.** The vco bench checked the dividers with vctrl 0.2 V below the supply. The pump at code 31 with up held charges the wide filter to within 1.1 mV of the supply at every corner. There band 0 runs at 12.92 GHz at tt, against 10.91 GHz at the old point, and at 16.68 GHz at fast (vco bench, schematic). The bench and the fit now measure that limit and check the dividers there, and `fb` is timed at 750 ps in the flow, because 900 ps did not cover 16.68 GHz over 14.

## PFD and pump

**Static error of −59 ps at code 0.** Channel charge of 48-fin switches, and up and down drive waveforms that were not mirror images. The switches are 16 and 12 fins, the output pairs are cross-coupled, and the driver ratios are matched.

**Seeded mismatch of 10.4% at slow.** Mirror sigma of 3.5 to 4% plus a 6% droop of the up current through a 12-fin switch. The mirrors are doubled, the up switch has 16 fins and the up source is 2% larger.

**Pulse width moved by the larger mirrors.** Doubling the mirrors doubled the cascode drain capacitance on the steering nodes and shifted the effective up pulse by about 5 ps. The cascodes are a quarter of the source fins, with rvt 40 nm sources.

**`near` high for feedback 200 ps late at slow.** The precharged node in the `near` register leaked within 2 ns at 125 °C. A weak pMOS keeper, gated by `near`, holds it.

**Reference delay of 157 ps at slow.** An inverter-gate delay load spreads more over corners than a pMOS capacitor. The load was trimmed from 96 to 84 fins.

**Floating nodes at −40 °C.** With static inputs, the flip-flop outputs and `near` floated and the operating point gave NaN. Weak keepers hold them.

**Dump follower saturated at code 31.** In the pump bench at fast, code 31, 0.25 V, seed 1, the 4.7 µA dump follower could not take the idle difference of the up and down currents, so the dump node sat 274 mV above cp and took about 8 cycles to recover after each pulse. The steady zero-charge offset was about −27.5 ps. The follower is four times wider at the same current density (19 µA tail), which holds dump within 23 mV of cp in every case, and that case is now −5.8 ps.

**Spur fit read the settling drift.** The pump bench fitted the 250 MHz ripple with a straight line over two cycles, which took the drift of vctrl after the start as ripple (0.35 µV at tt). A quadratic drift over three cycles reads 0.15 µV at tt, against a floor of 0.055 µV found by the same fit at 375 and 625 MHz, where the run holds nothing. At slow and fast the ripple lies below that floor (pump bench, schematic), so the spur figure is the larger of the two and is not called a bound.

**Spur run without its operating point at fast.** After the filter's switches were resized, the spur deck's operating point at fast and 0.317 V failed on a singular matrix at the internal nodes of three open switches of the filter (the C3 join, the trim tie and the shunt join), so the pump bench stopped at fast in the `signoff run` of `.ci/run` on 2026-12-21 (commit b19b2ea) and sign-off failed. The cases had been shunted for the same cause at slow, but the spur deck had not. Every node of the spur deck now has 1 TΩ to ground as well, and the pump bench at fast gives a static phase error of 13.7 ps and a spur of −109.1 dBc against a floor of −120.6 dBc (`python3 bench/pump.py --corner fast`, schematic).

**Post-cycle detector state does not stand in for a lead cycle.** Starting each pump case from the detector state that a lead cycle leaves moved a trial zero by 0.13 ps at fast, and moved zeros by up to 0.36 ps at code 0. Forcing every node of the detector, pump, bias, follower and filter left the first cycle's charge at 2.44 aC against 1.22 aC after a lead cycle (tt, 0.35 V, seed 4). The lead-cycle start itself moves by 0.11 ps at fast when the largest step goes from 50 to 40 ps, so the gap is at the numerical floor of a code-0 charge. The lead cycle stays, and the state start is a bench option (`--state-start`).

## Bias and follower

**Bias current 45% high with 25% supply sensitivity.** A start-up pull-up of grounded-gate pMOS sourced more than the sense device could sink, so the kick device stayed on. The pull-up gates are on the nMOS gate line, and a 16-fin sense device turns the kick off.

**Bias supply sensitivity of 6.5%.** A core in moderate inversion with single 40 nm devices. The core runs in weak inversion at 2.5 µA with a 16:1 ratio, and the pMOS mirrors are stacked, giving 2.1%.

**ICP·R rising 1.73 times over temperature.** The beta multiplier's current is proportional to absolute temperature, and the kit's resistors have no temperature coefficient, so ICP·R rose 1.73 times from −40 to 125 °C and a trim made cold left a hot loop short of margin. A resistor across the unit diode to add a falling current looked flat in DC sweeps but did not start on its own, since it shunts the unit device at low current. The core now pairs an rvt unit device with an slvt wide device, whose work-function step moves by less than 1 mV over temperature, and ICP·R stays within −0.02 to +0.78% of its 25 °C value at every process, temperature and supply (bias block bench).

**Held-zero operating point failed after the core change.** With both `ngate` and `source` held at zero, the release case did not converge at tt, −40 °C, 0.735 V. The bench now holds `ngate` alone.

**Consumers see the resistor spread.** Holding I·R flat makes the bias current follow 1/res_scale, so the follower and the corrector get 8.2 µA at slow and 12.6 µA at fast. At slow the follower's block bench settles a 0.2 V preset in 98.7 ns (91.5 ns before) and lags a 1 mV/ns ramp by 4.8 mV. Not changed, because the loop model's fit measures the follower at each corner.

**Follower lag of 9 to 17 mV at slow.** rvt or small output devices left weak inversion at 125 °C. The output devices are 32-fin lvt with about 30 µA of class AB idle current.

**Follower phase margin of 21 to 38° on 0.5 pF.** The loop is load-compensated and the gate-node pole sits near 1 GHz. RC lead-lag networks on both gate nodes and 1.5 pF at the output give at least 51°.

**Follower offset of 3.3 to 7 mV at slow.** Drain-voltage mismatch in the load mirrors as the pMOS pair fades at 0.45 V. 96-fin stacked loads with a weak-inversion pMOS reference give 0.56 mV.

**Follower ramp lag with the rescaled filter.** Once C1 grew to 77 pF, the follower's held load grew to 75 pF in acquisition and 85 pF in preset, and its lag on a 1 mV/ns ramp rose to 4.5 mV at slow. After the second rescale (C1 140 pF) and with 8.2 µA of bias at slow, the held C1 trailed the follower's input by 15 to 20 ns there, and the 40-cycle loop run at slow ended at −51 ps (`python3 bench/loop.py loop --corner slow`, schematic). The 352-fin hold switch and the held C1 alone have 10.8 ns at slow, so no follower that only makes its output equal its input could be fast enough. The follower now feeds its pairs back through an RC copy of the switch and the held C1 (3 kΩ and 2.27 pF, a quarter kept at high frequency), so that the held C1 follows the input. With slvt output devices of 160 and 112 fins and 60 µA in the pairs, the bandwidth to the held C1 is at least 24.8 MHz at slow (6.9 MHz before) and the lag of a ramp at most 5.7 ns (follower block bench, schematic, every corner).

**Follower margin in the lock state.** With the switch copy in the feedback and 5 to 8 pF on the output, the unloaded follower had 46 to 48° and 2 dB of peaking at fast. 12 pF on the output gives at least 53.9°.

**Follower offset from drain-voltage mismatch.** The pairs' drains differed by up to 10 mV from their mirror diodes, and the pairs ran short of drain headroom at the ends of the range (0.57 mV at slow). Self-cascode mirrors with lvt or rvt rail devices made it worse. slvt outputs, stacked slvt mirrors sized so that their diodes sit near the output gates, and 192-fin pairs give 0.023 mV at tt, slow and fast. At slow −40 °C and at fast 0.665 V the pMOS tail runs out of headroom at 0.45 V and the offset reaches 0.13 to 0.14 mV. Not fixed.

**Follower noise from its input switches.** The wider bandwidth raised the noise on the held C1 to 141 µV rms at slow, most of it from the two 2-fin input switches (about 12 kΩ). 8-fin switches bring it to 85 µV.

## Filter

**Control-voltage kick at the switch.** vctrl jumped 31 to 35 mV for about 150 ps. During the break-before-make gap, vctrl had only a few fF on it while the R3-short and C3-join gates moved. An eighth of C3 stays on vctrl permanently, and the peak is below 3.3 mV.

**Lock impedance 3.5 to 4.4% high.** 150-fin switches are 110 to 150 Ω near mid-rail, and the trim path ran through two switches. The switches are 250 fins, and the trim tie sits at the junction of R and R2a. After the rescale to R = 1.8 kΩ the same switches are a larger part of R, and the filter bench (`bench/blockrun bench/blocks/filter.sp tt`, schematic) reads the lock impedance 4.4% above the ideal network at 0.35 V. This is left to the pump trim, which holds KV·ICP·R and so takes in the switch resistance.

**Filter bench compared with the old values.** After the rescale, the filter bench still compared the impedance with ideal networks of 2.9 kΩ and 48 pF, and showed errors of 34 to 38% that were its own. Its ideal networks and the trim resistance now take the filter's values.

**Held C1 slow to preset.** At slow, the held part of C1 was 7 mV off after a 100 ns preset through 44 fins. The switch had 88 fins, and after the second rescale it has 176.

**Third pole and b out of reach as exact poles with a small R3.** With R3 at 1.25 kΩ, no C2 and C3 put the network's poles at 12.25 times the zero and at 40 MHz together. With C1/(C2 + C3) at 11.25, the upper pole cannot fall below 53 MHz (scan of the filter network in the loop equations). C2 and C3 now act as one shunt below the third pole, C1/(C2 + C3) = 11.25 with C2 = 9.2 pF and C3 = 3.2 pF, and R3·C3 = 4 ns. The network's phase from 3 to 5 MHz is within 0.5° of an ideal b = 11.25 filter with a separate 40 MHz pole, and it passes 1.3 times that filter's 250 MHz ripple.

**Locked margin short at slow and cold.** With the new R3 and C3 the model bench gave 42.3° at slow and 41.2° at slow and cold, where a loop calibrated at 125 °C runs at −40 °C at ratio 28, its ring gain 45% higher and ICP 7% lower (`signoff sim signoff/ingra.toml model --corner slow --at temp=-40`, model). The trim's target TRIM_K fell from 2532 to 2485. Once the fit measured the filter at every condition, the same case read 39.2° at slow and 38.9° at slow and cold, because the rvt R2a bypass and C1 join rise from 83 Ω at 125 °C to 175 Ω at −40 °C with only 0.3 V of gate drive, and the trim made hot does not see that. The bypass, the C1 join and the trim tie are lvt now, 46 to 49 Ω over the same span, and the model bench gives 43.4° at slow and 43.3° at slow and cold (model, `python3 bench/loop.py model --corner slow` and the `signoff sim` above).

**Fit's pump sweep failed at slow, −40 °C, 0.735 V with doubled wires, not mended.** The doubled-wire run that `signoff sim ... --corner slow --at temp=-40` adds stopped in the pump's DC sweep at its high-supply drift condition ("Timestep too small" at node ipump, cp at 0.25 V). The same condition with 0.15 fF wires fits. No row runs that combination.

## Corrector

**Single-stage integrator.** Its open-loop gain of 19 to 24 left about 0.7% residual duty error. The amplifier is a two-stage active-RC integrator with a gain of 220 at slow.

**Narrow correction range at slow.** A 2-fin lvt steering pair in moderate inversion reached only 41 to 62% at 3.5 GHz. An 8-fin slvt pair and 1.5 µA floors reach 31 to 70%.

**Slow power-up.** Settling took 82 to 90 ns at 3.5 GHz with a 16 ns integrator. The integrator capacitor went from 100 to 25 fF and the sensor's from 30 to 20 fF, so the worst case is 36 ns.

**Spine duty at crossings off its average.** At slow and 7 GHz the driver's rise tail was slower than its fall tail, so the crossing duty sat 0.67% above the average that the loop holds. A 20/14-fin driver with a 5/4-fin predriver brings it to 0.47%.

**Amplifier offset of 4.4 mV.** Mostly the load mirror. 10 kΩ source degeneration with an lvt input pair gives 3.2 mV sigma, 0.44 to 0.49% of duty.

**Limit cycle at fast with slow passives.** At ff, −40 °C, resistors +20% and capacitors +10%, seed 4 at 7 GHz and input 60% swung between 41 and 60% duty at about 300 MHz. The bias current follows 1/res_scale, so the second starved stage no longer reached the rails in a 7 GHz half period and the duty gain rose to about 18 V/V. Tone injection at the steering gate read 23° at 207 MHz (development copy of the duty deck). A 24 kΩ resistor in series with the integrating capacitor now cancels the sensor pole at every corner, because both are RC products of the same spread, and a 15 µA steering tail keeps the slow side switching. The duty bench reads 74.2° at 166 MHz there (`signoff sim`, duty, fast with res_scale 1.2 and cap_scale 1.1, schematic).

**Wider steering tail cost the stretch range.** A 15 µA tail into the 2-fin pMOS diodes pulled stretch_p down onto the steering source at ss with resistors −20% and capacitors −10%. Nstretch went into triode and Nshrink still carried 1.9 µA at full steer, so a 60% input at 3.5 GHz reached only 49.5% (operating point and forced-control sweep of a development copy). 4-fin diodes, with 8-fin heads and feet to keep the ratio of 2, reach 54.9% at the same control.

**Control at the top of the amplifier's swing.** With the steering pair against mid, a 60% input at 3.5 GHz at ss with resistors −20% needed 518 to 526 mV of control for seeds 1, 6 and 9. There the amplifier's output device leaves saturation, so the spine stayed at 48.26% (duty bench, `signoff sim` at slow with res_scale 0.8 and cap_scale 0.9). The pair now compares the control with a tap at 0.4 of the supply, which keeps the control between 152 and 438 mV there and the error at 0.96%.

**Lowest tone taken as the phase reference.** The first margin reader took the loop's phase from the lowest tone. At 25 MHz the drive side carried only 1/|T| of the injection, so at fast with slow passives it read +57° and a margin of −337°. The margin now uses only the two tones on either side of each crossing (development harness of the duty bench).

**Duty bench stopped at the first unsettled case.** A case whose last window lay outside the settling band raised an error inside the reading, which ended the bench with a message that named no case. Such a case is now kept as a miss and logged as not settled, and the bench still exits 1.

**A stuck spine counted as settled.** The wait loop took a spine that had not started to switch as quiet, and stopped a 7 GHz power-up after 5 ns. It now needs the window mean within 0.4 of the supply of mid-supply as well.

## Logic

**State assignment rejected by Icarus.** The next-state line `lock_next ? STATE_LOCKED : STATE_ACQUIRE` did not compile. Icarus needs a cast for an enum in a conditional expression. The assignment is written as if/else.

**Testbench model disagreed with the design at 320 edges.** In one start phase of the 3%-slow case an fb edge landed exactly on a falling reference edge (12.125 fb periods is exactly 50 ns), so the testbench's window model and the design ordered the two events differently. The swept fb edges are shifted by 0.37 ps, which no real edge can resolve.

**Co-simulation library built under an empty name.** vlnggen names its library after the first `.v` source and exits with 0 even when Verilator fails. The wrapper is linked in as `logic_cosim.v`, and the make target checks that the library exists.

**Co-simulation library not found.** ngspice lowercases a string parameter, so a library path with capitals was not found, and the outputs stayed at 0 with only a warning in the log. The loop deck gives the path relative to its run folder, and the benches fail on `Cannot open shared library` in the log.

**Reset test missed the real case.** Setting `rst_n` low in an initial block made an unknown-to-low edge that reset every register at time zero, so unknown registers were never tested. `rst_n` is now declared low, and each output is sampled 1 fs after every change.

**Search limit too tight at the fast corner.** A search that ended more than 26 counts (10%) from 256 marked the ratio failed. At fast the slowest band runs at 4.4 GHz at the 0.3675 V tap, so ratios 14 to 16 failed, although band 31 reaches 3.5 GHz at 0.30 V. Band steps of at most 7% can't span wider, so the limit is 77 counts (30%), which only the end bands meet, at the extreme corners. A ratio that passes the search but can't lock is still caught by the Acquire timer.

**A DAC code one step off after a second pass.** A 1024-cycle trim count can differ by one fb edge with the phase at its start, so where a code boundary falls inside that spread two passes keep neighbouring codes (ratio 27 at tt: difference 214 against 213, code 7 against 8). The logic bench accepts a code within one step of the clean pass, and the band must match exactly.

**Wrong outputs in reset passed the logic bench.** The logic bench read only `reset_unknowns` from the reset test and ignored its exit status, so an output that was known but wrong in reset still passed. A change planted in a scratch copy that drives `p` and `s0` from ratio 27 for a strapped ratio of 31 in reset gave `reset_wrong = 75` and `reset_unknowns = 0`, and the old bench passed it. The bench now fails on any failure of the test and prints the test's own lines.

## SPICE and benches

**Inline size comments.** A size reason written as `* ...` after a device line stopped ngspice, which reads `*` as a comment only at the start of a line. Inline comments start with `$ `, and none contains an apostrophe, which opens an expression.

**Transients aborted after logic edges.** With the kit's models, ngspice 45 stopped with "timestep too small" about 30 ps after a logic edge when steps of 5 to 10 ps were allowed. The block benches cap the step at 1 to 1.5 ps, and the loop run at 2.5 ps.

**Slow bands measured from too few edges.** At the slow corner the vco bench stopped on band 27 with "too few edges for a frequency", because its first 3 ns run held only two edges of the divided ring at 0.25 V. A band run is now lengthened, twice at most, until it holds five edges.

**Switch step read too early.** The loop bench first compared vctrl over 1 ns before and after the filter switch, and read 0.0001 mV at tt. The part of the step that comes from the C1 node settling against vctrl takes tens of nanoseconds through R, so that window missed it. The bench now takes the largest move of the cycle-mean vctrl over the 10 reference cycles after the switch against the cycle before, which reads 0.21 mV at tt.

**Model fb edges 50 ps late.** Two sample requests that fell in the same femtosecond flipped a one-bit request signal twice, so no sample was taken and the edge waited for the next fixed step. Requests are counters now.

**Ring model off by up to 1.4%.** The model's ring period is T0(v) + units(code)·S(v), and the ring's period is not additive in the band bits, so even a fit to every band errs by 1.4% at worst (tt, against all 32 bands at five control voltages). The band search and the drift cases run with that error. The loop bench, which compares the model with the transistors, scales the table so that the band it runs is exact.

**Ring read short after a start from rest.** A band-0 ring reads up to 1.6% fast over its first 1.2 ns, while the plates of the off band switches charge. The fit waits 1.2 ns before its first point and 0.5 ns after each band change.

**Fit stopped on a ring point with doubled wires.** In `signoff run`, the model bench at fast with wire_cap 3e-16 stopped in the ring fit of the hot condition: band 31 at 0.4 V had three rises counted, but meas found only two, and the fit aborted. The deck counted a rise whose earlier sample lay before the point began, which meas with td does not count. A rise now counts only when both of its samples follow the start, and that bench gave its figures (pm_lock 47.7°, `python3 bench/loop.py model` with signoff's environment at fast and wire_cap 3e-16, model).

**Pump operating point failed at fast with the new bias.** Newton found neither state of the bias. The fit runs the pump and bias 10 ns from rest and uses the end point as a `.nodeset`.

**`alter` on a PWL source does nothing.** After the ring fixture switched vctrl to a PWL source, the fit read one period at every control voltage. The fit uses its own fixture with DC sources.

**Pump bench aborted at larger steps.** ngspice stopped at the first detector edge whenever the step limit was above 5 ps, because the wire capacitors fall below the default `chgtol` and nothing else shortened the step into the edge. With `chgtol=1e-18` the bench runs with steps up to 50 ps and agrees with a 20 ps reference within 0.13 ps.

**Held C1 disturbed after a preset from rest.** Presetting the filter with `.ic` and starting from rest left the 124 pF held C1 sharing charge with uncharged device capacitance, and it drained through the switches for over 100 ns at slow. The pump bench starts each case from an operating point, with a `.nodeset` from a short run from rest, and holds every filter capacitor node by a source whose current is counted.

**Seed changes inside a transient.** Altering `delvtrand` at a pause aborted at fast just after the resume, and a DAC code change took about 40 ns to settle there. Each pump case has its own transient.

**Window charge read from a ringing source.** A source that holds a capacitor makes its current change sign every trapezoidal step, so a window end interpolated between steps picks up a false charge. The pump bench puts a PWL corner at every window end and integrates on the samples.

**A pause read as a failed convergence.** ngspice reports the first `stop` and `resume` of a transient as "too many iterations without convergence", although the run is the same as without the pause. The pump and duty benches accept that line only as the note of a pause and check the pause times themselves.

**Duty windows off by rounding.** `$&` prints six digits, so stop times and measure windows came out up to 1 ps off at a few hundred nanoseconds, which moved a window mean by 0.6 mV. The duty bench passes the window ends to `meas` by vector name, and takes the mean as `meas integ` over the window length, because `meas avg` on an uneven time grid read 0.5 mV low.

**Long PWL clocks.** ngspice scans the whole PWL source at every time point, and 24,000 points cost 26 s over 1.2 µs. The duty bench's clock is a pulse source altered in flight.

**Duty read before it settled.** Two successive windows that agreed passed at the turning points of the ringing 7 GHz response, up to 2.7% off, and 0.57 ns windows passed on plateaus at slow (48.56% against 49.1% settled). The duty bench needs three 0.857 ns windows within 0.1%.

**Control variables shadowed by node names.** In the ring block bench, variables named `b1` to `b4` became the band-bit node vectors after a transient, so vctrl seemed not to step. They were renamed.

**Gmin stepping left the filter's switch gates off the supply.** With every signal node of the filter on a source, the devices' internal nodes make the matrix singular, and ngspice falls into dynamic gmin stepping (about 280 iterations an operating point). At 125 °C it ended with the preset gates at 0.7031 V on a 0.7 V supply, which moved the preset ties 1.5% (filter fit, tt at 125 °C, schematic). Source stepping alone failed at slow and −40 °C. `.option rshunt=1e12` gives 0.69997 V and converges at every condition.

**The sweeps nearly missed a filter with a larger R3 short.** The model gave `mid` no capacitor. With the R3 short at 176 fins the wide-state sweeps missed the network by 0.92% against the fit's 1% limit (scratch filter at fast and 125 °C, schematic). `mid` now has its capacitance, measured in the wide state, and the worst miss is 0.41%.

## Logic layout

**Reset release bound that could never be met.** The bound from `rst_n` to the `fb` counter was first set to one `fb` period, 900 ps, and failed by 139 ps in the flow's timing. `set_max_delay` from a port counts the port's 1 ns input delay as well, so the bound is 1900 ps, the input delay and one `fb` period.

**Planted layout fault too thin to catch.** A flow that repairs the slow corner only left a hold slack of −0.0002 ns at fast, because the logic has almost no short paths. A fault that depends on a fraction of a picosecond would fail to be caught after any small change of the flow, so the planted fault stops the detailed router early instead, which leaves 16 violations.

**Flow three times its CPU budget.** The flow takes about 31 CPU minutes against the 10 that the plan allows, 20 of them in detailed routing. Area mapping gave more cells, and a lower placement density or a 25% utilisation cut the router's time by at most a sixth. Every reference-domain register is a falling-edge flop with an asynchronous reset, which the kit's library lacks, so each becomes a set-reset flop with its own clock inverter and tie cell, about a fifth of the 4021 cells. The layout fault therefore runs at release only.

**Lower utilisation did not shorten routing.** At 25% core utilisation the flow bench took 25.4 CPU minutes, 16.8 of them in detailed routing, the same as at 40% on the same machine. With the placement density also lowered to 0.30 it took 27.4. Most of the router's time goes into its first two iterations, 7 to 8 CPU minutes each, whatever the die size. The cause was not found, so the floorplan stays at 40%.

## Noise and jitter

**R3 over its share of the jitter budget.** The budget gave R and R3 together 1.4 ps, and the jitter bench at tt found 3.27 ps from R3 alone and 3.79 ps in all, against 5 ps. R3's 5 kΩ put about 9 nV/√Hz on vctrl with nothing below its 40 MHz pole to filter it, and the ring gain at the 7 GHz lock point is 20.2 GHz/V rather than the 16 GHz/V of the filter's design point. R3 is now 1.25 kΩ with C3 = 3.2 pF, and the held C3's join, hold and short switches are scaled with C3, which gives 1.49 ps from R3 and 2.36 ps in all (`make jitter`, estimate, before the lvt bypass).

**Device parts of `.noise` missing.** ngspice keeps each device's part of the output noise (`onoise_<device>_1overf`) only when the sweep has a points-per-summary argument, and `wrdata` stopped on a missing vector. Every `noise` line of the bench ends with a summary count of 1.

**`.noise` operating point failed with the supply as input.** The first ring `.noise` named the supply, which has no AC value, as its input, and the operating point inside `.noise` stopped with "Too many iterations without convergence". A separate `Vnoise_input` with `ac 1` serves as the input in every `.noise` of the bench, and every run converges. It was not isolated which of the changes made at the same time cured it.

**Linearity of the kicks read too high.** The 1 fC kick lands about 0.4% of a period later in phase than the 0.5 fC kick beside it, because the first kick has already shifted the ring, and on the steep part of the ISF that read as 4.6% nonlinearity. Each large kick is now compared with the small-kick ISF interpolated at its own measured phase, which gives 2.9% against a 5% limit.

## Closed loop

**Bring-up loop acquired in the wrong direction.** With every block as a stand-in, the loop started from a 200 ps late feedback edge and pumped down, slipping cycles until cycle 43. The stand-in PFD's flip-flops kept running while the logic held the pump off, so an fb edge during reset left `dn` set, and at release the PFD was one edge behind. Off mode now holds both flip-flops reset, as the transistor PFD does by blocking their arming, and the stand-in loop locks in cycle 19.

**Loop filter sized for the wrong ring gain.** The plan assumed 5.8 GHz/V at 5.25 GHz, and the ring measures 9.1 GHz/V at tt. With the plan's values the crossover would have been 1.6 times too high. R, C1, C2 and R2a were rescaled by the plan's rules to 1.8 kΩ, 77 pF, 6.9 pF and 3.6 kΩ.

**Follower moved to the C1 node made the switch worse.** The follower was moved from vctrl to the C1 node, so that the held 8/9 of C1 would join at the voltage of its own node. In the 40-cycle loop run at tt (`python3 bench/loop.py --corner tt`, schematic, first loop's ring and filter) the step at the switch grew from 0.21 to 0.68 mV and the phase error went to −40 ps after the switch, with no cycle within 20 ps at the end. The loop model on the example parameters gives the same (1.2 mV and −63 ps at cycle 40, against 0.28 mV and −5 ps with the follower on vctrl). In the tail of the wide transient the phase error is still −14 to −23 ps, and the C1 node then sits above its final value by the tripled proportional drop, while the mean of vctrl is already near the final value. The follower went back to vctrl for the next step.

**Filter rescaled to the reworked ring.** The reworked ring has 16.1 GHz/V at 5.25 GHz (3.07 f per volt), against 9.1 GHz/V before, so code 16 gave a 6.3 MHz crossover in lock (loop equations on the tt fit). By the plan's rules, with the bypass switch in series with R, R is now 1.0 kΩ, C1 140 pF, C2 12.4 pF and R2a 2.0 kΩ.

**Held C1 joining at the wrong voltage after the rescale.** With C1 at 140 pF, the 88-fin hold switch (256 Ω) kept the held 8/9 of C1 32 ns behind the mean of vctrl, and in the loop model at tt the phase went to −65 ps after the filter switch. A faster hold overshoots the other way, because holding C1 at the mean of vctrl carries the whole proportional correction into the integrator. With a 176-fin switch the loop run at tt settled (21 cycles within 20 ps, `python3 bench/loop.py loop --corner tt`, schematic), but at fast the phase overshot to +30 ps and stayed there (0 cycles), as the faster follower and switch at fast shorten the lag. The follower now takes its input from `mid`, the junction of R and R2a, two thirds of the way from C1 to cp, whose mean keeps the mean of vctrl across the switch without relying on a lag, and the C1 hold switch has 352 fins (6 ns). In the loop model on the sets fitted at tt and fast, the error over the last 10 of 40 cycles is then within 10 ps at both, and within 16 ps for loop gains from 0.9 to 1.25 of nominal.

**A drift run counted a ratio that never locked.** The model's sweep wrote a ratio that had not locked by the end of its window with failed 0 and its last 50 cycles' mean, and the model bench took that as a lock point with a margin. The sweep now marks the ratio missed with vctrl nan and lists it, and `bench/loop.py` fails on any miss and names the ratio and run. A drift from `tests/cases/model_example.txt` to the same ring 1.5 times faster missed all 15 ratios with failed 0 (`tests/test_model_misses.py`, model).

**The filter fit read the subcircuit's parameters.** The fit took R, C1, C2, R3 and C3 from the `.subckt` line, and the model typed the held fractions and scaled one switch resistance by fins, so a held C3 typed wrong on its device line left pm_lock unchanged. The fit now measures the filter's admittance in every state at each condition and checks the fitted network against impedance sweeps within 1%. With the held C3 typed as 7 C3 the model bench at tt gives pm_lock 21.7° against 46.8° (`python3 bench/loop.py model --corner tt` on a patched copy, model).

**Held C1 lifted by the loop run's start from zero.** At slow the held 8/9 of C1 joined 0.31 mV below the period mean of mid on transistors, while the model had it 0.09 mV above, and the two differed by 15.4% (`python3 bench/loop.py loop --corner slow`, schematic and model). Short decks of the PFD, pump, filter and follower at slow showed that pump ripple on mid of up to 1 mV peak to peak moves the held level by less than 3 µV. The cause was the start: the follower's copy of the held C1 began at 0 V, so the follower drove hold to 0.51 V for 10 ns, and its gate-node leads had not recovered by the switch. With the copy preset alongside the filter, the held C1 joins 0.07 mV above mid and the agreement at slow was 7.9% on the filter with R3 at 5 kΩ.

## Fractional mode

**p3 acted on the cycle under way.** The counter read p3 through a plain gate into the second cell's modulus, so p3 acted on every edge of the cycle. With P and S launched on fb's falling edge, a change of p3 set the length of the cycle already running, and a seeded modulus sequence gave 14 wrong periods at tt (7 at 12.91 GHz, 7 at 3.43 GHz, vco bench, schematic). The integer divider check had hidden it, because it skipped the first period after each ratio change. A static master-slave flop now holds p3 from fb's rising edge, every period after the two that start the counter is checked, and the sequence gives no wrong period at tt, slow and fast.

**Time step near 3.5 GHz.** A step of 5.8 ps stopped ngspice with "timestep too small" at a divider edge in the sequence near 3.5 GHz. That run is capped at 4 ps. With the straps launched seven ring periods after fb falls, the fast corner's run stopped at 4, 2.5 and 2 ps and ran through at 3 ps, so a stopped run is repeated at 3 ps and then at 2.5 ps. No cause was found in the circuit.

**Steady sink current read as drift.** The pump bench checks that its operating point is steady from the mean current into the held filter over two halves of the nanosecond before the first edge. It moved each half's end to the nearest sample but divided by the nominal half, which turned the 13.4 µA sink into a 7% step and 56 ps of drift. The means are now taken over the exact halves.

**New devices moved every seed.** The pump bench draws each device's threshold offset in netlist order from one stream a seed, so the six sink devices shifted the draws of every later device and the ten seeds became a new sample. The static phase error at tt went from 14.97 to 18.44 ps with the sink off. With the sink devices left nominal, the same run gives 14.94 ps, so the change is the sample, not the circuit.

**Sink-on spur judged at code 31.** With the sink on, the pump bench first judged the reference spur at code 31, the integer spur's worst case, and read −36.4 dBc at tt. The trim never sets code 31 near 7 GHz at tt, where ICP·KV is 1.7 times what calibration gives, so the figure is now taken at the band and code that calibration gives ratio 28.

**Sign of the mean lead.** The model harness first averaged the reference edge less the fb edge, a negative lead. The bench's check that the lead sits at the charge curve's balance caught it on the first bent-curve run (−0.694 against 0.696 ns). The harness now averages fb less the reference, and the check stays.

**Negative delay in the pump check.** A cycle with fb ahead of the reference gave a negative delay in the pump model's own check, and Verilator stopped with "process that should've been resumed at an earlier simulation time". The reference edge now comes 0.5 ns into each cycle.

**Frequency window opened too early.** The logic bench first fitted a word's mean frequency over 2048 cycles from its lock, and words read up to 4.2 kHz off at tt, more than the 3.8 kHz step, because the loop still settles after the filter switch. The window now opens 1024 cycles after lock, and every word comes within 96 Hz.

**A 0.4% error not always caught.** A 0.4% error slips about 1 ns a 64-cycle window, which the plan expects an unequal window to show within four. With the modulator moving each edge by ±0.57 ns, the edges at the outer bounds of four windows can make up the lost edge, and the detector declares lock for one window once in each slip at 9 to 10 of 16 phases. The Acquire timer still ends such a loop flagged, because lock never holds the 1000 edges that would restart it. The cases stay in the lock detector bench as listed misses.

**The word crossed in two transfers.** In the fractional loop run, FRAC written at edges 2 and 3 and CTRL.frac at edge 7 changed the word twice, so the integer word with the new fraction went first and the fractional one five cycles later. Writing both bytes and CTRL.frac before edge 7 sends one word, and the moduli vary from cycle 15.

**Modulus 14 in the bring-up path.** CTRL.frac hands P and S to the modulator at once, and until the fb side has taken a word the modulator drives its reset modulus 14. On the model, a CTRL.frac write at edge 4 of the override entry threw the phase off by more than 1 ns for four cycles. The fractional loop run writes CTRL.frac at edge 6, after the fifth falling fb edge. The logic itself still allows the early write.

**Modulator missed the fb period.** The 16-bit accumulators came out of synthesis as ripple-carry chains, about 1.45 ns at the slow library against the 640 ps of fb at the ring's top over modulus 11. The input and the three accumulators are cut into four-bit slices with registered carries, which gives the same sequence of y six steps later.

**Straps into the word codes.** The straps arrive 1 ns after the rising reference edge and fed the word-code arithmetic, which failed setup by 0.8 ns. They are stable from reset to edge 1, the only edge at which a register takes them, so they are timed over two periods.

**P and S bound and the fb tree.** A first bound of 420 ps on P and S failed by 102 ps after clock tree synthesis, because the fb tree adds 180 to 250 ps before the launching register. The bound is the 480 ps until fb rises again at modulus 11.

**Path group named with a space.** OpenSTA read the group name "path delay" as two groups and returned every path. The flow's report script passes it as a one-element list.

**p2 read while the third cell ran free.** After a modulus-11 cycle the counter's third cell runs free while the held p3 is low, and a late p2 shifted its phase when it rejoined the chain. At tt with a 5 GHz clock, straps launched 1000 ps after fb fell gave a wrong period after every 11, so p2 had to settle within four ring periods, 240 ps at the fast corner's top, where the routed logic gives up to 427 ps. While p3 is held low the third cell is now forced to not p2, so every strap need only settle before fb rises again. The vco bench's stand-in launches the straps seven ring periods after fb falls, close to that bound.

**Thirteen bits did not hold a tap count.** The tap counts were to be narrowed to 13 bits, but count × N reads about 8400 for band 8 in ratio 28's search at tt and would reach 17080 for band 0 at fast. A search counts band 16 and then only bands within 1.5 times its target, so the table keeps 14 bits and saturates.

**A smaller logic did not route faster.** Cutting the fractional logic from 13769 to 11167 cells (the tap table without reset, a shift-and-add product, a narrower division) lowered its power from 12.8 to 4.1 mW, but detailed routing took 57 CPU minutes against 47, because it began with 1921 violations and needed five iterations to clear them. A try at 25% utilisation began with as many violations and was stopped.

**Spur deck at fast lost its operating point again.** With the sink's devices in the pump and the doubled C3 join switch, the spur deck's operating point at fast failed once more (singular matrix at the internal nodes of the filter's open switches, then gmin and source stepping failed), so the pump bench stopped at fast in the `signoff run` of commit 294c63b. The deck now skips the plain Newton operating point and goes straight to gmin stepping (`noopiter`), which converges with the same 1 TOhm shunts. The pump bench at fast then gave 16.85 ps and −111.7 dBc against a floor of −122.3 dBc, and at slow 19.18 ps and −106.9 dBc, as before (`python3 bench/pump.py`, schematic).
