# INGRA

INGRA is an integer-N charge-pump PLL for the ASAP7 predictive FinFET kit. It multiplies a 250 MHz reference by N = 14 to 28 to give 3.5 to 7.0 GHz, and a duty-cycle corrector drives the clock spine. At start-up the logic searches the ring's band and trims the pump current for every ratio, so that the loop gain stays put over process, supply and temperature and a ratio change relocks from stored codes. The loop filter changes structure between acquisition (about 12 MHz) and lock (about 4 MHz). A class AB follower holds the idle capacitors at the junction of the filter's two resistors, so that the switch from one filter to the other leaves the control voltage where it was. It is a pre-layout design: every analog block is a hand-written SPICE subcircuit for ngspice 45, the logic is synthesisable SystemVerilog that runs inside ngspice through Verilator, and a SystemVerilog real-number model of the loop, fitted to short transistor benches at each corner, carries the long runs.

```
 ref ──► PFD ──up/dn──► pump ──cp──► filter ──vctrl──► ring ──► buffer ──┬──► corrector ──► spine (20 fF)
          ▲   near       ▲ dac         ▲   ▲ hold         ▲ band         │
          │ fb           │             │   └─ follower ◄─ mid / tap      │
          └── counter ◄── prescaler ◄──┼─────────────────────────────────┘
                 ▲ P,S                 │ wide, preset, trim
 bias ──► pump, follower, corrector    │
 logic: sequencer, band search, pump trim, lock detector, registers (SystemVerilog)
```

## Results

The figures below were run on 2026-12-20 and 2026-12-21 with the commands named in the last column, on the sources of this release. The loop bench rows come from the `signoff run` of `.ci/run` on 2026-12-21, after the pump's dump follower was widened; the others from development runs outside sign-off, which that `signoff run` repeated within the printed digits. "Schematic" figures come from ngspice on the transistor netlists; "model" figures come from the loop model fitted at that corner by the same bench. The name in parentheses is the specification's row.

| Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest frequency, any band, 0.25 to 0.45 V (range_low) | at most 3.5 GHz | 2.20 GHz | 1.65 GHz | 3.08 GHz | schematic, vco bench |
| Highest frequency, any band, 0.25 to 0.45 V (range_high) | at least 7.0 GHz | 10.04 GHz | 7.83 GHz | 12.70 GHz | schematic, vco bench |
| Fewest bands reaching any frequency from 3.5 to 7.0 GHz (band_cover) | at least 2 | 10 | 3 | 7 | schematic, vco bench |
| Wrong feedback periods at ratios 28, 27, 15, ring at its top (divider_top) | 0 | 0 at 10.91 GHz | 0 at 8.01 GHz | 0 at 14.55 GHz | schematic, vco bench |
| Largest band step within 3.5 to 7.0 GHz | | 5.1% | 5.8% | 4.3% | schematic, vco bench |
| Lock cycle, ratio 28, 200 ps phase step (lock_typical, lock_corners) | at most 25 | 19 | 19 | 19 | schematic, loop bench |
| Cycles at the end within 20 ps (settled) | at least 10 | 21 | 25 | 22 | schematic, loop bench |
| Control-voltage step at the filter switch (switch_step) | at most 15 mV | 0.05 mV | 0.08 mV | 0.13 mV | schematic, loop bench |
| Supply power at 7 GHz, all blocks (power) | at most 15 mW, tt | 1.36 mW | | | schematic, loop bench |
| Model against transistors after the step (agreement) | at most 20% | 5.9% | 15.4% | 2.1% | schematic and model, loop bench |
| Phase margin, acquisition, every ratio and drift case (margin_wide) | at least 40° | 46.8° | 45.2° | 46.6° | model, model bench |
| Phase margin, lock, every ratio and drift case (margin_lock) | at least 40° | 44.9° | 40.5° | 47.9° | model, model bench |
| Worst relock of the 210 ratio changes (relock) | at most 3 µs | 0.27 µs | 0.36 µs | 0.33 µs | model, model bench |
| Lowest and highest locked vctrl after calibration (control_low, control_high) | 0.25 to 0.45 V | 0.345 to 0.358 V | 0.324 to 0.386 V | 0.293 to 0.371 V | model, model bench |
| Locked vctrl after calibration at the other extreme (drift_low, drift_high) | 0.25 to 0.45 V | 0.306 to 0.395 V | 0.303 to 0.399 V | 0.290 to 0.401 V | model, model bench |
| Locked bandwidth, ratio farthest from 4 MHz (bandwidth, stretch) | 3.2 to 4.8 MHz | 4.16 MHz | 3.82 MHz | 3.39 MHz | model, model bench |
| Static phase error, untrimmed, ten seeds, codes 0 and 31, 0.25 to 0.45 V (phase_error) | at most 25 ps | 15.0 ps | 15.9 ps | 13.8 ps | schematic, pump bench |
| Reference spur at the ring output (spur, stretch) | at most −35 dBc | −97 dBc | −107 dBc | −91 dBc | schematic, pump bench |
| Duty error at the spine, 3.5 and 7 GHz, input 40 and 60%, ten seeds (duty) | at most 3% | 0.85% | 0.81% | 0.84% | schematic, duty bench |
| Failed checks of the logic bench (logic_bench) | 0 | 0 | | | model, logic bench |
| Unknown outputs from the assertion of reset (logic_reset) | 0 | 0 | | | RTL in Icarus, logic bench |

