# Loop logic

The loop logic runs on the 250 MHz reference clock and is written in synthesisable SystemVerilog. After reset it waits for the bias, calibrates the band and the pump current of every ratio from 14 to 28, and then acquires the ratio in RATIO from the stored codes. Software only writes the ratio. Every register in the reference domain is clocked by the falling edge of `ref`, half a period away from the pump pulses, so every output to the analog blocks changes on a falling reference edge only. The only other clock is `fb`, whose rising edges are counted by the lock detector and whose falling edges step the fractional modulator. An active-low `rst_n` resets the registers asynchronously to constants (see "Reset and straps").

| Module | File | Function |
|---|---|---|
| `ingra_logic` | `ingra_logic.sv` | Top. Connects the modules below and drives the outputs from the straps in reset. |
| `sequencer` | `sequencer.sv` | State machine: Start, band search, pump trim, Acquire timer, codes in use. |
| `calibration_table` | `calibration_table.sv` | Band, DAC code and failed mark of each ratio. |
| `trim_divider` | `trim_divider.sv` | DAC code from the trim's count difference, one quotient bit a cycle. |
| `fraction_bands` | `fraction_bands.sv` | Tap count of every band counted, and the band and DAC code of a fractional word. |
| `frac_modulator` | `frac_modulator.sv` | Word handshake into the fb domain and the MASH 1-1-1 modulator that sets P and S in fractional mode. |
| `lock_detector` | `lock_detector.sv` | Counts fb edges in windows of 8 reference cycles (64 in fractional mode), declares or drops lock, hands the fb count to the sequencer. |
| `filter_control` | `filter_control.sv` | Registers the filter, follower and PFD settings of the state being entered. |
| `ingra_registers` | `ingra_registers.sv` | Software registers and the strap load. |
| `logic_cosim` | `logic_cosim.sv` | Wrapper with one input and one output vector for d_cosim. |
| (package) | `ingra_pkg.sv` | State codes, register addresses, ratio range, sequencer timing and thresholds. |

