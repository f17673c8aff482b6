Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the requirements and the plan, worked each case through step by step, and reported only faults they could show. Every finding below is fixed in the plan. The last column names the test or run in this repository that covers it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The transistor loop run entered through the start-up sequence. The 2 µs bias wait and a 100 ns preset put the release after cycle 25, so the run could never lock in time, and the preset turned the phase step into a frequency step.
     - Serious
     - Override set at reset enters Acquire directly, released into the wide filter with the register codes, with no wait and no preset. The first detector window opens at the first falling reference edge, so lock is due in cycle 19.
     - Rows lock_typical and lock_corners (loop bench). Override entry case in the lock detector testbench and the logic bench case ``override_entry``.
   * - 2
     - Lock margin at the slow corner fell to 37.6 to 39.6°. The trim saw only the ring gain, while ICP·R from the beta multiplier rises 1.33 times at 125 °C, the taps move with the supply, and the DAC step at code 7 was 10%.
     - Serious
     - The trim measures KV·ICP·R at two control voltages made by the pump current through the filter resistor, with the C1 node held at the 1/2 tap, over 1024-cycle counts. Nominal DAC code 16 (5% step). R re-centred at 2.9 kΩ.
     - Rows margin_lock and margin_wide and the stretch row bandwidth (model bench, every corner, every ratio and drift case, after the trim in ``rtl/sequencer.sv``). The filter was rescaled twice from the measured ring gain (now R = 1.0 kΩ, C1 = 140 pF), and the bias holds ICP·R flat over temperature (finding 13).
   * - 3
     - An acquisition overshoot at the slow corner drives the ring to 8.8 to 9.1 GHz, above the planned 8 GHz divider limit. Dropped counts make the PFD pump up further and the loop latches at the top.
     - Serious
     - The prescaler and the first counter stage divide correctly at the ring's top frequency (band 0, control voltage at the pump's upper limit) at every corner. The model's dividers count up to its own band 0 at the measured pump limit.
     - Row divider_top (vco bench, at ratios 28, 27 and 15). The model carries that divider limit in every ratio change of the model bench.
   * - 4
     - The band search ended on the last code above target, so lock sat up to a full band step below mid-range: 0.235 V at the slow corner, 0.448 V at the fast one, where the local ring gain is 2 to 3 times the measured secant.
     - Serious
     - The search also counts the neighbouring code and keeps the count nearer 64, so lock stays within half a step of mid-range.
     - Rows control_low and control_high (model bench, every corner). The logic bench checks at each fitted corner that the kept band is the one whose frequency at the tap is nearest the target. The search counts over 256 cycles, so the kept count is compared with 256.
   * - 5
     - A band span of 2.4 to 10 GHz at typical leaves 6.47 to 7.0 GHz on code 0 alone at the slow corner.
     - Serious
     - Span at least 2.3 to 11.5 GHz at typical, and each band tunes more than twice the largest step over 0.25 to 0.45 V at every corner.
     - Row band_cover at every corner and the stretch row band_cover_wires2x (vco bench).
   * - 6
     - The lock detector declared lock on a loop 3% off frequency. Two 8-cycle windows are often equal at that error, and lock came at the same time whatever the phase error, up to 0.75 ns at the filter switch.
     - Serious
     - Lock needs two equal windows and the PFD's ``near`` flag at the last 8 reference edges. Lock is lost on any unequal window. A ratio that never qualifies ends in the flagged failure after one band search.
     - Lock detector testbench cases with the loop 3% slow, ``near`` held high and ``near`` from the phase. Logic bench cases ``far_fast``, ``far_slow`` (loop 3% off, never locked, flagged failed) and ``unreachable`` (ratios 27 and 28 flagged, the others calibrated).
   * - 7
     - The 40-cycle loop run ended inside the transient after the filter switch. The error was 127 to 240 ps at cycle 40 and within 20 ps only from cycle 83 to 143, so settling and model agreement could not be read.
     - Serious
     - The loop run lasts 150 reference cycles. Lock is judged by cycle 25 and must hold to the end, and settling and agreement are read over the whole run. Above 30 minutes a corner, the two-run form serves.
     - Superseded by finding 11: the run is the specification's 40 cycles again, and the row settled asks for the last 10 within 20 ps. Rows lock_typical, lock_corners, switch_step, settled and agreement (loop bench, every corner).
   * - 8
     - Static phase error reached 25 to 27 ps at the slow corner with a 60 ps reset, and about 45 ps at the slow corner with ten seeds on small pump sources.
     - Serious
     - Reset delay 20 to 35 ps at every corner with no dead zone at code 31. Up/down mismatch below 10% over the control range at 0.665 V, ten seeds included. Low-leakage filter switches.
     - Row phase_error with ten seeds at every corner (pump bench): 15.0, 15.9 and 13.8 ps at tt, slow and fast, leakage over the whole reference period included. Block benches of the PFD and pump (outside CI).
   * - 9
     - The jitter budget left out the noise of R3 (1.75 ps at 10 kΩ) and let the ring run at 0.1 mW, which alone gives 5.9 ps.
     - Serious
     - Ring at least 0.5 mW at 7 GHz, budgeted at −160 dBc/Hz figure of merit. R3 5 kΩ with C3 0.8 pF. Budget 3.0 ps.
     - Row jitter (jitter bench, typical): 3.79 ps estimated, of which R3 gives 3.27 ps, and the phase noise by source in ``doc/phase_noise.png`` (``make jitter``). Ring power in the ring's block bench (outside CI) and in the jitter bench (0.92 mW at 7 GHz, figure of merit −161.8 dB).
   * - 10
     - CI time. The pump bench ran the ring in 60 seeded cases (25 minutes a corner), which with the loop run and the fault reruns passed 30 minutes on 8 cores.
     - Moderate
     - The ring joins the pump bench for the spur case only. The loop bench's cost is measured at the typical corner first.
     - CPU time printed by ``.ci/run``. The spur case is the only one with the ring in the pump bench.

