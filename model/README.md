# Loop model

The loop model is SystemVerilog with real numbers, one module a block, and runs with the logic of `rtl/` in Verilator. Its parameters are fitted at each corner to short transistor benches, and it is used for cold start, calibration, ratio changes, temperature and supply drift, and every figure that needs a long run.

| Module | File | Block |
|---|---|---|
| `ring_model` | `ring_model.sv` | Ring, prescaler and pulse-swallow counter |
| `pfd_model` | `pfd_model.sv` | Tri-state PFD with its reset delay, modes and `near` flag |
| `pump_model` | `pump_model.sv` | Charge pump and its current DAC |
| `filter_model` | `filter_model.sv` | Switchable loop filter with its switches |
| `follower_model` | `follower_model.sv` | Class AB follower on the held capacitors |
| `ingra_model` | `ingra_model.sv` | The blocks above with `ingra_logic`, unchanged |
| `plant_driver` | `plant_driver.sv` | `ingra_model` with the reference, reset, straps, bus access and cycle records, for both tops |
| `model_harness` | `model_harness.sv` | Top of the build: parameter files, scenarios, results |
| `logic_bench` | `logic_bench.sv` | Top of the logic bench: cases and checks |
| (package) | `model_pkg.sv` | Parameter set, file reader, tables and the filter step |
| (package) | `bench_pkg.sv` | Reference period, settling window and the ratio circuit of both tops |

## Blocks

The ring's period is `T0(v) + units(code) · S(v)`. `ln T0` and `ln S` are interpolated in `ring_volts` by a monotone cubic, which has a continuous slope. Outside the table they go on with the end slope, which fades over 0.1 V, so the ring neither stops nor runs away far outside 0.25 to 0.45 V. The control voltage is held within 0 to vdd. The dividers count the ring's phase, which is integrated over the exact mean of vctrl between samples, so a change of vctrl or of the band never loses phase. fb rises each time the count passes a whole multiple of N, and falls two ring periods later. A new N (from `p`, `s0`) takes effect at the next rising fb edge, as the counter samples P and S while fb is high. In fractional mode the modulator of the logic launches them on the falling fb edge, so each modulus divides the cycle after the one in which it was launched. The count starts at zero at time zero, so the first fb edge comes N ring periods after it. Above `divider_max_hz` the prescaler is taken to miss every other ring edge, so fb slows and the loop runs away upwards as it does on transistors.

The PFD sets `up` at the rising reference edge and `dn` at the rising fb edge. `pfd_skew_s` delays whichever path is the slower one. Both outputs clear `pfd_reset_s` after both are high, and an edge that arrives during the reset is lost. Mode 00 holds both outputs low, 10 arms the up side only, so `up` stays high from the next reference edge, and 11 does the same for `dn`. `near` is set 100 ps after each rising reference edge. In mode 01 it is high when the latest fb edge lies from `pfd_near_early_s` before the reference edge to `pfd_near_late_s` after it. In the other modes it is high only when both outputs are low, as the gate in the schematic reads it.

The pump drives `Iu (offset + code)` times the scale of the table at the cp voltage into cp while `up` is high, takes the same with the down scale while `dn` is high, and adds the leakage at all times. The scales are interpolated like the ring table, are straight beyond its ends and never fall below zero. The up current is zero at and above vdd, the down current at and below 0 V.

In fractional mode the logic's `frac` output switches the offset sink on, and the charge of each cycle follows the fitted charge curve (`frac_offset_s`, `frac_charge_s`) instead of the two currents. The curve gives the net charge of a reference cycle against the lead of the reference edge over the fb edge, in seconds of up current, and the model multiplies it by its own up current at the code and cp voltage in use. The sink draws the intercept of the curve's straight-line fit over every cycle, the up pulse delivers its width, and the overlap of both pulses, which lasts `pfd_reset_s`, carries whatever remains of the curve at that cycle's lead. A cycle in which `dn` rises first takes the two currents as in integer mode, with the sink. The curve is a monotone cubic through its points and straight beyond them, so a lead outside the fitted span extends the end slopes.

