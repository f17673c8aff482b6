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

RESULTS_TABLE

The pending list `signoff/pending` names every row that is not met yet and every part that is not built yet, with the reason.

## Use

You need ngspice 45 with OSDI and XSPICE, Verilator 5, Icarus Verilog 13, Python 3.11 and the ASAP7 kit under `$PDK_ROOT`. The project also needs the sign-off command `signoff`, which judges every row of the specification at the typical, slow and fast corners. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make lock     # typical loop run on transistors, writes doc/lock_transient.png
make test     # what CI runs: logic library, Python and logic tests, then signoff run
```

Other targets run one bench at one corner while you design: `make vco CORNER=slow`, `make loop CORNER=fast`, `make blocks CORNER=tt` (every block bench under `bench/blocks/`), and `make bringup`, which closes the loop on behavioural stand-ins and then swaps in one transistor block at a time. `.ci/run` installs the Python and system packages, runs `make test`, and prints the pending list and its own time.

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
