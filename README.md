# INGRA

INGRA is an integer-N charge-pump PLL for the ASAP7 predictive FinFET kit. It multiplies a 250 MHz reference by N = 14 to 28 to give 3.5 to 7.0 GHz, and a duty-cycle corrector drives the clock spine. The loop filter changes structure between acquisition (about 12 MHz) and lock (about 4 MHz), with the idle capacitors held at the control voltage by a class AB follower, so that the switch from one filter to the other leaves the loop where it was. It is a pre-layout design: every analog block is a hand-written SPICE subcircuit for ngspice 45, and the logic is synthesisable SystemVerilog that runs inside ngspice through Verilator.

```
 ref ──► PFD ──up/dn──► pump ──cp──► filter ──vctrl──► ring ──► buffer ──┬──► corrector ──► spine (20 fF)
          ▲   near       ▲ dac         ▲   ▲ hold         ▲ band         │
          │ fb           │             │   └── follower ◄─┘ (vctrl/tap)  │
          └── counter ◄── prescaler ◄──┼─────────────────────────────────┘
                 ▲ P,S                 │ wide, preset, trim
 bias ──► pump, follower, corrector    │
 logic: lock detector, filter-state control, registers (SystemVerilog)
```

## Results

All figures come from schematic simulations (ngspice 45, BSIM-CMG), run on 2026-12-20. The vco bench ran as `make tuning` at the typical corner and as `python3 bench/vco.py --corner slow` and `--corner fast`. The loop bench ran as `make lock` at the typical corner, which is also the run plotted in `doc/lock_transient.png`, and as `python3 bench/loop.py --corner slow` and `--corner fast`. The name in parentheses is the specification's row.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Lowest frequency, any band, 0.25 to 0.45 V (range_low) | at most 3.5 GHz | 2.08 GHz | 1.40 GHz | 3.19 GHz | vco |
| Highest frequency, any band, 0.25 to 0.45 V (range_high) | at least 7.0 GHz | 12.31 GHz | 8.65 GHz | 17.11 GHz | vco |
| Fewest bands reaching any frequency from 3.5 to 7.0 GHz (band_cover) | at least 2 | 5 | 3 | 4 | vco |
| Wrong feedback periods at ratios 28, 27 and 15, ring at its top (divider_top) | 0 | 0 at 12.78 GHz | 0 at 8.74 GHz | 0 at 18.22 GHz | vco |
| Local ring gain over its secant, 0.25 to 0.45 V | | 1.17 | 1.18 | 1.17 | vco |
| Lock cycle, ratio 28, 200 ps phase step (lock_typical, lock_corners) | at most 25 | 19 | 19 | 19 | loop |
| Control-voltage step at the filter switch (switch_step) | at most 15 mV | 0.21 mV | 0.38 mV | 0.25 mV | loop |
| Supply power at 7 GHz, all blocks (power) | at most 15 mW, tt | 0.98 mW | 0.72 mW | 1.37 mW | loop |
| Cycle from which the phase error stays within 20 ps | | 19 | 42 | 48 | loop |
| Phase error, mean of the last 10 cycles | | −0.3 ps | −1.7 ps | −0.8 ps | loop |
| CPU time of the 150-cycle loop run | | 39.7 min | 37.3 min | 39.9 min | loop |

The 150-cycle loop run takes 32 to 40 CPU minutes a corner (32.2, 31.5 and 33.6 minutes at tt, slow and fast in the sign-off run of `.ci/run` on 2026-12-20). Above 30 minutes a corner the specification asks for its two-run form instead, a settling run with a behavioural oscillator and dividers fitted at the corner and ten reference cycles on transistors started in lock. That form is not built yet and is on the pending list.

The pending list `signoff/pending` names every row that is not met yet and every part that is not built yet, with the reason.

## Use

You need ngspice 45 with OSDI and XSPICE, Verilator 5, Icarus Verilog 13, Python 3.11 and the ASAP7 kit under `$PDK_ROOT`. The project also needs the sign-off command `signoff`, which judges every row of the specification at the typical, slow and fast corners. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make lock     # typical loop run on transistors, writes doc/lock_transient.png
make test     # what CI runs: logic library, Python and logic tests, then signoff run
```

Other targets run one bench at one corner while you design: `make tuning` (every band at five control voltages, writes `doc/tuning_curves.png`), `make vco CORNER=slow`, `make loop CORNER=fast`, `make blocks CORNER=tt` (every block bench under `bench/blocks/`), and `make bringup`, which closes the loop on behavioural stand-ins and then swaps in one transistor block at a time. `.ci/run` installs the Python and system packages, runs `make test`, and prints the pending list and its own time.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `pll.sp`, which wires them |
| `rtl/` | Loop logic and its ngspice co-simulation wrapper |
| `tb/` | Lock detector testbench, reset test and co-simulation check |
| `bench/` | The signoff benches `vco.py` and `loop.py`, the measurement module `bench/ingra/`, block benches and bring-up stand-ins |
| `tests/` | Tests of the measurement module, with their inputs in `tests/cases/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, failure notes and plots |
