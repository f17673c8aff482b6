# Loop logic

The loop logic runs on the 250 MHz reference clock and is written in synthesisable SystemVerilog. Every register in the reference domain is clocked by the falling edge of `ref`, half a period away from the pump pulses, so every output to the analog blocks changes on a falling reference edge only. The only other clock is `fb`, whose rising edges are counted by the lock detector. An active-low `rst_n` resets the logic asynchronously.

| Module | File | Function |
|---|---|---|
| `ingra_logic` | `ingra_logic.sv` | Top. Holds the state machine and the three modules below. |
| `lock_detector` | `lock_detector.sv` | Counts fb edges in windows of 8 reference cycles and declares or drops lock. |
| `filter_control` | `filter_control.sv` | Registers the filter, follower and PFD settings of the state being entered. |
| `ingra_registers` | `ingra_registers.sv` | Software registers, loaded from the straps while `rst_n` is low. |
| `logic_cosim` | `logic_cosim.sv` | Wrapper with one input and one output vector for d_cosim. |
| (package) | `ingra_pkg.sv` | State codes, register addresses and the ratio range. |

## Ports of `ingra_logic`

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_clk` | in | 1 | Reference clock, 250 MHz (`ref` is a SystemVerilog keyword) |
| `fb` | in | 1 | Divided feedback clock, rising edge counted |
| `near` | in | 1 | PFD flag, sampled on the falling reference edge |
| `rst_n` | in | 1 | Asynchronous reset, active low |
| `strap_override` | in | 1 | CTRL.override while `rst_n` is low |
| `strap_ratio` | in | 5 | RATIO while `rst_n` is low |
| `strap_band` | in | 5 | BAND while `rst_n` is low |
| `strap_dac` | in | 5 | DAC while `rst_n` is low |
| `bus_address` | in | 3 | Register address |
| `bus_write` | in | 1 | Write strobe |
| `bus_write_data` | in | 8 | Write data |
| `bus_read_data` | out | 8 | Read data, one cycle after the address |
| `band` | out | 5 | Ring band code |
| `dac` | out | 5 | Pump current code |
| `p`, `s0` | out | 4, 1 | Divider setting, N = 2P + S |
| `m1`, `m0` | out | 1, 1 | PFD mode: 00 off, 01 normal, 10 up held, 11 down held |
| `wide`, `preset`, `trim` | out | 1 each | Filter state |
| `tap1`, `tap0` | out | 1, 1 | Follower input: 00 vin, 01 3/7, 10 1/2, 11 4/7 of vdd |
| `locked` | out | 1 | Lock flag of the detector |

The lock detector has the ports `ref_clk`, `fb`, `rst_n`, `near`, `restart` (in) and `lock_next`, `locked` (out). A high `restart` at a falling edge clears the detector and opens its first window at that edge. `lock_next` is the value that `locked` takes at the coming falling edge, which lets the state machine and the filter settings change on the same edge as `locked`. The filter control has `ref_clk`, `rst_n` and `state_next` in and the seven settings out.

## States

The state is four bits wide. Code 1 is kept for Calibrate, and codes 4 to 15 are free for the steps of the start-up sequencer, the band search and the pump trim, so that these can be added without renumbering. The failed flag is a separate STATUS bit, not a state.

| Code | State | wide | preset | trim | tap1 tap0 | m1 m0 |
|---|---|---|---|---|---|---|
| 0 | Start | 1 | 0 | 0 | 00 | 00 |
| 1 | Calibrate (not built) | | | | | |
| 2 | Acquire | 1 | 0 | 0 | 00 | 01 |
| 3 | Locked | 0 | 0 | 0 | 00 | 01 |

The state leaves Start for Acquire on the first falling edge at which CTRL.override is set. Acquire and Locked follow the detector. A write to RATIO, BAND or DAC returns the loop to Acquire and restarts the detector on the edge of the write, and clearing override returns it to Start. With override clear the logic waits in Start with the pump off, since the start-up sequencer is not built yet, and STATUS.calibrated and STATUS.failed read 0.

## Registers

Writes take effect on the falling edge at which `bus_write` is high. Drive the port after the rising edge. `bus_read_data` is registered on every falling edge from the register at `bus_address`.

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 recalibrate, 2 override |
| 1 | RATIO | 4:0 ratio N, 14 to 28 |
| 2 | BAND | 4:0 band code |
| 3 | DAC | 4:0 pump DAC code |
| 4 | STATUS (read only) | 0 locked, 1 calibrated, 2 failed, 7:4 state |

A ratio outside 14 to 28, from a strap or a write, is clamped to the nearer end. Enable and recalibrate are stored and read back but have no action until the sequencer exists.

## Reset and straps

CTRL, RATIO, BAND and DAC have no asynchronous reset. They copy the straps (enable and recalibrate are cleared) on every falling reference edge while `rst_n` is low, so `ref` must run during reset and `rst_n` must stay low over at least one falling edge. Every other register resets asynchronously. Release `rst_n` at least a few hundred picoseconds away from a falling reference edge, because the strap registers and the reset recovery both see it there.

## Lock detector

The fb edges are counted by a six-bit counter in the fb domain, which also holds the count in Gray code. Two flip-flops on the falling reference edge carry the Gray count into the reference domain, and two more carry `near`, so both arrive with the same delay. Windows are 8 reference cycles long and bounded at falling edges, so a locked fb edge, which sits at the rising edge, is never on a boundary. A window is equal when it holds exactly 8 fb edges. Lock is declared after two consecutive equal windows with `near` high at all 8 falling edges of the second one. Lock is dropped on any unequal window.

Each window is judged two falling edges after it closes, which is the synchroniser's delay. With CTRL.override set at reset, the state enters Acquire and the first window opens at the first falling edge after release (edge 1). The windows close at edges 9 and 17, and the second is judged at edge 19, where `locked` rises, `wide` falls and the state becomes Locked. Counting cycles from the first rising edge after release as cycle 1, this is cycle 19 when `rst_n` is released in the low half of the reference period, 2 ns after the rising edge of cycle 19. A release in the high half puts edge 1 before cycle 1 starts, so lock then comes in cycle 18. An unequal window drops lock at the edge that judges it, at most 10 cycles after the disturbance. Note that a loop 3% off frequency often gives runs of equal windows, so lock rests on `near`.

## Co-simulation

`rtl/logic_cosim.sp` contains `.subckt logic` for ngspice 45, with the analog ports below in this order. Its parameters are `supply` (output high level and twice the input threshold, default `vdd`) and `library` (the path of the d_cosim library, default the deck parameter `logic_library`). Relative paths are taken from the directory where ngspice runs. Note that ngspice lowercases the string, so give the path relative to the run folder unless the absolute path has no capitals. A missing `logic_library` stops ngspice with an undefined parameter. A wrong path is only reported as `Cannot open shared library` and the run goes on with the outputs at 0, so check the log.

```
ref fb near rst_n strap_override strap_ratio4..0 strap_band4..0 strap_dac4..0
band4..0 dac4..0 p3..p0 s0 m0 m1 wide preset trim tap0 tap1 locked
```

A deck that places the logic defines the library and passes the ports in that order. For a deck that runs in a folder two levels below `build/`:

```
.param logic_library="../../logic/logic_cosim.so"
Xlogic ref fb near rst_n strap_override ... tap1 locked logic
```

Inside, an adc_bridge samples the inputs at mid-supply with 2 ps delays, the d_cosim instance adds 2 ps, and a dac_bridge drives 0 and `supply` with 20 ps edges. The inputs draw no current, so load the driving nets in the deck where it matters. The deck's time step must be 1 ps or less, because the bridge sees a threshold crossing only at the next time point. Only one instance may be placed in a deck. Until the first rising reference edge with `rst_n` low, the outputs read 0, because Verilator starts every bit at zero and the asynchronous reset acts only on an edge that Verilator sees.

`make logic` builds `build/logic/logic_cosim.so` with the vlnggen script of ngspice, where `$ROOT` is the project directory:

```
cd $ROOT/build/logic
ngspice vlnggen -- --top-module logic_cosim -Wall --x-assign 0 --x-initial 0 \
    $ROOT/rtl/lint.vlt $ROOT/rtl/ingra_pkg.sv $ROOT/rtl/lock_detector.sv \
    $ROOT/rtl/filter_control.sv $ROOT/rtl/ingra_registers.sv $ROOT/rtl/ingra_logic.sv \
    logic_cosim.v