The reviewers also checked the frequency plan, relock within 3 µs when the divider works, the control-voltage step at the filter switch, pump compliance with moderate device sizes and the power budget, and found them sound.

Cases from the second review
----------------------------

A second reading of the plan and the specification raised three cases, with nothing simulated. Each was run on the shortest bench that shows it; all three held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - State and fix
     - Covered by
   * - 1
     - ``near`` saw only late feedback. Early feedback raises dn first, the reference edge raises up, and the reset clears both, so ``near`` read high at any lead. A ring 0.5% too fast to lock keeps most 8-cycle windows equal, and lock would be declared between slips.
     - Fixed in the PFD: dn, delayed by about 100 ps, is sampled at the reference edge, and ``near`` goes high only when that sample is low. A ring just too fast or too slow still locks briefly between slips while the error passes through the window; the sequencer's Acquire timer rule, written into its pending line, turns that into the flagged failure.
     - PFD block bench, leads and lags of both signs (outside CI). Lock detector testbench with ``near`` from the phase for a loop 0.5% fast and 0.5% slow: its 32 false locks are printed as listed misses until the sequencer exists.
   * - 2
     - Ratio 28 keeps the modulus control low, so no transistor run made the prescaler divide by 3, its critical path. A late or missing modulus control would give every odd ratio a wrong frequency while every row passed.
     - Fixed in the bench: divider_errors counts wrong feedback periods at ratios 28, 27 and 15 with the ring at its top frequency.
     - Row divider_top, vco bench, at every corner.
   * - 3
     - Bands are chosen at start-up. Half a band step, the count error and a later drift in temperature or supply can take the control voltage out of 0.25 to 0.45 V while the loop stays locked, and nothing searches again.
     - Fixed in the ring and the logic (findings 12 and 13). The band search counts over 256 cycles, the band array steps by at most 5.8% at any corner, and every band tunes 18.1% or more each way from any of the three taps (ring block bench, schematic, every corner and the other temperature and supply extremes). The drift at 0.35 V fell to +3.3% at −40 °C, −0.6% at 125 °C, −3.0% at 0.665 V and +2.8% at 0.735 V (tt).
     - Rows drift_low and drift_high (model bench, every corner): calibration at one temperature or supply extreme and lock at the other, every ratio.

Findings on the revised plan
----------------------------