The filter is the network of `spice/filter.sp` (see its table below). Each resistor, each capacitor, the part of each capacitor that is held in acquisition and each closed switch have their own value in the parameter file, fitted to the filter's measured admittance (see Filter fit below), so the model assumes no value or size of the schematic. The follower output is a source, so seven nodes remain, among them the junction of R and R2a (`mid`) with its few femtofarads. For each setting of `wide`, `preset` and `trim` the model finds the modes of that network once, and between events it advances them by their exact solution with the pump current and the follower output held. The charge of a pump pulse is therefore exact to the femtosecond resolution of its start and end, however short it is.

| Switch | Closed in | Resistance | Joins |
|---|---|---|---|
| R2a bypass | lock | `filter_lock_r`, first | C1 side of R to c1 |
| C1 join | lock | `filter_lock_r`, second | held C1 to c1 |
| C2 join | lock | `filter_lock_r`, third | held C2 to cp |
| C3 join | lock | `filter_lock_r`, fourth | held C3 to vctrl |
| C1 hold | wide or preset | `filter_hold_r`, first | held C1 to the follower |
| C2 hold | wide or preset | `filter_hold_r`, second | held C2 to the follower |
| C3 hold | wide or preset | `filter_hold_r`, third | held C3 to the follower |
| R3 short | wide or preset | `filter_hold_r`, fourth | cp to vctrl |
| Preset ties | preset | `filter_preset_r` | cp, c1 and vctrl to the follower |
| Trim tie | trim | `filter_trim_r` | C1 side of R to the follower |

Lock means neither `wide` nor `preset`. The logic drives `wide` with `preset` and with `trim`, so the held capacitors sit on the follower in both. In the schematic C3/8 stays on vctrl in every state and C2 gives up as much, and the fit finds the fractions that result.

The follower output slews at `follower_slew_v_s` while its error asks for more, and otherwise follows its input plus `follower_offset_v` as a single pole at `follower_bandwidth_hz`. Its input is the junction of R and R2a (`mid`, tap code 00) or `tap_volts` in the order 3/7, 1/2, 4/7 (codes 01, 10, 11). `mid` is a node of the filter network like the others. Between samples the input is taken to ramp, and the filter holds the follower output of the last sample. The single pole averages the ripple that the pump pulses leave on `mid` in the wide state, as the transistor follower does. The transistor follower feeds back through a copy of the C1 hold switch and the held C1, so there the held C1, not the follower output, follows the input. The model drives its output to the input and leaves the held C1 one switch time constant behind (about 6 ns), so it overstates the lag of the held C1 at the filter switch. The loop bench's settling_error includes that difference: 3.8% at tt and 8.3% at slow in its development runs (`python3 bench/loop.py loop --corner C`, schematic against model).

## Time steps

Every edge is an event at its exact time, resolved to 1 fs: reference and fb edges, the PFD outputs, the logic outputs and software writes. At each event the filter advances its exact solution to that time, and every 250 ps in between it takes a fixed step, at which the follower, the pump's voltage dependence and the ring's count are brought up to date. The ring predicts its next fb edge from the count rate, asks for a sample a little short of it, and fires the edge when the count is due within 5 fs. `late_edge_max_fs` reports the largest lateness of an fb edge in a run. On the example file, steps of 250 ps and 1 ns move no phase error of the 40-cycle step by more than 0.13 and 0.52 ps against a step of 50 ps. Set another step with `+filter_step=SECONDS`.

## Parameter files

A parameter file holds one operating condition (process, supply and temperature). It is plain text with one parameter a line: the name, then its values, separated by spaces. Blank lines and text after `#` are ignored. Every name below must appear once with exactly its count of values, and an unknown name is an error, so a file from an older fit never runs silently. Units are SI.

