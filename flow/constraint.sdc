# INGRA loop logic constraints (ps, fF)

current_design ingra_logic

# Clocks
# Every register of the reference domain takes the falling edge of ref_clk.
create_clock -name ref -period 4000 -waveform {0 2000} [get_ports ref_clk]

# The lock detector counts rising fb edges and the modulator steps on falling
# ones. With band 0 and vctrl where the pump stops rising, the ring tops out at
# 16.68 GHz (vco bench at the fast corner, schematic), which the smallest
# modulus, 11, divides to 1.52 GHz (659 ps), so fb is timed at 640 ps.
set fb_period 640
create_clock -name fb -period $fb_period [get_ports fb]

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

# Straps
# A strap must be stable from the assertion of reset to edge 1, the first
# falling edge after release and the only edge at which the registers take
# it, and reset spans at least one falling edge. Strap paths are therefore
# timed over two reference periods, which the fractional word's band and code
# arithmetic needs on edge 1.
set straps [get_ports strap_*]
set_multicycle_path 2 -setup -from $straps
set_multicycle_path 1 -hold -from $straps

# Outputs
# The outputs change on the falling edge and must settle at the analog blocks
# 1 ns before the next rising edge, where the pump acts.
set_output_delay -clock ref -max 1000 [all_outputs]
set_output_delay -clock ref -min 0 [all_outputs]

# Divider setting from the modulator
# At modulus 11, fb rises again 8 ring periods of 60 ps after the falling edge
# that launches P and S, and no cell of the counter reads them before that
# rise (the first, p1 in the second cell, a ring period after it). P and S
# must therefore settle within 480 ps of the falling fb edge.
set divider_setting [get_ports {p[*] s0}]
set divider_settle 480
set_output_delay -clock fb -clock_fall -add_delay -max [expr {$fb_period - $divider_settle}] $divider_setting
set_output_delay -clock fb -clock_fall -add_delay -min 0 $divider_setting

# Changes of P and S launched in one domain are not timed against the other.
# Integer ratios reach the counter from the reference domain at any fb phase,
# and the modulator's steps bear no relation to the pump.
set_false_path -from [get_clocks ref] -through $divider_setting -to [get_clocks fb]
set_false_path -from [get_clocks fb] -through $divider_setting -to [get_clocks ref]

# Crossings from fb to ref
# The Gray count reaches the synchroniser with its bits at most one fb period
# apart, so one bit changes per sample. Hold is not checked across the crossing.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# Word handshake from ref to fb
# The word is held from the request toggle until the acknowledge returns, and
# the fb side takes it two fb edges after its first flop samples the request,
# so one fb period bounds every bit of the word and the request alike. Hold is
# not checked across the crossing.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]

# Reset release in the fb domain
# rst_n is released on the reference timeline, unrelated to fb. A release next
# to an fb edge can lose one count of the detector, which the Gray code
# tolerates, or delay the modulator's own release by one edge of its
# two-flop synchroniser, so removal is not checked. The bound counts from the
# reference edge, so it holds the input delay and one fb period inside the
# logic. The modulator's registers past the synchroniser take their reset from
# fb flops, so fb's own recovery and removal checks time them.
set_max_delay [expr {1000 + $fb_period}] -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks fb]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks fb]
