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

The datasheet `doc/datasheet.md` lists every row of the specification in one table per corner, with its limit, its figure, the bench that made it and whether it comes from the schematic, the model or the routed logic. `make datasheet` writes those tables (`bench/datasheet.py`) from the values of the last `signoff run`, and the committed ones name the run they come from. The committed tables come from the `signoff run` of `.ci/run` on 2026-12-21, which met all 25 rows and caught the three faults of a normal run, and ended SIGNOFF PASS. "Schematic" figures come from ngspice on the transistor netlists, "model" figures from the loop model fitted at that corner by the same bench, and the jitter is an estimate from schematic noise and sensitivities shaped by the loop equations.

| Plot | Made by |
|---|---|
| `doc/tuning_curves.png`: every band at five control voltages, tt | `make tuning` |
| `doc/lock_transient.png`: phase error of the typical loop run on transistors, with the model beside it | `make lock` |
| `doc/phase_noise.png`: locked phase noise at 7 GHz by source, tt, estimate | `make jitter` |

The loop bench starts the transistor run from the band and DAC code that calibration on the fitted model gives for ratio 28 (band 3 and code 17 at tt, band 0 and code 21 at slow, band 12 and code 16 at fast). The phase error at cycle 40 is 7.2 ps at tt, 14.1 ps at slow and 11.5 ps at fast. The follower drives the held C1 through an RC copy of its hold switch, so the held 8/9 of C1 follows the junction of R and R2a closely enough at slow that the switch moves vctrl by 0.08 mV there.

The pump bench holds every filter capacitor at the control voltage and finds, for each seed, code and control voltage, the feedback offset at which the charge into the filter over a whole reference period is zero, so that the leakage of the pump and filter counts (at 125 °C at the slow corner). The worst case is code 0 at 0.25 V at every corner, with the feedback early. The spur case puts the ring on the free filter at the lock point near 7 GHz, with the worst code-31 seed. Its ripple at 250 MHz is 0.15 to 0.65 µV, which is at the numerical floor of the run, so the spur figure is an upper bound from a noiseless simulation. The duty bench walks the ten seeds through each frequency and input duty in one transient and reads the duty only after three successive windows agree within 0.1%.

The jitter bench finds the lock point near 7 GHz at tt, takes the ring's impulse sensitivity from 24 charge kicks of 0.5 fC in one transient, and the noise of the ring devices from `.noise` with the ring held at 16 points of its cycle. It adds the pump's noise over its reset pulse and the noise of the filter resistors from `.noise` at the lock point, and shapes each by the loop's transfer functions at the trimmed code (`model/loop.py`). The estimate is 3.79 ps from 10 kHz to 100 MHz, of which R3 gives 3.27 ps, the ring 1.40 ps and the pump 0.23 ps. The kit's model cards carry no flicker parameters, so the ring's flicker noise is the BSIM-CMG default and not calibrated to the kit. The reference, the dividers, the PFD's timing noise and the supply are left out of the estimate.

The loop logic goes through the stock OpenROAD flow on the asap7 platform by one script, `flow/run.sh` (`make flow`, or the flow bench). It is synthesised at the slow corner and repaired against the slow and fast corners, and `flow/constraint.sdc` (in ps) sets a 5% derate, the 4 ns reference with every register on its falling edge, and `fb` at 900 ps, faster than the 1.04 GHz that the ring's top at the fast corner gives at ratio 14. In the flow bench's run of 2026-12-21 the routed logic has 4021 cells, of which 393 are registers, on 469 µm² at 46% utilisation, and 0 violations after detailed routing. Its worst slack, timed on the final layout with its extracted parasitics, is 0.207 ns for setup (slow) and 0.018 ns for hold (fast). The flow's `make lvs` fails as installed, so the script stops at the flow's finish step and the layout is not compared with the netlist. Nothing that the flow writes is committed.

## Faults

Four planted faults in `tests/faults/` check that the sign-off catches the slips a designer could make. `signoff run` applies each patch to a copy of the project and reruns the row named.

| Patch | Slip | Caught by |
|---|---|---|
| `pole_capacitor_typed.patch` | C3 of the filter typed as 1.8 pF, which moves the third pole to 18 MHz | margin_lock, model bench (36.5° at tt) |
| `divider_resistor_unscaled.patch` | the lower resistor of the corrector's mid-supply divider without the corner's spread | duty, duty bench (7.2% at fast) |
| `trim_counts_swapped.patch` | the trim takes the down count from the up count, so every trim is out of range | logic_bench, logic bench (1005 failed checks) |
| `flow_router_stopped_early.patch` | the detailed router stopped after its third iteration to shorten the flow | route, flow bench (16 violations). It runs with `signoff run --release` only, because each flow run costs about 30 CPU minutes. |