## Ports of `ingra_logic`

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_clk` | in | 1 | Reference clock, 250 MHz (`ref` is a SystemVerilog keyword) |
| `fb` | in | 1 | Divided feedback clock, rising edge counted |
| `near` | in | 1 | PFD flag, sampled on the falling reference edge |
| `rst_n` | in | 1 | Asynchronous reset, active low |
| `strap_override` | in | 1 | CTRL.override after reset |
| `strap_ratio` | in | 5 | RATIO after reset |
| `strap_band` | in | 5 | Band code in use after reset |
| `strap_dac` | in | 5 | DAC code in use after reset |
| `bus_address` | in | 3 | Register address |
| `bus_write` | in | 1 | Write strobe |
| `bus_write_data` | in | 8 | Write data |
| `bus_read_data` | out | 8 | Read data, one cycle after the address |
| `band` | out | 5 | Ring band code, 0 is the fastest |
| `dac` | out | 5 | Pump current code |
| `p`, `s0` | out | 4, 1 | Divider setting, N = 2P + S; in fractional mode N + y, changing on the falling fb edge |
| `m1`, `m0` | out | 1, 1 | PFD mode: 00 off, 01 normal, 10 up held, 11 down held |
| `wide`, `preset`, `trim` | out | 1 each | Filter state |
| `tap1`, `tap0` | out | 1, 1 | Follower input: 00 vin, 01 3/7, 10 1/2, 11 4/7 of vdd |
| `frac` | out | 1 | Pump offset sink, high in fractional mode while the pump is in normal mode |
| `locked` | out | 1 | Lock flag of the detector |

## States

The state is four bits wide and reads in STATUS. Codes 0 to 3 are the main states. The steps of Calibrate and Acquire have their own codes, so the settings of each code are fixed. The settings change on the same falling edge as the state.

| Code | State | Part of | wide | preset | trim | tap1 tap0 | m1 m0 | Ratio on `p`, `s0` |
|---|---|---|---|---|---|---|---|---|
| 0 | Start | Start | 1 | 0 | 0 | 00 | 00 | RATIO |
| 1 | Band search | Calibrate | 1 | 1 | 0 | 10 | 00 | ratio being calibrated |
| 4 | Trim up | Calibrate | 1 | 0 | 1 | 10 | 10 | ratio being calibrated |
| 5 | Trim down | Calibrate | 1 | 0 | 1 | 10 | 11 | ratio being calibrated |
| 6 | Trim store | Calibrate | 1 | 1 | 0 | 10 | 00 | ratio being calibrated |
| 7 | Preset | Acquire | 1 | 1 | 0 | 10 | 00 | RATIO |
| 2 | Acquire | Acquire | 1 | 0 | 0 | 00 | 01 | RATIO |
| 3 | Locked | Locked | 0 | 0 | 0 | 00 | 01 | RATIO |
| 8 | Band re-search | Acquire | 1 | 1 | 0 | 10 | 00 | RATIO |
| 9 | Failed | Acquire | 1 | 0 | 0 | 00 | 00 | RATIO |

Codes 10 to 15 are unused and lead to Start.

## Normal operation

With CTRL.override clear, the logic steps through the sequence below by itself. Timing is counted in falling reference edges (4 ns each). Edge 1 is the first falling edge after `rst_n` is released.

1. Start holds the pump off for 500 edges (2 µs) while the bias settles. The band search of ratio 14 begins at edge 500.
2. Calibrate searches the band and trims the pump of each ratio from 14 to 28 in turn, and stores the codes in the calibration table. STATUS.calibrated is set on the edge that ends the pass.
3. Acquire loads the stored band and DAC codes of RATIO, presets the control voltage to the 1/2 tap for 25 edges (100 ns) with the pump off, and then releases the loop into the wide filter.
4. Locked follows when the detector declares lock, and switches to the lock filter on the same edge. When the detector drops lock, the loop returns to Acquire in the wide filter without a preset, because the control voltage is then still near its lock point and a preset would replace a small phase error by a frequency step.

### Counting fb edges

The sequencer adds up the detector's synchronised fb count edge by edge, so a count is never limited by the detector's six-bit counter. Every count follows one change of the outputs (a new ratio, band or PFD mode) on edge c, then waits W edges for the ring and the control voltage to settle, and then counts for L edges. The counted fb edges are those between falling edges c + W and c + W + L. The count is read on edge c + W + L + 2, two edges later because of the synchroniser, and the next change is made on that same edge.

| Count | W | L | Edges from change to change |
|---|---|---|---|
| First band count of a search (preset, ratio and band 16 set on edge c) | 25 | 256 | 283 |
| Each further band count | 6 | 256 | 264 |
| Trim up, trim down | 32 | 1024 | 1058 each |

### Band search

The search runs with the control voltage preset to the 1/2 tap and the pump off. It is a binary search from the top bit. Each trial sets one bit below the bits already decided and counts fb over 256 edges. A count above 256 means that the ring is too fast at that code, so the bit stays set and a slower, higher code follows. Five trials decide the five bits. Through every trial the sequencer keeps the code whose count lies nearest 256 (on equal distances the earlier trial is kept).

The two neighbours of the search's result, the last code that counted above 256 and the next code up, are always among the five trials, except when the result is code 0, because code 0 is never a trial. A sixth count of code 0 is made in that case only. So a search takes 5 counts and 1339 edges, or 6 counts and 1603 edges when it ends at code 0.

The kept count must lie within 77 of 256 (about 30%). A larger distance marks the ratio failed, and the pass goes on with the next ratio without a trim. Between the end bands the kept count is within half a band step (under 3.5%) and the 0.4% error of a 256-cycle count. Only the end bands come near the limit, at the extreme corners, where the ring tunes 30 to 40% from the tap toward the target (band 31 for ratio 14 at the fast corner needs about 26%). A ratio that passes the search but cannot lock is caught by the Acquire timer.

### Pump trim

The trim follows the search at the kept band with DAC code 8. The follower holds the C1 side of R at the 1/2 tap, and the PFD holds the pump up (trim up), so the control voltage sits at the tap plus ICP·R. After 32 edges the sequencer counts fb over 1024 edges. The PFD then holds the pump down (trim down), and the count is repeated. The difference D = count up − count down is proportional to KV·ICP·R/N, and the stored code is

code = round(TRIM_K / D − 2.82), clamped to 0 to 31, with TRIM_K = 2485.

TRIM_K sets the loop gain that every ratio is trimmed to. It is 2% below (2.82 + 16) times the difference expected at the typical corner with code 8 (134.5, the mean over the ratios of the loop model fitted at tt), which centres the locked crossover between a loop calibrated hot and run cold, whose ring gain rises about 45%, and the reverse. The code is computed exactly in integers as floor((100·TRIM_K − 232·D)/(100·D)), one quotient bit per edge, and is stored 7 edges after the trim down count is read.

D must lie within 59 to 1101 (TRIM_DIFFERENCE_MIN and TRIM_DIFFERENCE_MAX, which follow TRIM_K). Within these limits the clamped code keeps the loop gain within 0.8 to 1.25 of nominal. A D outside them, zero and negative values included, marks the ratio failed and stores DAC code 16.

### Calibration time

| Part | Edges | Time |
|---|---|---|
| Start | 500 | 2.0 µs |
| One ratio, search of 5 counts, trim and store | 1339 + 2116 + 7 = 3462 | 13.85 µs |
| One ratio that fails its search (no trim) | 1339 | 5.36 µs |
| Sixth count, when a search ends at code 0 | 264 | 1.06 µs |
| Pass of 15 ratios, 5 counts each | 51930 | 207.72 µs |
| From release to STATUS.calibrated | 52430 | 209.72 µs |
| From release to the release of the loop into the wide filter | 52455 | 209.82 µs |

### Calibration table

The table holds a band code, a DAC code and a failed mark for each ratio from 14 to 28. Reset sets every entry to band 16, DAC 16, not failed, and the first pass overwrites all of them. A ratio that fails its search keeps the band of its nearest count and DAC code 16.

### Acquire timer

A 1000-edge (4 µs) timer guards Acquire. It runs in Preset, Acquire and Locked, and it restarts on these edges:

- the edge that enters Preset, which follows every RATIO write, every BAND or DAC write with STATUS.calibrated set, the end of a pass, the end of Start and the end of a band re-search;
- every edge at which the loop has been Locked for the last 1000 edges (from the edge that entered Locked), so a loop that holds lock never runs the timer out.

The timer runs out 1000 edges after its restart if the loop is in Acquire then. If the loop is Locked at that moment, the timer runs out on the first edge after lock is lost, unless lock has held 1000 edges first. Without this deferral every acquisition would run the timer out, because lock can't have held 1000 edges within the first 1000. A ring just too fast or too slow to lock, which the detector locks between slips, therefore runs the timer out at its first slip after 1000 edges, while a ratio written every few hundred nanoseconds never does.

When the timer runs out for the first time, the band of RATIO is searched once more (state 8) exactly as in a pass, the new band is stored, and Acquire starts again with a preset. The DAC code is not trimmed again, because the target frequency is unchanged, so the ring gain at the lock point and ICP·R are those of the trim to within the drift that the bias cancels. A re-search of 5 counts takes 1339 edges. If the timer runs out a second time, or the re-search's count is more than 26 from 256, the ratio is marked failed in the table, STATUS.failed is set, and the loop stays in Failed with the pump off until software writes RATIO, BAND or DAC. A lock held for 1000 edges clears the re-search, so a ratio that has worked and later drifts gets a new search before it fails.

A request for a ratio marked failed (a RATIO write, or the end of a pass or of Start) sets STATUS.failed at once and enters Failed on the next edge, through one edge of Preset.

### Software actions

| Action | Effect |
|---|---|
| RATIO write in Preset, Acquire, Locked, re-search or Failed | Preset for the new ratio from the write edge. `p` and `s0` change on the write edge, the stored band and DAC codes on the next edge. The detector restarts and `locked` falls on the write edge. |
| RATIO write in Start or Calibrate | Stored only. Acquire uses the latest RATIO when the pass or Start ends. |
| BAND or DAC write with STATUS.calibrated set | Stores the code in the table entry of RATIO and clears its failed mark. In Preset, Acquire, Locked, re-search or Failed it also acts as a RATIO write of the same ratio, so the loop acquires with the new code. |
| BAND or DAC write with STATUS.calibrated clear | Ignored. |
| CTRL.enable cleared | Start with the pump off on the next edge, held while enable is clear. A pass in progress is abandoned, and STATUS.calibrated stays clear until a whole pass ends. |
| CTRL.enable set again | Start counts its 500 edges from the write, then Acquire, or a pass if none has finished or one is requested. |
| CTRL.recalibrate written as 1 | Requests a pass. The pass begins on the next edge, from ratio 14 (a pass in progress starts over), and clears STATUS.calibrated. In Start the pass follows the 500 edges. With override set or enable clear the request waits. |

## Registers

Writes take effect on the falling edge at which `bus_write` is high. Drive the port after the rising edge. `bus_read_data` is registered on every falling edge from the register at `bus_address`, and reads 0 in reset and up to edge 1.

| Address | Register | Bits | Reset value |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 recalibrate, 2 override, 3 frac, 4 ssc (reserved, reads 0) | enable 1, recalibrate 0, override from the strap, frac 0 |
| 1 | RATIO | 4:0 ratio N, 14 to 28 | from the strap |
| 2 | BAND | 4:0 band code in use | from the strap |
| 3 | DAC | 4:0 pump DAC code in use | from the strap |
| 4 | STATUS (read only) | 0 locked, 1 calibrated, 2 failed, 7:4 state | 0 |
| 5 | FRAC_LOW | 7:0 low byte of the fraction F | 0 |
| 6 | FRAC_HIGH | 7:0 high byte of F; a write applies the whole word | 0 |
| 7 | SSC | 3:0 spread depth in steps of 0.05%, 0 to 10 | 0 |

Enable resets to 1, so the loop calibrates and locks after reset with no software write, as a clock generator is expected to. Clearing it holds the loop in Start with the pump off. Recalibrate reads 1 while a request waits and is cleared when its pass begins. Writing 0 to it has no effect.

A ratio outside 14 to 28, from a strap or a write, is clamped to the nearer end. BAND and DAC always read the codes on the `band` and `dac` outputs. During a pass these are the trial band and DAC code 8 of the trim. In Acquire and Locked they are the table entry of RATIO.

STATUS reads as follows:

| Bit | Name | Reads 1 when |
|---|---|---|
| 0 | locked | the detector has declared lock (the `locked` output) |
| 1 | calibrated | a pass has ended and no new pass has begun since |
| 2 | failed | override is clear, calibrated is set and the table marks RATIO failed |
| 7:4 | state | the state code of the table in "States" |

For example, the loop locked after calibration reads 33 (hex), and a failed ratio reads 96. In fractional mode, failed refers to the word in use instead of the table entry.

Write FRAC_LOW first and then FRAC_HIGH. The low byte is held until the high byte is written, so the word changes once. FRAC reads the word in use. SSC is stored and read back, and a value above 10 is stored as 10; the spread itself is not yet built, so the depth has no effect, and CTRL.ssc reads 0 whatever is written.

## Fractional mode

With CTRL.frac set, the loop runs at N.F = RATIO + FRAC/65536, from 14 up to but not including 28, which is a step of 3.8 kHz at the output. Calibration is the same in both modes and always counts the integer ratios 14 to 28, so you may set the mode before or after a pass. FRAC is used even when it is zero.

### Modulator

`frac_modulator` runs on the falling edge of `fb`, one step per divider cycle, and the counter then divides by N + y with y from −3 to +4 (moduli 11 to 31). N is RATIO, kept to 27 at most on the fb side. P and S are launched on the falling fb edge, so they have the low part of the cycle to settle before the counter samples them while fb is high.

| Part | Function |
|---|---|
| Word handshake | RATIO, FRAC and CTRL.frac are sent as one word when any of them changes. The word is held on the reference side until the fb side acknowledges it, and the fb side takes it on the third falling fb edge after the request. Writes made during a transfer are sent together after it. |
| Stages | Three first-order stages with 16-bit accumulators. Each stage adds the registered residue of the one before, and the carries are combined as y = c1·z⁻² + c2·z⁻¹(1 − z⁻¹) + c3(1 − z⁻¹)². |
| Pipeline | The input and every accumulator are cut into four slices of four bits. Slice i works i fb cycles behind slice 0 and takes its carry from a register, so no carry chain spans more than four bits and the fb domain meets timing at 640 ps. y keeps its sequence and comes six steps after the input that it carries. |
| Dither | A 23-bit LFSR (taps 23 and 18, fixed seed) gives one bit a step. The first stage adds F + d[n] − d[n−1], one LSB either way. The difference has zero mean, so N.F is exact; a plain LSB dither would add half an LSB. A zero F takes no dither, since a negative input could carry −1 and take y below −3. |
| Reset | `rst_n` resets the fb domain at once, whether fb runs or not. The fb domain leaves reset two falling fb edges after release, and its P and S read 7 and 0 until the first word arrives. |

In integer mode the modulator holds its state, and `p` and `s0` come from the reference domain exactly as before. `p` and `s0` follow the modulator in Preset, Acquire, Locked and Failed in fractional mode, and in the bring-up path; Start and Calibrate divide by the integer ratio being calibrated.

### Lock in fractional mode

`near` means nothing when the feedback edge moves by up to two ring periods, so in fractional mode the detector ignores it. Windows are 64 reference cycles long, still bounded at falling edges, and a window is equal when it holds exactly 64 fb edges. Lock is declared after four consecutive equal windows and dropped on any other count. The fb count is eight bits wide, so a window would read 64 again only at 320 fb edges, five times the reference, while fb averages at most 4.2 times the reference. Integer mode uses the low six bits, as before. After a restart, lock comes at the earliest 258 edges later.

### Band and pump code of a word

Each band count of a search is kept as count × N, the ring frequency at the tap in units of f_ref/256, for every band counted; a new pass clears them. An entry is 14 bits wide and saturates at 16383. A search counts band 16 first and then only bands within 1.5 times of its target, so no entry reaches that unless band 16 runs above 16 GHz at the tap. When a word enters Preset, `fraction_bands` derives its codes, one step an edge:

1. It scans the 32 bands for the last counted band at or above the target 256·N.F and the first counted band after it below the target.
2. Between the two it interpolates linearly in the code and takes the band nearest the target. Where only one side was counted, it takes that end band, and the word fails at once if the count is more than 77/256 (30%) from the target, the limit of a search.
3. It takes the ratio stored on that band, not marked failed, that lies nearest N.F, or the ratio nearest N.F when none is stored on the band.
4. It scales that ratio's trimmed code c to round((2.82 + c)·N.F/r − 2.82), clamped to 0 to 31. The product (2.82 + c)·N.F is formed by shift and add over twelve edges, and a seven-step division follows.

This takes about 67 to 102 edges, and the 25 edges of the preset follow. RATIO 28 in fractional mode fails at once, because N.F must stay below 28.

| Action in fractional mode | Effect |
|---|---|
| RATIO or FRAC_HIGH write in Preset, Acquire, Locked or Failed | Preset for the new word, with codes derived from the stored counts and no new search. |
| CTRL write that sets or clears frac in those states | Preset for the word, or for the ratio from the table. |
| FRAC write in integer mode | Stored only. |
| Acquire timer runs out | STATUS.failed, Failed with the pump off, until software writes a word or clears the mode. There is no band re-search, since the codes come from stored counts. |

The `frac` output switches the pump's offset sink on the edges that enter Acquire or Locked in fractional mode, and off with the pump.

## Bring-up path

With CTRL.override set, the codes come from BAND and DAC as software or the straps set them, and the sequencer, the table and the timer take no part. With the override strap set at reset, the logic enters Acquire on edge 1, released into the wide filter with the strapped RATIO, BAND and DAC, with no bias wait and no preset, and lock is declared in cycle 19 (see "Lock detector"). This is how the transistor loop run starts. A write to RATIO, BAND or DAC returns the loop to Acquire at once, with the new code on the write edge, and restarts the detector. Acquire and Locked then follow the detector alone.

Setting override by a CTRL write enters Acquire on the write edge with the codes in use at that moment. Clearing it returns the loop to Start on the next edge. After the 500 edges of Start the loop acquires RATIO from the table, or runs a pass if none has finished. STATUS.calibrated and STATUS.failed read 0 unless a pass has finished, and failed reads 0 whenever override is set.

## Reset and straps

Every register resets asynchronously to a constant, except the tap counts of `fraction_bands` and the working values of its derivation. Each of these is read only under a flag that resets (the band's counted bit, or the derivation's step), so they need no reset, and ASAP7 maps them to plain falling-edge flip-flops. While `rst_n` is low, a multiplexer drives the outputs from the straps (`band`, `dac`, and `p`, `s0` from the clamped ratio) or from fixed values (the Start settings, `locked` 0, `bus_read_data` 0). `rst_n` drives the select directly, so every output is known from the assertion of reset, before any edge and whatever the registers hold. The registers copy the straps on edge 1, and a flag set by reset keeps the multiplexer on the straps up to that edge, so release makes no step on any output. The straps must therefore be stable from reset to edge 1.

Hold `rst_n` low over at least one falling reference edge, or assert it with an edge that the simulator sees, so that every register is reset before release. Release `rst_n` at least a few hundred picoseconds away from a falling reference edge, because the reset recovery of every register sees it there.

## Lock detector

The fb edges are counted by a six-bit counter in the fb domain, which also holds the count in Gray code. Two flip-flops on the falling reference edge carry the Gray count into the reference domain, and two more carry `near`, so both arrive with the same delay. Windows are 8 reference cycles long and bounded at falling edges, so a locked fb edge, which sits at the rising edge, is never on a boundary. A window is equal when it holds exactly 8 fb edges. Lock is declared after two consecutive equal windows with `near` high at all 8 falling edges of the second one. Lock is dropped on any unequal window.

The detector has the inputs `ref_clk`, `fb`, `rst_n`, `near` and `restart`, and the outputs `lock_next`, `locked` and `edge_count`. A high `restart` at a falling edge clears the detector and opens its first window at that edge. `lock_next` is the value that `locked` takes at the coming falling edge, which lets the state and the filter settings change on the same edge as `locked`. `edge_count` is the synchronised binary fb count, which the sequencer sums for its own counts.

Every state but Acquire and Locked holds the detector at its first window, as do a write that re-enters Acquire and an event that leaves it, so the first window opens on the edge that releases the loop into the wide filter. Each window is judged two falling edges after it closes, which is the synchroniser's delay. With CTRL.override set at reset, the state enters Acquire and the first window opens at the first falling edge after release (edge 1). The windows close at edges 9 and 17, and the second is judged at edge 19, where `locked` rises, `wide` falls and the state becomes Locked. Counting cycles from the first rising edge after release as cycle 1, this is cycle 19 when `rst_n` is released in the low half of the reference period, 2 ns after the rising edge of cycle 19. A release in the high half puts edge 1 before cycle 1 starts, so lock then comes in cycle 18. An unequal window drops lock at the edge that judges it, at most 10 cycles after the disturbance. Note that a loop 3% off frequency often gives runs of equal windows, so lock rests on `near`.

## Co-simulation

`rtl/logic_cosim.sp` contains `.subckt logic` for ngspice 45, with the analog ports below in this order. Its parameters are `supply` (output high level and twice the input threshold, default `vdd`) and `library` (the path of the d_cosim library, default the deck parameter `logic_library`). Relative paths are taken from the directory where ngspice runs. Note that ngspice lowercases the string, so give the path relative to the run folder unless the absolute path has no capitals. A missing `logic_library` stops ngspice with an undefined parameter. A wrong path is only reported as `Cannot open shared library` and the run goes on with the outputs at 0, so check the log.

```
ref fb near rst_n strap_override strap_ratio4..0 strap_band4..0 strap_dac4..0
bus_address2..0 bus_write bus_write_data7..0
band4..0 dac4..0 p3..p0 s0 m0 m1 wide preset trim tap0 tap1 locked frac
```

The register bus and `frac` let a deck run fractional mode. A deck that runs the integer mode ties the twelve bus inputs to ground and may leave `frac` on a small load.

A deck that places the logic defines the library and passes the ports in that order. For a deck that runs in a folder two levels below `build/`:

```
.param logic_library="../../logic/logic_cosim.so"
Xlogic ref fb near rst_n strap_override ... tap1 locked logic
```

Inside, an adc_bridge samples the inputs at mid-supply with 2 ps delays, the d_cosim instance adds 2 ps, and a dac_bridge drives 0 and `supply` with 20 ps edges. The inputs draw no current, so load the driving nets in the deck where it matters. The deck's time step must be 1 ps or less, because the bridge sees a threshold crossing only at the next time point. Only one instance may be placed in a deck. Verilator starts every bit at zero, and the outputs follow the straps from the first time step at which `rst_n` is low.

`make logic` builds `build/logic/logic_cosim.so` with the vlnggen script of ngspice, where `$ROOT` is the project directory:

```
cd $ROOT/build/logic
ngspice vlnggen -- --top-module logic_cosim -Wall --x-assign 0 --x-initial 0 \
    $ROOT/rtl/lint.vlt $ROOT/rtl/ingra_pkg.sv $ROOT/rtl/lock_detector.sv \
    $ROOT/rtl/filter_control.sv $ROOT/rtl/ingra_registers.sv \
    $ROOT/rtl/calibration_table.sv $ROOT/rtl/trim_divider.sv $ROOT/rtl/fraction_bands.sv \
    $ROOT/rtl/frac_modulator.sv $ROOT/rtl/sequencer.sv $ROOT/rtl/ingra_logic.sv logic_cosim.v