The plan was revised after the first loop had been built and measured, and read again with the same rules. Findings 11 to 16 came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The step budget at the filter switch was 30 times what a settled phase allows. Each millivolt throws the phase 55 to 63 ps off, and the first loop's runs wandered to −22 ps (slow) and +29 ps (fast) after the switch.
     - Serious
     - Step budget of 0.25 mV at every corner and a 40-cycle run. The plan moved the follower to the C1 node. That was built and measured, and it made the switch worse (tt: 0.68 mV and −40 ps at cycle 40 on transistors), because late in the wide transient the C1 node sits above its final value by the proportional drop. On vctrl it overshoots by a margin that moves with the corner (+30 ps at fast). The follower now takes its input from the junction of R and R2a, whose mean keeps the mean of vctrl across the switch, with a 352-fin C1 hold switch. At slow the held C1 then still trailed the follower's input by 15 to 20 ns and the run ended at −51 ps, so the follower feeds its pairs back through an RC copy of the hold switch and the held C1, which makes the held C1 itself follow the input (at least 24.8 MHz to the held C1 at slow). The loop run starts from the codes that calibration on the fitted model gives, so its loop gain is the trimmed one at every corner. Loop bench on 2026-12-20 and 21 (schematic): steps of 0.05, 0.09 and 0.12 mV and 21, 32 and 22 cycles within 20 ps at tt, slow and fast.
     - Rows switch_step and settled (loop bench, every corner). Loop model step scenario.
   * - 12
     - The search tap is half the supply. Calibrated at 0.735 V it sits at 0.3675 V, and a band with 15% each side of 0.35 V locks at 0.470 V once the supply falls to 0.665 V.
     - Serious
     - The ring was reworked for straight tuning in ln f with 18.1% or more each way from any of the three taps, at every corner and extreme. The model takes the tap from the calibration supply.
     - Rows drift_low and drift_high (model bench, every corner). Room figures of the ring block bench.
   * - 13
     - ICP·R from the beta multiplier is proportional to absolute temperature, 1.71 times from −40 to 125 °C, so a loop trimmed cold runs hot with 36° in lock.
     - Serious
     - The bias core pairs an rvt unit device with an slvt wide device, whose work-function step hardly moves with temperature. ICP·R stays within −0.02 to +0.78% of its 25 °C value at every process, temperature and supply. The model's drift cases carry the pump current and ring of the other extreme.
     - Bias block bench (temperature sweep at each process). Rows margin_lock and margin_wide over the drift cases (model bench).
   * - 14
     - An Acquire timer that restarted only after 4 µs of lock ran out inside the seventh acquisition when software stepped the ratio at each lock.
     - Serious
     - The timer restarts on every RATIO write and each re-search, and otherwise only after 4 µs of lock.
     - Logic bench cases ``step_at_lock`` and ``close_writes`` at each fitted corner; ``tb/sequencer_tb.sv``.
   * - 15
     - Agreement read from the cycle where the error enters 20 ps jumps by tens of cycles for a few hundredths of a millivolt of switch step.
     - Serious
     - settling_error_pct is the largest difference between the model's and the transistors' phase error over the run, in percent of the step. The cycle to within 20 ps is printed, not compared.
     - Row agreement (loop bench, every corner); tests of ``measure.settling_error``.
   * - 16
     - The CI budget had no margin: 242 to 254 CPU minutes against 250.
     - Moderate
     - The vco bench runs its bands in one deck (about 7 CPU minutes a corner, against 16 before on the same machine), the loop run is 40 cycles, and the model bench fits in about 4.
     - CPU time printed by ``.ci/run`` and each bench's CPU minutes in the README. The circuit faults rerun the model and duty benches, the logic fault the logic bench and the layout fault the flow bench.


Findings on the signed-off loop
-------------------------------