| Name | Values | Unit | Meaning |
|---|---|---|---|
| `vdd` | 1 | V | Supply |
| `temp` | 1 | °C | Temperature, for information |
| `ring_volts` | 5 | V | Control voltages of the ring table, rising |
| `ring_t0` | 5 | s | Ring period at band 0, at each of `ring_volts` |
| `ring_unit` | 5 | s | Period added by one unit of band weight, at each of `ring_volts` |
| `ring_weights` | 5 | units | Weight of band bits b0 to b4 |
| `divider_max_hz` | 1 | Hz | Highest ring frequency at which the dividers count: the model's own band 0 where the pump stops rising, the point at which the vco bench checks the dividers on transistors |
| `pfd_reset_s` | 1 | s | Width of the reset pulse, both outputs high |
| `pfd_skew_s` | 1 | s | Delay of the down path less that of the up path |
| `pfd_near_early_s` | 1 | s | Largest lead of feedback for which `near` is set |
| `pfd_near_late_s` | 1 | s | Largest lag of feedback for which `near` is set |
| `pump_unit_a` | 1 | A | DAC unit current Iu, ICP = Iu (offset + code) |
| `pump_offset` | 1 | units | DAC law offset |
| `pump_volts` | 5 | V | Pump output voltages of the pump table, rising |
| `pump_up_scale` | 5 | | Up current over Iu (offset + code), at each of `pump_volts` |
| `pump_dn_scale` | 5 | | Down current over Iu (offset + code), at each of `pump_volts` |
| `pump_leak_a` | 1 | A | Current into the pump output with the pump off (positive charges it) |
| `filter_r` | 1 | Ω | R, with the corner's spread |
| `filter_r2a` | 1 | Ω | Series resistor added in acquisition |
| `filter_c1` | 1 | F | C1, both parts, with the capacitance of the devices and wires on them |
| `filter_c2` | 1 | F | C2, likewise |
| `filter_r3` | 1 | Ω | R3 |
| `filter_c3` | 1 | F | C3, likewise |
| `filter_c_mid` | 1 | F | Capacitance at `mid`, the junction of R and R2a, out of lock |
| `filter_held` | 3 | | Held fractions of C1, C2 and C3 (their parts on zero_held, shunt_held and pole_held) |
| `filter_lock_r` | 4 | Ω | Switches closed in lock: R2a bypass, C1, C2 and C3 joins |
| `filter_hold_r` | 4 | Ω | Switches closed in acquisition: C1, C2 and C3 holds, R3 short |
| `filter_preset_r` | 3 | Ω | Preset ties of cp, c1 and vctrl |
| `filter_trim_r` | 1 | Ω | Trim tie |
| `follower_offset_v` | 1 | V | Held voltage less input voltage, in DC |
| `follower_slew_v_s` | 1 | V/s | Largest rate of the held voltage on the held load |
| `follower_bandwidth_hz` | 1 | Hz | Small-signal bandwidth on the held load |
| `tap_volts` | 3 | V | Follower taps 3/7, 1/2 and 4/7 |
| `frac_offset_s` | 8 | s | Leads of the reference edge over the fb edge at which the charge curve was measured, rising, over the modulator's excursion around the sink's lead |
| `frac_charge_s` | 8 | s | Net charge into cp in one reference cycle with the offset sink on, at each lead, over the up current of the pump at the fit's code and cp voltage |

The ring period is `T0(v) + units(code) · S(v)`, where `T0` and `S` are interpolated in `ring_volts` and `units(code)` is the sum of the weights of the bits set in the band code. Band 0 is the fastest.

A value is a decimal number with an optional exponent (`77e-12`, not `77p`). The reader also refuses a table whose voltages do not rise, a non-positive period, resistance, capacitance, unit current, slew rate or bandwidth, a negative weight, scale or reset width, and a held fraction outside 0 to 1. It also refuses a charge curve whose leads are not positive and rising, whose charge does not rise with the lead or does not change sign within the leads, and a zero `pfd_reset_s`, in which no overlap could carry the curve. Write `pfd_near_early_s` as a positive lead (116 ps is `116e-12`). The model uses its magnitude, so a fit that gives the window edge as fb minus ref (`-116e-12`) reads the same. `tests/cases/model_example.txt` is a synthetic file near the present design at tt, not fitted to any run. Until the fit measures the charge curve, the files in `tests/cases/` and those the loop bench writes carry the ideal curve of a sink of 0.2 ICP, the lead less 0.8 ns, and say so in a comment.