The commands were `python3 bench/pump.py --corner C` for the pump bench, `python3 bench/duty.py --corner C` for the duty bench, `python3 bench/vco.py --corner C` for the vco bench, `python3 bench/loop.py model --corner C` for the model bench, `python3 bench/loop.py loop --corner C` for the loop bench, and `python3 bench/logic.py` for the logic bench. The loop bench starts the transistor run from the band and DAC code that calibration on the fitted model gives for ratio 28: band 3 and code 17 at tt, band 0 and code 21 at slow, band 12 and code 16 at fast. The tt run is the one plotted in `doc/lock_transient.png`, with the model's phase error beside it.

The pump bench holds every filter capacitor at the control voltage and finds, for each seed, code and control voltage, the feedback offset at which the charge into the filter over a whole reference period is zero, so that the leakage of the pump and filter counts (at 125 °C at the slow corner). The worst case is code 0 at 0.25 V at every corner, with the feedback early. The spur case puts the ring on the free filter at the lock point near 7 GHz, with the worst code-31 seed. Its ripple at 250 MHz is 0.15 to 0.65 µV, which is at the numerical floor of the run, so the spur figure is an upper bound from a noiseless simulation. The duty bench walks the ten seeds through each frequency and input duty in one transient and reads the duty only after three successive windows agree within 0.1%. The worst corrector settling after an input duty step is 8.6 ns at tt, 16.3 ns at slow and 5.1 ns at fast.

The phase error at cycle 40 is 7.2 ps at tt, 14.1 ps at slow and 11.5 ps at fast. The follower drives the held C1 through an RC copy of its hold switch, so the held 8/9 of C1 follows the junction of R and R2a closely enough at slow that the switch moves vctrl by 0.08 mV there (0.57 mV and −51 ps at cycle 40 with the earlier follower).

CPU minutes of each bench on this machine, with other runs sharing its cores: pump bench 13.5, 11.3 and 14.8 (tt, slow, fast); duty bench 5.2, 6.3 to 7.3 and 4.7 to 4.8; vco bench 7.4, 8.6 and 6.3 (tt, slow, fast); model bench 3.9, 3.7 and 2.9; loop bench 28.3, 28.1 and 31.0, of which the 40-cycle transistor run took 23.2, 22.9 and 25.7; logic bench 2.0 once. The pending list `signoff/pending` names every row that is not met yet and every part that is not built yet, with the reason.