After the whole specification was built and signed off at the three corners, the loop was read again as a design review: the netlists, the corner waveforms, the crossing report and every bench against the rows it feeds, with transistor runs in cases the benches never ran. The model held up in those runs (drift cases within 6 mV, lock margin within 1°, a relock at fast in the same cycle). Findings 17 to 25 are the repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The model bench took a drift or calibration run's control voltage without looking at its misses. A ratio that never locked was written with failed = 0 and the mean of its last 50 cycles, and given a margin.
     - Serious
     - The model marks a ratio that misses (missed 1, vctrl nan, and a printed count), and ``bench/loop.py`` fails on any miss in a calibration, change or drift run, naming the ratio and the run.
     - Model and loop benches at every corner. ``tests/test_model_misses.py`` runs the built model on a drift to a ring 1.5 times faster, in which every ratio misses, and checks that the bench fails.
   * - 18
     - The fit read R, C1, C2, R3 and C3 from the filter subcircuit's parameters, and the model typed the held fractions and switch sizes. A slip on a device line left pm_lock unchanged, and the planted C3 fault edited exactly the line the fit read.
     - Serious
     - The fit measures the filter's short-circuit admittance in lock, wide, preset and trim at every condition, fits R, R2a, R3, C1, C2, C3, the capacitance of ``mid``, the held fractions and twelve switch resistances to it, and checks the fitted network against impedance sweeps in every state within 1%. The model takes every one of them from the parameter file. The planted C3 fault now types the held C3 as 7 C3 on its device line.
     - Rows margin_lock and margin_wide (model bench). The planted fault ``pole_capacitor_typed.patch``: pm_lock 21.7° against 46.8° at tt on a patched copy. ``tests/test_fit.py`` (known networks recovered, a value wrong by a factor of 2 missing the sweeps, garbled sweeps refused).
   * - 19
     - divider_top checked the dividers with the control voltage 0.2 V below the supply, a typed figure. The pump reaches within 1.1 mV of the supply, where band 0 runs at 16.68 GHz at fast, above what the flow's 900 ps feedback clock covered at ratio 14.
     - Moderate
     - The vco bench and the fit measure where the pump stops rising (up held at code 31 on the wide filter, the follower and the ring's gates). The vco bench checks the dividers at ratios 15, 27 and 28 with band 0 there, and the model's dividers count up to its own band 0 there. The SDC times ``fb`` at 750 ps, and the two bounds across the ``fb`` crossing follow it.
     - Row divider_top (vco bench, every corner): tops of 12.92, 9.65 and 16.68 GHz at tt, slow and fast, no wrong period. Flow bench with ``fb`` at 750 ps (rows slack_setup, slack_hold, route).
   * - 20
     - The logic bench printed reset_unknowns and exited 0 even when the reset test stopped on a wrong output.
     - Serious
     - Any failure of the reset test (a wrong output, an unknown, a non-zero exit, a missing or garbled count) fails the logic bench, which prints the test's own lines.
     - Rows logic_bench and logic_reset. ``tests/test_logic_reset.py`` with captured outputs of a wrong output in reset, an unknown output and a test that stopped early.
   * - 21
     - At ff with resistors +20% and capacitors +10%, the corrector limit-cycled at 300 MHz (seed 4, 7 GHz, 60% input). Its bias follows 1/R, the second starved stage stopped reaching the rails, and the duty gain rose to 18 V/V, above the sensor pole.
     - Serious
     - A resistor in series with the integrating capacitor cancels the sensor pole at every corner, because both are RC products of the same spread. A 15 µA steering tail into 4-fin diodes keeps both starved stages switching, and the steering pair compares the control with 0.4 of the supply so that the amplifier keeps its swing at ss with resistors −20%.
     - Duty bench figure loop_margin_deg from tone injection across the steering gates after each 7 GHz run. Project rows duty_margin (every corner) and, at fast with res_scale 1.2 and cap_scale 1.1, duty_fast_passives_slow and duty_margin_fast_passives_slow. Duty bench in the ``signoff run`` of ``.ci/run`` on commit 29ba1e8: 79.0, 78.0 and 78.2° at tt, slow and fast and 74.2° at fast with slow passives, and 71.4° at slow and cold through ``signoff sim`` in development (schematic).
   * - 22
     - The lock margin was 40.5° at slow and 39.4° at slow and cold. Calibrated hot and run cold, the ring gain rises about 45%, while the reverse drift keeps 48°.
     - Serious
     - The trim's target TRIM_K falls 2% (2532 to 2485), which centres the nominal crossover between the drift directions. The measured fit then showed the rvt R2a bypass and C1 join doubling from hot to cold at slow, which cost another 4°. They are lvt now, with the trim tie to match.
     - Row margin_lock at every corner, over every ratio and drift case, and the project row margin_lock_slow_cold (model bench at slow and −40 °C). Model bench in the ``signoff run`` of ``.ci/run`` on commit 29ba1e8: 46.8, 43.4 and 49.0° at tt, slow and fast, 43.3° at slow and cold.
   * - 23
     - R3 (5 kΩ) gave 3.27 ps of the 3.79 ps jitter estimate. Its noise reaches the ring unfiltered between 4 and 40 MHz.
     - Moderate
     - R3 = 1.25 kΩ and C3 = 3.2 pF keep the 40 MHz section pole, with C2 = 9.2 pF so that C1/(C2 + C3) stays 11.25. The held C3's join (88 fins), hold (44) and the R3 short (176) scale with C3.
     - Row jitter and ``doc/phase_noise.png`` (``make jitter``): 2.32 ps, of which the ring gives 1.34, R 1.13, R3 1.47 and the pump 0.23 ps (estimate, tt).
   * - 24
     - At slow the held C1 joined 0.32 mV below the mean of the junction of R and R2a on transistors, and the model and the transistors differed by 15%.
     - Serious
     - The cause was the loop run's start, not the follower's response to the pump pulses (less than 3 µV of shift for up to 1 mV of ripple). The follower's copy of the held C1 started at 0 V, so the follower drove hold up for 10 ns. The loop run presets that copy with the filter.
     - Row agreement (loop bench, every corner): 3.9, 8.3 and 3.2% at tt, slow and fast in the ``signoff run`` of ``.ci/run`` on commit 29ba1e8. ``tests/test_loop_presets.py``. Ripple figures of the follower block bench (outside CI).
   * - 25
     - The jitter bench used a typed pump code 16 where calibration gives 17 at ratio 28. The spur was called an upper bound with nothing that made it one. The power row omitted the logic.
     - Moderate
     - The jitter bench fits the model and takes the band and code that calibration gives ratio 28. The pump bench prints the spur's numerical floor (the same fit at 375 and 625 MHz) and takes the larger of the two. The flow bench prints the routed logic's power, which the datasheet lists beside the power row.
     - Rows jitter and spur. Datasheet row logic_power (flow bench).

Findings on the fractional mode
-------------------------------

The plan then gained a fractional-N mode with spread spectrum, which the specification foresees for later, and the same reading of the plan against the built netlists gave findings 26 to 30. The fractional mode is built as those fixes say. The spread spectrum is not built yet, and finding 28 stays open with it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The counter samples s0 and p0 while fb is high, two to three ring periods, and no window fixed in nanoseconds fits both 3.5 GHz and the ring's top. A modulus that lands while fb is high divides one cycle by 2P[n] + S[n+1].
     - Serious
     - The modulator launches P and S on fb's falling edge. On transistors p3 still acted on the cycle under way, since the counter read it through a plain gate, so a static master-slave flop now holds p3 from fb's rising edge, and while p3 is held low the third cell is forced to not p2, so every strap need only settle before fb rises again. The vco bench runs every modulus from 11 to 31 in seeded order, with 31, 11 and 31 back to back, at the ring's top and near 3.5 GHz, with the straps stepped seven ring periods after fb falls, and counts every period after the two that start the counter. The SDC times fb at 640 ps (16.68 GHz over 11) and bounds P and S at 480 ps from fb's falling edge.
     - Project row frac_divider_errors (vco bench, every corner): no wrong period at tt, slow and fast in the ``signoff run`` of commit 294c63b, where the old counter gave 14 at tt. Flow bench (rows slack_setup, slack_hold, route): fb's setup slack is 11.5 ps in that run, a thin margin, made of about 190 ps of clock insertion, the modulus register and the output mux.
   * - 27
     - A 15% offset sink leaves 29 ps between the lead and the MASH excursion at 3.5 GHz, which a 5% current error uses up, so the down pulse would vary in the extreme cycles.
     - Serious
     - The pump's sink is 20% of ICP, mirrored from the down source so that it follows the DAC code and the corner, with its own dummy path. It measures 0.196 to 0.206 of the up current at every corner, a lead of 785 to 822 ps. The fit measures the charge per reference cycle against the lead over 0.2 to 1.6 ns with the sink on at each corner, and the model takes that curve. The test words include 14 + F near 3.5 GHz at every corner.
     - Project rows frac_spur and frac_margin (model bench, every corner, words near 3.5 and 7 GHz).
   * - 28
     - RATIO 14 with FRAC below 4588 and a 0.5% spread takes the word to 13.93, outside the divider's moduli and under 3.5 GHz.
     - Moderate
     - A spread is accepted only where N.F·(1 − δ) ≥ 14.
     - Not built yet: the spread spectrum is the next step, and the SSC register is stored only.
   * - 29
     - With C3 raised for jitter and its join switch left small, the switch's zero fell below the reference, and the reference spur with the sink on would miss −40 dBc.
     - Moderate
     - The held C3's join switch is 176 fins (125 Ω, zero near 450 MHz) and its hold switch 44. The pump bench judges the spur with the sink on at the band and code that calibration gives ratio 28, the loop's point near 7 GHz. At code 31, which the trim never sets there, it reads −36.4 dBc with the earlier 88-fin switch.
     - Project row frac_spur_ref (pump bench, tt): −41.49 dBc at code 18 in the ``signoff run`` of commit 294c63b, 1.5 dB inside the limit, which is a thin margin. A larger switch gains at most another 0.5 dB, so more margin needs a larger R3·C3 or less ripple from the sink.
   * - 30
     - The fractional transistor run inside the loop bench would have made one bench of two transistor runs, over 30 minutes.
     - Moderate
     - The fractional transistor run is a bench of its own, ``frac``: 40 reference cycles at N.F = 27.37 from the override entry, with the word and CTRL.frac written on the register bus before the handshake's first transfer, against the model from the same preset.
     - Project row frac_settling (frac bench, tt). CPU minutes of each bench in the closing notes.