### Filter fit

The fit (`bench/ingra/fit.py`) measures the filter subcircuit of the netlist at each condition in two ngspice runs, with `wide`, `preset` and `trim` at the logic levels of lock, wide, preset and trim. In the first run every node of the network is held at half the supply by a source and one node at a time is driven at 10 MHz, so the currents into the held nodes give the short-circuit admittance between every pair of nodes and at each node. Each conductance there is the sum of the branches that conduct in that state, so R, R2a, R3 and the twelve switches come from a linear least-squares fit to all of them, each weighted by its own value. The capacitance at a node is the imaginary part of its admittance in lock over ω, with every other node held. That of `mid` is taken in the wide state, because in lock the bypass ties it to c1, where it does not show, and its channel adds a third to it. In the second run a current is swept into cp in every state, and a voltage onto hold in the wide state, from 100 kHz to 1 GHz, with hold on a source as the follower holds it.

| Check | Limit |
|---|---|
| Every measured conductance, whether the network has a branch there or not, against the fit | 0.1% of itself, or of the smallest branch conductance |
| Every node in each sweep, against the fitted network | 1% of the cp voltage, or of the 1 V on hold |
| A capacitor on a node to which the network gives none | refused |

On the fits of `make model-cases` (2026-12-21) the conductances matched within 0.001% and the sweeps within 0.26% at every condition of tt, slow and fast, and any one value of the network made twice or half as large misses a sweep by 1.3% or more (mid's capacitance halved at fast is the least). The two runs take 1 to 5 CPU seconds a condition on a shared machine.

## Build and run

`model/model.mk` provides two targets. Build products go to `build/model/`.

| Target | Action | Time |
|---|---|---|
| `model` | Builds `build/model/ingra_model` with Verilator 5 from the model and the sources of `rtl/logic.mk` | 1 min |
| `model-check` | Runs the phase step on the example file for 150 cycles, checks lock by cycle 25 and the phase within 20 ps over the last 10 cycles, and checks that a file without `tap_volts` and one whose charge curve falls are refused | under 1 s |

The fragment includes `rtl/logic.mk` when it has not been included yet, so the model always builds with the logic as it stands. Run the model with plusargs:

```
build/model/ingra_model +scenario=step +params=FILE +out=FOLDER [+ratio=28 +band=B +dac=16 +vctrl=V +phase=200e-12 +cycles=40]
build/model/ingra_model +scenario=changes +params=FILE +out=FOLDER [+window=1000]
build/model/ingra_model +scenario=drift +params=FILE_A +params_b=FILE_B +out=FOLDER
build/model/ingra_model +scenario=fractional +params=FILE +out=FOLDER +words=27:24248:32768,... [+window=1000]
```

| Plusarg | Default | Meaning |
|---|---|---|
| `+scenario=` | `step` | `step`, `calibrate`, `changes`, `drift` or `fractional` |
| `+params=` | (needed) | Parameter file, file A of the drift case |
| `+params_b=` | (needed by `drift`) | Parameter file B |
| `+out=` | (needed) | Existing folder for the CSV files |
| `+ratio=`, `+dac=` | 28, 16 | Straps of the step |
| `+band=` | nearest the target at the 1/2 tap | Band strap of the step |
| `+vctrl=` | where that band gives N × 250 MHz | Preset of every filter node and the follower |
| `+phase=` | 200e-12 | Lag of the fb edge after the first reference edge |
| `+cycles=` | 40 | Reference cycles of the step |
| `+window=` | 1500, or 1000 for `changes` and `fractional` | Reference cycles recorded after each RATIO write or word |
| `+words=` | (needed by `fractional`) | Words as `RATIO:FRAC:CYCLES`, comma-separated, with the cycles of ring phase to record after each relock (0 for none) |
| `+calibration_cycles=` | 200000 | Cycles after release within which STATUS.calibrated must rise |
| `+filter_step=` | 250e-12 | Fixed filter step in seconds |

Results are printed as `name = value` lines, progress as lines that begin with `model:`. A bad parameter file, plusarg or folder, a calibration that never ends, and logic without a sequencer each stop the run with a message and exit status 1. `+verilator+quiet` drops Verilator's closing report.

## Scenarios

**step** starts as the transistor loop run does. The straps set override, the ratio, the band and the DAC code, every filter capacitor and the follower output are preset to vctrl, and the ring runs from time zero. `rst_n` falls at 20 ps, one falling reference edge at 50 ps loads the straps, the first rising edge is placed so that the fb edge after it is late by the phase step, and `rst_n` rises a quarter period before that edge. The phase error of a cycle is the fb edge nearest the reference edge, within half a period, less the reference edge. `locked` and `wide` are read 0.1 ns before the next rising edge, and `lock_cycle` and `settle_cycle` are the first cycles from which `locked`, or an error within 20 ps, holds to the end, as `bench/loop.py` counts them. `switch_step_mv` is the largest move of the period mean of vctrl over the 10 periods after the filter switch against the period before it, with periods bounded at falling edges.

| File | Columns |
|---|---|
| `step.csv` | cycle, ref_s, fb_s, error_s, vctrl_v (at the reference edge), locked, wide |
| `step_nodes.csv` | cycle, time_s (falling edge), cp_v, c1_v, vctrl_v, zero_held_v, shunt_held_v, pole_held_v, hold_v |

**calibrate** starts cold. Every filter node and the follower start at 0 V, the override strap is clear and RATIO is strapped to 14. The harness polls STATUS every 16 cycles until `calibrated` rises, then writes RATIO from 14 to 28 in turn and records `+window` cycles after each write. The lock time runs from the write to the rising edge of `locked` that holds to the end of the window. The settled error is the mean of the last 50 cycles, and the settling time runs from the write to the reference edge from which the error stays within 20 ps of it. vctrl at lock is the mean over the last 50 cycles. A ratio that is marked failed, or that does not lock or settle within the window, is a miss. Its row reads `missed` 1 and vctrl `nan`, it is counted in `calibrate_misses` and listed in `calibrate_missed_ratios`, and it is left out of the other figures. The model and loop benches (`bench/loop.py`) fail on any miss and name the ratio and the run.

**changes** runs the calibration and the sweep, then all 210 ordered ratio changes in one Eulerian circuit through the complete directed graph on 14 to 28, starting at 28. Each change is measured from its write like a sweep step, and its relock time is the larger of the lock and settling times. **drift** runs the calibration and the sweep with file A, switches every block to file B at once, taps included, and sweeps the ratios again without a new calibration.

| File | Columns | Figures printed |
|---|---|---|
| `calibrate.csv`, `drift_calibrate.csv`, `drift.csv` | ratio, band, dac, failed, missed, vctrl_v, lock_s, settle_s | `calibration_s`, and for each file `*_misses`, `*_missed_ratios` (comma-separated, or `none`), `*_lock_max_s`, `*_settle_max_s`, `*_vctrl_low_v`, `*_vctrl_high_v` (`nan` when every ratio missed) |
| `changes.csv` | from, to, missed, lock_s, settle_s, relock_s | `changes`, `change_misses`, `relock_max_s`, `relock_mean_s`, `relock_worst_change` |
| `fractional.csv` | ratio, fraction, write, band, dac, failed, missed, vctrl_v, lock_s, settle_s, relock_s, cycles, modulus_mean, lead_s | `frac_words`, `frac_misses`, `frac_missed_words`, `frac_relock_max_s`, `frac_relock_worst_word`, `frac_modulus_checks`, `frac_modulus_mismatches` |
| `phase_RATIO_FRAC.csv` | cycle, residual_cycles | |

**fractional** runs the calibration, locks the first word's ratio in integer mode, writes its FRAC and enters fractional mode by a CTRL write (0x09). Each later word is written as FRAC (both bytes, timed from the high byte), as RATIO, or as FRAC and then RATIO, and measured from its last write. The fb edges move by the modulator's steps, so settling is judged on the ring's phase at each reference edge against the ideal divider, converted to seconds at the reference, with the same 20 ps window and 50-cycle mean as a ratio change. Its relock time is the larger of the lock and settling times, and `write` names the register that started it. After the relock, a word with a record runs the given cycles more, in which lock must hold throughout. The harness then writes the ring phase less that of the ideal divider (`residual_cycles`, in ring cycles from the first recorded edge), the mean modulus of the divider cycles (`modulus_mean`) and the mean lead of the reference edge over the nearest fb edge (`lead_s`). Over each record it also checks that every divider cycle took the modulus that `p` and `s0` carried at the falling fb edge before it, and prints the checks and mismatches.

A time that was not reached reads `nan` in the CSV files.

## Results on the example file

These figures come from the model on `tests/cases/model_example.txt` (synthetic, no corner, with the first loop's ring gain and filter values and a follower offset of 0.5 mV), with the follower on `mid`.

| Figure | Value | Command |
|---|---|---|
| Lock cycle, switch cycle | 19, 19 | `+scenario=step` |
| Control-voltage step at the switch | 0.78 mV | `+scenario=step` |
| Phase error at cycles 20, 30, 40 | −22.2, −34.4, −26.2 ps | `+scenario=step` |
| Cycle from which the error stays within 20 ps | 47 | `make model-check` (150 cycles) |
| Release to STATUS.calibrated | 209.7 µs | `+scenario=calibrate` |
| Largest relock of the 210 changes | 0.40 µs | `+scenario=changes` |
| CPU time: step, calibrate, changes | 0.01, 4.3, 22.0 s | each scenario above, one core |

The example file gives the follower an offset of 0.5 mV, which alone moves the held C1 by 0.44 mV. The follower's input was chosen with this scenario. With the follower on the C1 node, the step on the first loop's design gave a switch step of 1.2 mV and −63 ps at cycle 40, because in the tail of the wide transient the C1 node sits above its final value by the tripled proportional drop. With the follower on vctrl the held C1 joins at the mean of vctrl, which carries the whole proportional correction into the integrator, and the phase overshoots by a margin that moves with the corner (+25 ps at fast on the fitted set). `mid`, two thirds of the way from C1 to cp, keeps the mean of vctrl across the switch, and with the 352-fin C1 hold switch the error over the last 10 of 40 cycles stays within 10 ps at tt and fast, and within 16 ps for loop gains from 0.9 to 1.25 of nominal (sets fitted for the loop bench at tt and fast).

## Using the model as a plant

A bench that closes the logic around the model instantiates `ingra_model`, whose ports are those of `ingra_logic` for the reference, reset, straps and bus, plus these:

| Port | Direction | Type | Function |
|---|---|---|---|
| `probe` | in | int | Any change asks the filter for a sample at that time |
| `fb` | out | logic | Feedback clock |
| `locked`, `wide` | out | logic | Logic outputs |
| `vctrl` | out | real | Control voltage at the latest sample |
| `vctrl_mean` | out | real | Mean of vctrl over the span ending at the latest sample |
| `sample_span` | out | real | Length of that span |
| `sample_serial` | out | int | Count of samples, which changes at each one |

Before time advances, load a file and make it the active set, and preset the filter and follower if the run does not start cold:

```
model_pkg::parameter_set set = new;
string error = set.load(path);      // empty, or the first error
model_pkg::make_active(set);
plant.loop_filter.preset_all(0.35);
plant.follower.preset_all(0.35);
```

`make_active` may be called again during a run to move every block to another set, as the drift case does. Build with `--timing --timescale 1s/1fs`, since every time and delay in the model is in seconds.

The harness and the logic bench do this through `plant_driver`, which they instantiate as `plant`. It holds `ingra_model` (as `plant.model`) and its signals, and provides the reference clock, the override and reset sequence of the phase step, the bus tasks and a record of every reference cycle (the fb edge nearest the reference edge, vctrl and its integral, `locked` and `wide`). A top calls these through the instance, for example `plant.write_register(ADDRESS_RATIO, 8'd20)`, and keeps its own scenarios and checks.

## Logic bench

`model/logic_bench.sv` closes `ingra_logic` around the blocks of the model, with its own top in place of the harness, and checks the logic as software sees it. It writes and reads the registers over the bus, drives reset and the straps, and watches the state, STATUS.failed and STATUS.calibrated at every falling edge to catch a re-search or a failed flag that no read would see. Each check is an assertion against a named limit. One run takes one parameter set and runs the cases below in order. It prints `case NAME = pass` (or `FAIL`) with its count of checks as each case ends, a `miss CASE: ...` line for every failed check, and finally `checks = N` and `failures = N`. A wait that cannot end, such as a calibration that has not finished 60000 edges after its start, stops the run with exit status 1.

```
make logic-bench                                        # fitted sets and the reset test
build/model/logic_bench +params=FILE [+set=NAME] [+filter_step=SECONDS]
python3 bench/logic.py [--set NAME=FILE ...]
```

`make model` builds `build/model/logic_bench` beside the model. `bench/logic.py` is the sign-off bench `logic`. It builds the bench through `make logic-bench-build`, runs it on `tests/cases/model_tt.txt`, `model_slow.txt` and `model_fast.txt` at once (one process each, in `build/logic-bench/SET/`), and then runs `make test-logic-reset`. It prints `failures_tt`, `failures_slow`, `failures_fast`, their sum `failures` and `reset_unknowns`, with its progress on stderr. It exits with status 1 when a set file is missing, a run stops before its count, or the reset test prints no `reset_unknowns`, and then leaves `failures` out. `--set` runs other files while you develop.

### Limits

| Limit | Value |
|---|---|
| Lock after a RATIO write, or after the event that releases the loop | 3 µs |
| Settling, phase error within 20 ps of the mean of the last 50 cycles | 3 µs |
| vctrl at lock, mean of the last 50 cycles | 0.25 to 0.45 V |
| Lock on the override entry, held from that cycle | cycle 19 |
| Acquire timer, to the re-search and from it to the failure | at least 1000 edges each |
| Start after CTRL.enable is set | 500 edges |
| Kept band against the nearest band at the search voltage | within one count (1/256 of the target) |

The band check takes the model's ring table at the 1/2 tap plus the follower offset, which is where the preset holds vctrl during the search. Two bands whose distances from the target differ by less than one count are equally good picks of a 256-cycle count.

### Test plant

The bench changes the plant only through parameter sets that it makes from the loaded file and moves every block to with `make_active`, as the drift case does, so no block module carries a test knob. A forced ring has `ring_t0` and `ring_unit` at the forced period at every voltage and every band weight at 0, so it runs at one frequency whatever vctrl and band. A slowed ring has both ring tables scaled until band 0 at the search voltage is 5.952 GHz, which lies between the search limits of ratios 26 and 27 (230/256 of 26.5 × 250 MHz). A power-up reset also presets every filter node and the follower to 0 V.

### Cases

| Case | What the bench does | Checks |
|---|---|---|
| `override_entry` | Straps override, ratio 28, the nearest band and DAC 16 from time zero, with vctrl preset and a 200 ps phase step as in the step scenario | Lock by cycle 19 and held to cycle 40, codes as strapped, STATUS 31 |
| `cold_start` | Reset with every node at 0 V, then RATIO 14 to 28 written in turn, 1500 cycles each | STATUS.calibrated rises, no ratio failed, lock and settling within 3 µs, vctrl within 0.25 to 0.45 V, kept band nearest the target |
| `changes` | All 210 ordered ratio changes in one Eulerian circuit, 1010 cycles each | Lock within 3 µs, no failed flag, no re-search |
| `step_at_lock` | A new RATIO written as soon as each lock is declared, 20 steps from 21 up to 28 and down, then held 1100 cycles | Each lock within 3 µs, no re-search, no failed flag, still locked |
| `close_writes` | RATIO 20, then RATIO 24 975 edges (3.9 µs) later | Lock within 3 µs of the second write, no re-search |
| `enable` | CTRL.enable cleared for 200 edges, then set | Start with the pump off while clear, calibrated kept, Start for 500 edges from the write, no new pass, lock within 3 µs |
| `override_write` | CTRL.override set, then cleared, by writes | Acquire one edge after the write with no preset and lock, then Start, preset after 500 to 502 edges and lock |
| `slip_fast`, `slip_slow` | Ring forced 0.5% fast at ratio 28, and 0.5% slow at ratio 14, from the RATIO write for 5000 cycles | One re-search after the timer, STATUS.failed after the re-search and a second timer, state Failed with the pump off and not locked over the last 300 edges, then a good write locks (a BAND write clears the mark of ratio 28) |
| `far_fast`, `far_slow` | Ring forced 3% fast at ratio 21, and 3% slow at ratio 17 | As above, and never locked |
| `recalibrate` | CTRL.recalibrate written with RATIO 22 | Search of ratio 14 with calibrated clear two edges after the write, lock within 3 µs of the pass, every code and mark as in `cold_start` |
| `reset_in_pass` | Reset with straps 21, 5, 9, then reset again for 10 edges 1000 edges into the search of ratio 21, with straps 19, 3, 27 | Every output at its reset value at the assertion and at every change and edge in reset, a full pass after release, lock at ratio 19, every code and mark as in `cold_start` |
| `unreachable` | Slowed ring, reset with every node at 0 V, then every ratio written in turn | Exactly ratios 27 and 28 failed, every other ratio locks within 3 µs, a write of 27 or 28 reads STATUS.failed at once with the pump off from the write edge over 300 edges, then ratio 20 locks |

The slip and far cases leave their ratios marked failed, with the band of the forced ring's re-search, until `recalibrate` runs a new pass.

### Results on the fitted sets

These results come from `python3 bench/logic.py` on the model (no transistor simulation), with the sets fitted at tt, slow and fast by `make model-cases` on 2026-12-21 (refitted with the filter measured at each condition). The run took 2.33 CPU minutes (59 s of wall time, the three sets at once, on a machine shared with other runs), builds included.

| Case | tt | slow | fast |
|---|---|---|---|
| `override_entry`, `cold_start`, `changes`, `step_at_lock`, `close_writes` | pass | pass | pass |
| `enable`, `override_write`, `recalibrate`, `reset_in_pass` | pass | pass | pass |
| `slip_fast`, `slip_slow`, `far_fast`, `far_slow`, `unreachable` | pass | pass | pass |
| Failed checks | 0 of 876 | 0 of 876 | 0 of 876 |

The Icarus reset test in the same run printed `reset_unknowns = 0`.

### Tolerances of the pass comparison

A 1024-cycle trim count can differ by one fb edge with the phase of fb at the start of its window, which neither a reset nor a new pass sets. Where the trim formula puts a code boundary within that spread, two passes store neighbouring DAC codes (ratio 27 at tt on an earlier fit: difference 214 against 213, code 7 against 8). Likewise, where the target lies almost halfway between two bands, a one-count spread picks either (ratio 22 at tt: band 9 against 8, trim difference 131 against 135). `recalibrate` and `reset_in_pass` therefore accept a DAC code within one step of the clean pass with the same band, and a neighbouring band only when it lies within one count of the nearest, with a code within two steps.