## Wire loads and crossings

Nothing analog is drawn, so the layout margin is judged by doubling the estimated load of every local net from 0.15 to 0.30 fF. `make wires` writes `doc/wires.md` from the vco, model and duty benches run through `signoff sim` at both loads and every corner (run of 2026-12-21, 117 CPU minutes). With every wire load doubled, the highest frequency falls by 0.09 to 0.12 GHz (7.74 GHz at slow, schematic), the band cover stays at 10, 3 and 7, the phase margins move by less than 0.1° (lock 40.6° at slow, model) and the duty error stays at or below 0.81% (schematic).

`make crossings` writes `doc/crossings.md` from the block benches and the vco, model and duty benches at the four crossings that the specification's ranges allow: slow and cold, fast and hot at 0.665 V, and each process corner with the passives at the other end. It records the misses against the block budgets of the architecture as well as the rows. In its run of 2026-12-21, every row of the vco bench holds at every crossing (schematic). The locked phase margin falls to 39.4° at slow and cold (model), below the 40° of the specification. The duty error reaches 2.10% at slow with the passives at the fast end (schematic), and the duty bench stops at fast with the passives at the slow end, because its settling check fails. The follower's offset (0.13 mV) and the pump's seeded mismatch (12.4%) exceed their block budgets at two crossings each. These cases are listed in `signoff/pending`, and the PFD block bench is not run at the crossings.

## Use

You need ngspice 45 with OSDI and XSPICE, Verilator 5, Icarus Verilog 13, Python 3.11 and the ASAP7 kit under `$PDK_ROOT`. The project also needs the sign-off command `signoff`, which judges every row of the specification at the typical, slow and fast corners. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make test     # what CI runs: logic library and model, Python and logic tests, then signoff run
make lock     # typical loop run on transistors against the model, writes doc/lock_transient.png
```

Other targets run one bench at one corner while you design:

| Target | What it runs |
|---|---|
| `make tuning` | every band at five control voltages at tt, writes `doc/tuning_curves.png` |
| `make vco CORNER=slow` | the vco bench |
| `make model-bench CORNER=fast` | the model bench: fit at the corner and its extremes, calibration, ratio changes, drift cases |
| `make loop CORNER=slow` | the loop bench |
| `make model-cases` | fits tt, slow and fast and writes the parameter files in `tests/cases/` for the logic bench |
| `make logic-bench` | the logic bench on those files and the reset test |
| `make model-check` | the model's phase step on `tests/cases/model_example.txt` |
| `make pump CORNER=tt` | the pump bench: static phase error over ten seeds, and the reference spur |
| `make duty CORNER=tt` | the duty bench: spine duty over ten seeds, two frequencies and two input duties |
| `make wires` | the vco, model and duty benches at every corner with 0.15 and 0.30 fF on every local net, writes `doc/wires.md` |
| `make crossings` | the block, vco, model and duty benches at the crossings, writes `doc/crossings.md` |
| `make blocks CORNER=tt` | every block bench under `bench/blocks/` |

`.ci/run` installs the Python and system packages, runs `make test`, and prints the pending list and its own time.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `pll.sp`, which wires them |
| `rtl/` | Loop logic and its ngspice co-simulation wrapper |
| `model/` | Loop model (one module a block), its bench tops and the loop equations `loop.py` |
| `tb/` | Icarus testbenches of the logic: lock detector, sequencer, reset test, co-simulation check |
| `bench/` | The sign-off benches `vco.py`, `loop.py`, `pump.py`, `duty.py` and `logic.py`, the fit `fit.py`, the wire-load and crossing runs `wires.py` and `crossings.py`, the shared module `bench/ingra/`, and block benches |
| `tests/` | Tests of the shared module and the fit, with their inputs and the fitted parameter files in `tests/cases/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, failure notes and plots |