```

`logic_cosim.v` is a link to `rtl/logic_cosim.sv`, because vlnggen names its library after the first source ending in `.v`. vlnggen exits with status 0 even when Verilator fails, so the target checks that the library exists.

## Make targets

The fragment `rtl/logic.mk` provides these targets. Build products go to `build/logic/`.

| Target | Action | Time |
|---|---|---|
| `logic` | Builds the d_cosim library | 14 s |
| `test-logic` | Lock detector bench in Icarus, ends with `failures = N` | 5 s |
| `test-logic-reset` | Reset test in Icarus, ends with `reset_unknowns = N` | under 1 s |
| `test-logic-cosim` | Co-simulation check in ngspice, three cases | 26 s |
| `lint-logic` | Verilator lint with every warning on | under 1 s |

## Testbenches

`tb/lock_detector_tb.sv` drives the whole logic with a 4 ns reference, fb pulses of 500 ps at a chosen period and phase, and `near` either held or set 100 ps after each reference edge when the nearest fb edge is within 100 ps of it. Each case starts from reset with three reset cycles and a release 1 ns before cycle 1. Beside the checks below, a window model in the bench counts fb edges itself and must agree with `locked` and the six settings at every falling edge, and every output change must fall on a falling reference edge.

| Case | Result |
|---|---|
| Override entry, straps ratio 28, band 5, DAC 16 | Acquire from the falling edge of cycle 1, codes as strapped |
| Ratio straps 21, 3, 31 | P, S of 10, 1 and 7, 0 and 14, 0 |
| Locked input, fb at 0, ±50, ±90 ps | Lock in cycle 19, held to cycle 200 |
| Locked input, release in the high half | Lock in cycle 18 |
| Locked input, `near` low, or fb 150 ps late | No lock in 2000 cycles |
| Locked input, `near` low in cycle 13 only | Lock in cycle 27 |
| fb 3% slow, `near` held high, 16 phases | Lock declared at every phase, first in cycle 19 to 35, as the window model predicts |
| fb 3% slow, `near` held high, edges of the co-simulation check | Lock in cycle 35, lost in cycle 51 |
| fb 3% slow, `near` from the phase, 16 phases | No lock in 2000 cycles |
| fb 0.5% fast and 0.5% slow, `near` from the phase, 16 phases each | Listed miss: 3 to 5 false locks in 2000 cycles at every phase, each held until the next slip |
| fb at 2 and 3 times the reference, `near` held high | No lock |
| One fb edge missing in cycle 60, one extra in cycle 100 | Lock lost in cycles 67 and 107, back in cycles 83 and 123 |
| RATIO written to 21 in cycle 40 | Wide filter and P, S of 10, 1 in cycle 40, lock back in cycle 58, STATUS reads 31 (hex) |
| Override cleared, or override strap low | Start with the pump off |
| Output changes | 3909, none off a falling edge |

The case with `near` held high shows that the count alone is not enough. At every start phase it declares lock on a loop 3% slow 59 or 60 times in 2000 cycles, drops it at each unequal window, and is locked for 1024 to 1037 of the cycles. With `near` from the phase comparison, the same loop never locks.

A loop only 0.5% off frequency drifts 20 ps a cycle, so its feedback edge stays within 100 ps of the reference for about 10 cycles each time it passes, which is long enough for two equal windows with `near` high. The detector then declares lock until the next slip, about 100 cycles later. The bench prints this as 32 listed misses, which do not fail it. The detector alone can't reject such a loop within the 25 cycles that lock may take, so the start-up sequencer will end it in the flagged failure: its 4 µs Acquire timer restarts only after lock has held for 4 µs.

`tb/reset_test.sv` holds `rst_n` low over one falling edge with the straps set and `fb` idle, then releases it and runs 20 cycles. It counts output bits that are unknown or floating at both points.

`tb/cosim_check.sp`, run by `tb/run_cosim_check`, drives the subcircuit from ideal pulse sources through 2 kΩ, with `near` from a behavioural source that applies the same 100 ps rule. Each case runs in its own folder under `build/logic/`.

| Case | Result |
|---|---|
| Locked | Acquire in cycle 1, lock in cycle 19 with `wide` falling at the same instant, held to the end |
| 3% slow, `near` from the phase | No lock in 100 cycles |
| 3% slow, `near` held high | Lock in cycle 35, lost in cycle 51, as in Icarus |
