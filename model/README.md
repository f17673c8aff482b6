# Loop model

The loop model is SystemVerilog with real numbers, one module a block, and runs with the logic of `rtl/` in Verilator. Its parameters are fitted at each corner to short transistor benches, and it is used for cold start, calibration, ratio changes, temperature and supply drift, and every figure that needs a long run.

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
| `divider_max_hz` | 1 | Hz | Highest ring frequency at which the dividers were seen to count right |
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
| `filter_c1` | 1 | F | C1 |
| `filter_c2` | 1 | F | C2 |
| `filter_r3` | 1 | Ω | R3 |
| `filter_c3` | 1 | F | C3 |
| `filter_switch_r` | 1 | Ω | Resistance of a closed bypass or join switch |
| `follower_offset_v` | 1 | V | Held voltage less input voltage, in DC |
| `follower_slew_v_s` | 1 | V/s | Largest rate of the held voltage on the held load |
| `follower_bandwidth_hz` | 1 | Hz | Small-signal bandwidth on the held load |
| `tap_volts` | 3 | V | Follower taps 3/7, 1/2 and 4/7 |

The ring period is `T0(v) + units(code) · S(v)`, where `T0` and `S` are interpolated in `ring_volts` and `units(code)` is the sum of the weights of the bits set in the band code. Band 0 is the fastest.