```

`logic_cosim.v` is a link to `rtl/logic_cosim.sv`, because vlnggen names its library after the first source ending in `.v`. vlnggen exits with status 0 even when Verilator fails, so the target checks that the library exists.


## Make targets

The fragment `rtl/logic.mk` provides these targets. Build products go to `build/logic/`. Times are wall-clock times of one run on this machine.

| Target | Action | Time |
|---|---|---|
| `logic` | Builds the d_cosim library | 19 s |
| `test-logic` | Lock detector bench in Icarus, ends with `failures = N` | 25 s |
| `test-logic-sequencer` | Sequencer bench in Icarus, ends with `failures = N` | 60 s |
| `test-logic-reset` | Reset test in Icarus, ends with `reset_unknowns = N` | 5 s |
| `test-logic-modulator` | Modulator bench in Icarus, ends with `failures = N` | 60 s |
| `test-logic-cosim` | Co-simulation check in ngspice, three cases | 36 s |
| `lint-logic` | Verilator lint with every warning on | under 1 s |

Each Icarus bench stops with a fatal error, and so fails its target, when it counts a failure.

## Testbenches

`tb/lock_detector_tb.sv` drives the whole logic with a 4 ns reference, fb pulses of 500 ps at a chosen period and phase, and `near` either held or set 100 ps after each reference edge when the nearest fb edge is within 100 ps of it. Each case starts from reset with three reset cycles and a release 1 ns before cycle 1. Every case but the last two runs on the bring-up path (override strap set). Beside the checks below, a window model in the bench counts fb edges itself and must agree with `locked` and the six settings at every falling edge, and every output change must fall on a falling reference edge.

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
| CTRL written to 0 in cycle 30 | Start with the pump off from cycle 31 |
| Override strap clear, 600 cycles | Start with the pump off to cycle 499, band search of ratio 14 with the pump off from cycle 500 |
| Fractional: CTRL 0D, FRAC_LOW and FRAC_HIGH (24248) written in cycles 3 to 5, fb 0.8 ns late and moved up to 0.57 ns either way each cycle, `near` held low | Lock in cycle 263, after four equal 64-cycle windows, held to cycle 1200 with the sink and the modulator on |
| Fractional lock, one fb edge missing, or one extra, in cycle 400 | Lock lost in cycle 455 (a window of 63 or 65 edges), back in cycle 711 |
| Fractional, fb 0.4% fast and 0.4% slow with fixed edges, 16 phases each | No lock in 800 cycles |
| Fractional, fb 0.4% fast and 0.4% slow, edges moved up to 0.57 ns, 16 phases each | Listed miss: lock declared for one window (64 cycles) at 10 and 9 of the 16 phases |
| Fractional lock, fb 0.4% fast, or slow, from cycle 501 | Lock lost in cycle 711, or 583, within the four windows after the step. The slow case then declares lock once more for one window (listed miss) |
| Fractional lock, CTRL written to 05 in cycle 400 | Integer lock back in cycle 418 with the sink and the modulator off, P, S of 14, 0 |
| Output changes | 52495, none off a falling edge (`p` and `s0` excepted while the modulator drives them) |

In fractional mode the window model counts 64-cycle windows, needs four equal ones in a row, ignores `near`, and restarts on a FRAC_HIGH write in fractional mode and on a CTRL write that changes the mode. The fractional cases run on the bring-up path, with fb edges placed as the offset sink and the modulator put them.

The case with `near` held high shows that the count alone is not enough. At every start phase it declares lock on a loop 3% slow 59 or 60 times in 2000 cycles, drops it at each unequal window, and is locked for 1024 to 1037 of the cycles. With `near` from the phase comparison, the same loop never locks.

A loop only 0.5% off frequency drifts 20 ps a cycle, so its feedback edge stays within 100 ps of the reference for about 10 cycles each time it passes, which is long enough for two equal windows with `near` high. The detector then declares lock until the next slip, about 100 cycles later. The bench prints this as 32 listed misses, which do not fail it. The detector alone can't reject such a loop within the 25 cycles that lock may take. In normal operation the Acquire timer ends it in the flagged failure, as the sequencer bench shows.

In fractional mode a loop 0.4% off gains or loses 1.02 fb edges over four windows, so with fixed edges no four windows in a row are equal. The modulator moves each fb edge, however, and a loop 0.4% off drifts only 16 ps a cycle, so the edges near a window boundary stay within the 0.57 ns of movement for about 70 cycles at each slip and may fall on either side of it. The edges near the two outer boundaries of four windows can then make up the lost edge, the detector declares lock, and the next window drops it. The bench prints these 20 cases as listed misses. In normal operation the Acquire timer ends such a loop in the flagged failure, because lock never holds the 1000 edges that would restart it, as the logic bench's `frac_fast` and `frac_slow` cases show for a ring 0.5% out of reach on the model.

`tb/sequencer_tb.sv` runs the logic in normal operation against a behavioural stand-in written in the bench. The stand-in ring runs at `ring_top_hz` at band 0 and the 1/2 tap, each band is 5.2% slower, and ln f moves 1.73 per volt of control voltage. The dividers follow `p` and `s0`. The control voltage goes to the tap in preset, to the tap ± ICP·R in the trim (ICP = 1.86 µA × (2.82 + code), R = 1.8 kΩ), and with the pump on to the voltage at which fb runs at `acquire_offset` from the reference. At zero offset the stand-in phase-locks and sets `near`. Otherwise fb runs free and `near` comes from the phase. A reference model in the bench counts every window itself at the edges given in "Counting fb edges", repeats each step of the search from its own counts, and computes each stored DAC code as round(TRIM_K/D − 2.82) in real arithmetic. It must agree with the logic on every count, every search step and every table entry. Every state must drive its settings from the table in "States", and every output change must fall on a falling edge.

| Case | Result |
|---|---|
| Trim division alone, D from −5 to 1100 | All 1106 codes and range flags as the formula gives, D = 117 gives code 16 |
| Typical stand-in (band 0 at 12.3 GHz), straps ratio 21 | Start for 500 edges, a pass of 51930 edges (207.7 µs, 75 counts), preset for 25 edges, lock 146 edges after release, STATUS reads 33 |
| Lock held 3000 edges | Never a re-search |
| One fb edge dropped after a long lock | Lock back 16 edges after the loss, no re-search in 3000 edges |
| RATIO written to 14 | Preset at once with the codes of ratio 14, lock 147 edges after the write |
| RATIO stepped between 20 and 22 at each lock, 12 times | Slowest lock 180 edges after its write, no re-search |
| RATIO 23, then RATIO 24 975 edges later with the loop 0.2% fast | Timer runs out 1044 edges after the second write, at the first slip after 1000 edges, after 2 lock declarations between slips |
| The same loop after the re-search | Re-search of 1339 edges keeps band 14, the ratio fails 1000 edges later, STATUS reads 96, pump off, held for 2000 edges |
| RATIO 24 requested again | STATUS.failed at once, Failed with the pump off |
| BAND written with RATIO 24 | Mark cleared, band stored, lock, STATUS reads 33 |
| CTRL.enable cleared, then set | Start with the pump off, Acquire 500 edges after the write, no new pass |
| CTRL.override set, then cleared | Acquire on the codes in use with no preset and lock, then Start, Acquire and lock |
| CTRL.recalibrate | Pass from ratio 14 on the next edge, 51930 edges, lock at RATIO |
| Slow stand-in (band 0 at 4.63 GHz), straps ratio 28 | Ratios 27 and 28 fail their search, the pass goes on (50588 edges, 86 counts, 13 trims), ratio 28 ends in Failed with STATUS 96, ratio 20 locks |
| Pump at 0.3 of its current | Every trim out of range, every ratio marked failed, Failed at ratio 21 |
| Reference model | 769 windows, 563 search steps and 103 trims over all cases with the fractional ones below, none wrong |

In fractional mode the stand-in divides each fb cycle by the modulus on `p` and `s0` at that moment, and steers and locks the loop on the word N.F. A second reference model derives each word's band and DAC code from the stored tap counts and table in real arithmetic, and the codes loaded at the end of every word's preset must agree with it. `p` and `s0` may change off the falling reference edge only while the modulator drives them.

| Fractional case | Result |
|---|---|
| Cold start, FRAC 24248 and CTRL.frac written in Start, RATIO 21 | Pass as in integer mode, preset of 95 edges, band 16 and DAC 16 as modelled, lock 386 edges after release, held 2000 edges, STATUS 33; SSC written 15 reads 10 |
| Six word writes in lock (FRAC alone and with RATIO, N.F from 14.55 to 28.00 less one LSB) | Every relock from stored data with no search, slowest 545 edges (2.18 µs) after the last write |
| Fractional to integer and back at RATIO 22 | Integer preset with the table entry and lock 179 edges after the write with `frac` low; fractional lock 258 edges after release with `frac` high |
| N.F 20.5 with the loop 0.5% fast | No lock declared, Failed 1000 edges after the write with STATUS 96 and the pump and sink off, held 2000 edges; the same word locks once in reach |
| Reset in a fractional acquisition at N.F 25.02 | Straps on the outputs at once, CTRL 01 and FRAC 0 after release, a new pass and integer lock at ratio 21 |
| Slow stand-in, N.F 25.5 and 26.92 | 25.5 takes band 0, the end of the array, and locks; 26.92 lies beyond the 30% limit of band 0 and fails at once with STATUS 96; RATIO 28 in fractional mode fails |
| Word reference model | 10 words, none wrong |

`tb/reset_test.sv` holds `rst_n` low from time zero without an event, so every register of the logic is unknown until the first falling edge. It checks every output bit 1 fs after each output change, because within one time step a net passes through the values of its evaluation order, and on a 50 ps grid from 1 fs after time zero to 20 cycles after the last release. It counts unknown and floating bits as `reset_unknowns`, and outputs in reset that differ from the straps and the Start settings as `reset_wrong`. Either fails the target.

| Case | Result |
|---|---|
| `rst_n` low from time zero, override strap set, ratio 21, release after three falling edges in the low half | Registers unknown at time zero, outputs known throughout |
| `rst_n` asserted in the high half in Acquire, override strap clear, ratio 3, released in the high half | Outputs at the straps from the assertion |
| `rst_n` asserted in the band search, ratio 31, released after one falling edge | Outputs at the straps from the assertion |
| Override strap set, ratio 21, FRAC 24248 and CTRL.frac written with fb running, then fb stopped and `rst_n` asserted in the high half | Modulator runs the word; at the assertion the outputs are at the straps and the fb domain at its reset values with no fb edge |
| Released with fb stopped, CTRL.frac written again, then fb restarted | Outputs known throughout, P and S at 7 and 0 until fb runs, the word crosses once fb runs |
| All | 67491 samples, `reset_unknowns = 0`, `reset_wrong = 0` |

From the assertion with fb stopped, the test also counts unknown bits in the fb domain's registers (the modulus, the mode and word taken and the acknowledge).

`tb/frac_modulator_tb.sv` drives the modulator alone with fb at 2.9 ns and the reference at 4 ns. Each word starts from reset and runs 262144 steps. The mean is taken from the seventh output on, the first that carries a step. The sum of y over n steps differs from n·F/65536 by less than 4, from the third stage's residue, the two-step lag and the dither, so the mean must lie within 4/n = 1.5·10⁻⁵ (one LSB) of F/65536. The error e = 65536·y[n] − u[n−2], with u the first stage's input and y read six steps later, is the third difference of the last residue in a MASH 1-1-1, so its third running sum must equal minus the third accumulator at every step. The bench gathers that accumulator from the slices of four successive edges. A carry taken from the wrong stage leaves the mean and the range of y as they are, and only this check catches it.

| Case | Result |
|---|---|
| F = 1 (2⁻¹⁶), N 14 | Mean error 3.5·10⁻¹⁰, y −3 to +3, moduli 11 to 17 |
| F = 256 (2⁻⁸), N 27 | Mean error 8.9·10⁻⁸ (0.006 LSB), y −3 to +3 |
| F = 16384 (1/4), N 20 | Mean error −1.9·10⁻⁶ (0.13 LSB), y −3 to +3 |
| F = 32768 (1/2), N 14 | Mean error −3.8·10⁻⁶ (0.25 LSB), y −2 to +3 |
| F = 24248 (0.37), N 27 | Mean error 8.4·10⁻⁷ (0.06 LSB), y −3 to +4, moduli 24 to 31 |
| F = 65535, N 14 | Mean error −7.6·10⁻⁶ (0.5 LSB), y −2 to +4, moduli 12 to 18 |
| F = 0, N 21 | y 0 throughout |
| All of the above | Third running sum equal to the residue at every step, within one modulus |
| F = 0.37 twice from reset | Same first 20000 outputs on both runs |
| Word changed while running | Taken on the third falling fb edge after the request, handshake at rest |
| RATIO 28 in fractional mode | Moduli 25 to 31 |
| Reset with fb stopped | fb domain reset at once, held while fb is stopped, word crosses once fb runs |

A copy with the carries of the second and third stages swapped in the sum fails all six non-zero words on the third running sum (peaks of 3·10¹¹ to 5·10¹⁴ against 65536), while its mean and range checks pass.

`tb/cosim_check.sp`, run by `tb/run_cosim_check`, drives the subcircuit from ideal pulse sources through 2 kΩ, with `near` from a behavioural source that applies the same 100 ps rule. Each case runs in its own folder under `build/logic/`.

| Case | Result |
|---|---|
| Locked | Acquire in cycle 1, lock in cycle 19 with `wide` falling at the same instant, held to the end |
| 3% slow, `near` from the phase | No lock in 100 cycles |
| 3% slow, `near` held high | Lock in cycle 35, lost in cycle 51, as in Icarus |
