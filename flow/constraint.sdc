# INGRA loop logic constraints (ps, fF)

current_design ingra_logic

# Clocks
# Every register of the reference domain takes the falling edge of ref_clk.
create_clock -name ref -period 4000 -waveform {0 2000} [get_ports ref_clk]

# The lock detector counts rising fb edges. With band 0 and vctrl where the
# pump stops rising, the ring tops out at 16.68 GHz (vco bench at the fast
# corner, schematic), which the lowest ratio, 14, divides to 1.19 GHz, so fb
# is timed at 1.33 GHz.
create_clock -name fb -period 750 [get_ports fb]

# Uncertainty covers reference jitter and the clock input wires, which the
# flow does not time.
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# Derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 3 [all_outputs]

# Inputs
# Software, straps, reset and the PFD flag change within 1 ns of the rising
# reference edge, and the logic samples them on the falling edge.
set data_inputs [all_inputs -no_clocks]
set_input_delay -clock ref -max 1000 $data_inputs
set_input_delay -clock ref -min 0 $data_inputs

# Outputs
# The outputs change on the falling edge and must settle at the analog blocks
# 1 ns before the next rising edge, where the pump acts.
set_output_delay -clock ref -max 1000 [all_outputs]
set_output_delay -clock ref -min 0 [all_outputs]

# Crossings from fb to ref
# The Gray count reaches the synchroniser with its bits at most one fb period
# apart, so one bit changes per sample. Hold is not checked across the crossing.
set_max_delay 750 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# Reset release at the fb counter
# rst_n is released on the reference timeline, unrelated to fb. A release
# next to an fb edge can lose that one count, which the Gray code tolerates,
# so removal is not checked. The bound counts from the reference edge, so it
# holds the input delay and one fb period inside the logic.
set_max_delay 1750 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks fb]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks fb]
