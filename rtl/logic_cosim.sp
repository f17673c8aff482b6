* loop logic co-simulation

.subckt logic ref fb near rst_n strap_override
+ strap_ratio4 strap_ratio3 strap_ratio2 strap_ratio1 strap_ratio0
+ strap_band4 strap_band3 strap_band2 strap_band1 strap_band0
+ strap_dac4 strap_dac3 strap_dac2 strap_dac1 strap_dac0
+ bus_address2 bus_address1 bus_address0 bus_write
+ bus_write_data7 bus_write_data6 bus_write_data5 bus_write_data4
+ bus_write_data3 bus_write_data2 bus_write_data1 bus_write_data0
+ band4 band3 band2 band1 band0 dac4 dac3 dac2 dac1 dac0
+ p3 p2 p1 p0 s0 m0 m1 wide preset trim tap0 tap1 locked frac
+ params: supply=vdd library=logic_library

* The Verilator shim keeps the last outputs in one static array, so a deck
* can hold only one instance of this subcircuit.

* input sampling
* The bridge sees a crossing only at the next time point, so run the deck
* with a step of 1 ps or less.
.model logic_sample adc_bridge(in_low={supply/2} in_high={supply/2}
+ rise_delay=2p fall_delay=2p)

* logic, 2 ps output delay
.model logic_core d_cosim(simulation=library delay=2p)

* output drive
* 20 ps edges, about those of a small kit inverter
.model logic_drive dac_bridge(out_low=0 out_high={supply} out_undef={supply/2}
+ input_load=1f t_rise=20p t_fall=20p)

* Vector order is most significant bit first, as the shim expects.
Asample [ref fb near rst_n strap_override
+ strap_ratio4 strap_ratio3 strap_ratio2 strap_ratio1 strap_ratio0
+ strap_band4 strap_band3 strap_band2 strap_band1 strap_band0
+ strap_dac4 strap_dac3 strap_dac2 strap_dac1 strap_dac0
+ bus_address2 bus_address1 bus_address0 bus_write
+ bus_write_data7 bus_write_data6 bus_write_data5 bus_write_data4
+ bus_write_data3 bus_write_data2 bus_write_data1 bus_write_data0]
+ [d_ref d_fb d_near d_rst_n d_strap_override
+ d_strap_ratio4 d_strap_ratio3 d_strap_ratio2 d_strap_ratio1 d_strap_ratio0
+ d_strap_band4 d_strap_band3 d_strap_band2 d_strap_band1 d_strap_band0
+ d_strap_dac4 d_strap_dac3 d_strap_dac2 d_strap_dac1 d_strap_dac0
+ d_bus_address2 d_bus_address1 d_bus_address0 d_bus_write
+ d_bus_write_data7 d_bus_write_data6 d_bus_write_data5 d_bus_write_data4
+ d_bus_write_data3 d_bus_write_data2 d_bus_write_data1 d_bus_write_data0]
+ logic_sample

Acore [d_ref d_fb d_near d_rst_n d_strap_override
+ d_strap_ratio4 d_strap_ratio3 d_strap_ratio2 d_strap_ratio1 d_strap_ratio0
+ d_strap_band4 d_strap_band3 d_strap_band2 d_strap_band1 d_strap_band0
+ d_strap_dac4 d_strap_dac3 d_strap_dac2 d_strap_dac1 d_strap_dac0
+ d_bus_address2 d_bus_address1 d_bus_address0 d_bus_write
+ d_bus_write_data7 d_bus_write_data6 d_bus_write_data5 d_bus_write_data4
+ d_bus_write_data3 d_bus_write_data2 d_bus_write_data1 d_bus_write_data0]
+ [d_band4 d_band3 d_band2 d_band1 d_band0 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_p3 d_p2 d_p1 d_p0 d_s0 d_m0 d_m1 d_wide d_preset d_trim d_tap0 d_tap1
+ d_locked d_frac]
+ logic_core

Adrive [d_band4 d_band3 d_band2 d_band1 d_band0 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_p3 d_p2 d_p1 d_p0 d_s0 d_m0 d_m1 d_wide d_preset d_trim d_tap0 d_tap1
+ d_locked d_frac]
+ [band4 band3 band2 band1 band0 dac4 dac3 dac2 dac1 dac0
+ p3 p2 p1 p0 s0 m0 m1 wide preset trim tap0 tap1 locked frac]
+ logic_drive

.ends logic