## CPU time

CPU minutes of each bench in the `signoff run` of `.ci/run` on 2026-12-21 (commit 7691086), while a second `signoff run` of the same sources shared the 8 cores for nearly all of it: pump bench 13.9, 12.2 and 15.1 (tt, slow, fast); loop bench's 40-cycle transistor run 32.7, 32.9 and 35.1, and its fit 1.3 to 2.4; model bench fits 2.3 to 2.9 a corner; jitter bench 4.2 at tt; logic bench 2.2 and flow bench 33.1, once each. The vco and duty benches print no CPU time. In development runs they took 6.3 to 8.6 and 4.5 to 7.3 CPU minutes a corner. The doubled-wire rows run the vco and model benches again at every corner and the duty bench at tt, and each fault reruns its row at every corner that the row names (536 s for the three faults of a normal run). The whole `.ci/run` took 68 minutes and 314 CPU minutes, builds and tests included, on those shared cores. `signoff run --release` on commit 620817e (2026-12-21), whose benches are those of that CI run,, with the layout fault as well and nothing else on the machine, took 46 minutes and 240 CPU minutes and ended SIGNOFF PASS, with every fault caught. In that run the loop's transistor runs took 20.2, 20.0 and 22.2 CPU minutes (tt, slow, fast), the pump bench 8.7, 7.8 and 9.6, the jitter bench 2.2, the logic bench 1.6 and the flow bench 26.9. The budget for one `signoff run` with its faults is 250 CPU minutes, so a machine with 2 cores needs about two hours, and the CPU time grows by a fifth to a third when more simulations than cores share a machine. The pending list `signoff/pending` names every figure that is not met yet, with the reason.

## Wire loads and crossings

Nothing analog is drawn, so the layout margin is judged by doubling the estimated load of every local net from 0.15 to 0.30 fF. `make wires` writes `doc/wires.md` from the vco, model and duty benches run through `signoff sim` at both loads and every corner (run of 2026-12-21, 117 CPU minutes). With every wire load doubled, the highest frequency falls by 0.09 to 0.12 GHz (7.74 GHz at slow, schematic), the band cover stays at 10, 3 and 7, the phase margins move by less than 0.1° (lock 40.6° at slow, model) and the duty error stays at or below 0.81% (schematic).

`make crossings` writes `doc/crossings.md` from the block benches and the vco, model and duty benches at the four crossings that the specification's ranges allow: slow and cold, fast and hot at 0.665 V, and each process corner with the passives at the other end. It records the misses against the block budgets of the architecture as well as the rows. In its run of 2026-12-21, every row of the vco bench holds at every crossing (schematic). The locked phase margin falls to 39.4° at slow and cold (model), below the 40° of the specification. The duty error reaches 2.10% at slow with the passives at the fast end (schematic), and the duty bench stops at fast with the passives at the slow end, because its settling check fails. At that crossing the corrector's loop rings at about 300 MHz for one seed at 7 GHz, because the bias gives the corrector only about 8 µA there and its second starved stage no longer reaches the rails (schematic, diagnosed in development copies of the duty deck). The follower's offset (0.13 mV) and the pump's seeded mismatch (12.4%) exceed their block budgets at two crossings each. The PFD's reset pulse stays within 21.0 to 34.5 ps and its modes work at every crossing (PFD block bench, run of 2026-12-21). The misses are listed in `signoff/pending`.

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
| `make jitter` | the jitter bench at tt, writes `doc/phase_noise.png` |
| `make flow` | the logic through the stock OpenROAD flow, and its slack and routing figures |
| `make datasheet RUN="..."` | the datasheet's tables from the last `signoff run`, naming the run |

`.ci/run` installs the Python and system packages, runs `make test`, and prints the pending list and its own time.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `pll.sp`, which wires them |
| `rtl/` | Loop logic and its ngspice co-simulation wrapper |
| `model/` | Loop model (one module a block), its bench tops and the loop equations `loop.py` |
| `tb/` | Icarus testbenches of the logic: lock detector, sequencer, reset test, co-simulation check |
| `bench/` | The sign-off benches `vco.py`, `loop.py`, `pump.py`, `duty.py`, `jitter.py`, `logic.py` and `flow.py`, the fit `fit.py`, the wire-load and crossing runs `wires.py` and `crossings.py`, the datasheet tables `datasheet.py`, the shared module `bench/ingra/`, and block benches |
| `flow/` | The script, configuration and constraints that take the logic through the stock OpenROAD flow |
| `tests/` | Tests of the shared module, the fit and the report readers, with their inputs and the fitted parameter files in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, failure notes and plots |
