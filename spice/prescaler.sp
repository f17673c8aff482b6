* dual-modulus prescaler
.subckt prescaler clk mc out vdd vss

* form next toggle, nor(toggle, swallow)
* Keep the clock pMOS next to toggle_next. With the clock high it cuts off the
* stack, whose nodes would otherwise charge toggle_next to a false high.
Ntoggle_self_p toggle_stack_a toggle vdd vdd pmos_lvt l=20n nfin=2 $ three-high stack, settles within one ring period
Ntoggle_swallow_p toggle_stack_b swallow toggle_stack_a vdd pmos_lvt l=20n nfin=2 $ three-high stack, settles within one ring period
Ntoggle_clock_p toggle_next clk toggle_stack_b vdd pmos_lvt l=20n nfin=2 $ three-high stack, settles within one ring period
Ntoggle_self_n toggle_next toggle vss vss nmos_lvt l=20n nfin=2 $ single device, matched to the stack
Ntoggle_swallow_n toggle_next swallow vss vss nmos_lvt l=20n nfin=2 $ single device, matched to the stack

* latch toggle on the rising clock
Ntoggle_precharge_p toggle_pre clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges within half a ring period
Ntoggle_evaluate_n toggle_pre toggle_next toggle_foot vss nmos_lvt l=20n nfin=2 $ two-high stack, discharges within a few ps
Ntoggle_foot_n toggle_foot clk vss vss nmos_lvt l=20n nfin=2 $ two-high stack, discharges within a few ps
Ntoggle_output_p toggle toggle_pre vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates and the output inverter
Ntoggle_clock_n toggle clk toggle_tail vss nmos_lvt l=20n nfin=2 $ two-high stack against the single pMOS
Ntoggle_output_n toggle_tail toggle_pre vss vss nmos_lvt l=20n nfin=2 $ two-high stack against the single pMOS

* form swallow_n, nand(mc, toggle)
Nswallow_mc_p swallow_stack mc vdd vdd pmos_lvt l=20n nfin=2 $ as the toggle stage, same loop timing
Nswallow_toggle_p swallow_stack toggle vdd vdd pmos_lvt l=20n nfin=2 $ as the toggle stage, same loop timing
Nswallow_clock_p swallow_next clk swallow_stack vdd pmos_lvt l=20n nfin=2 $ as the toggle stage, same loop timing
Nswallow_mc_n swallow_next mc swallow_low vss nmos_lvt l=20n nfin=2 $ two-high stack, mc on top to keep toggle off swallow_next
Nswallow_toggle_n swallow_low toggle vss vss nmos_lvt l=20n nfin=2 $ two-high stack, mc on top to keep toggle off swallow_next

* latch swallow on the rising clock
Nswallow_precharge_p swallow_pre clk vdd vdd pmos_lvt l=20n nfin=2 $ as the toggle latch
Nswallow_evaluate_n swallow_pre swallow_next swallow_foot vss nmos_lvt l=20n nfin=2 $ as the toggle latch
Nswallow_foot_n swallow_foot clk vss vss nmos_lvt l=20n nfin=2 $ as the toggle latch
Nswallow_output_p swallow_n swallow_pre vdd vdd pmos_lvt l=20n nfin=2 $ as the toggle latch
Nswallow_clock_n swallow_n clk swallow_tail vss nmos_lvt l=20n nfin=2 $ as the toggle latch
Nswallow_output_n swallow_tail swallow_pre vss vss nmos_lvt l=20n nfin=2 $ as the toggle latch

* invert swallow for the toggle stage
Nswallow_invert_p swallow swallow_n vdd vdd pmos_lvt l=20n nfin=2 $ two gates within one ring period
Nswallow_invert_n swallow swallow_n vss vss nmos_lvt l=20n nfin=2 $ two gates within one ring period

* buffer the output
Noutput_p out toggle vdd vdd pmos_lvt l=20n nfin=2 $ eight clocked gates of the first counter cell
Noutput_n out toggle vss vss nmos_lvt l=20n nfin=2 $ eight clocked gates of the first counter cell

Cw_toggle_stack_a toggle_stack_a vss {wire_cap}
Cw_toggle_stack_b toggle_stack_b vss {wire_cap}
Cw_toggle_next toggle_next vss {wire_cap}
Cw_toggle_pre toggle_pre vss {wire_cap}
Cw_toggle_foot toggle_foot vss {wire_cap}
Cw_toggle toggle vss {wire_cap}
Cw_toggle_tail toggle_tail vss {wire_cap}
Cw_swallow_stack swallow_stack vss {wire_cap}
Cw_swallow_next swallow_next vss {wire_cap}
Cw_swallow_low swallow_low vss {wire_cap}
Cw_swallow_pre swallow_pre vss {wire_cap}
Cw_swallow_foot swallow_foot vss {wire_cap}
Cw_swallow_n swallow_n vss {wire_cap}
Cw_swallow_tail swallow_tail vss {wire_cap}
Cw_swallow swallow vss {wire_cap}
.ends prescaler
