* pulse-swallow counter
.subckt counter clk p0 p1 p2 p3 s0 mc fb vdd vss

* form first toggle, nor(toggle, p0 and flag)
* Keep every clock pMOS next to its output node, as in the prescaler.
Nfirst_toggle_self_p first_toggle_stack_a first_toggle vdd vdd pmos_lvt l=20n nfin=2 $ half the ring rate, sized as the prescaler
Nfirst_toggle_bit_p first_toggle_stack_b p0 first_toggle_stack_a vdd pmos_lvt l=20n nfin=2 $ half the ring rate, sized as the prescaler
Nfirst_toggle_flag_p first_toggle_stack_b first_flag first_toggle_stack_a vdd pmos_lvt l=20n nfin=2 $ half the ring rate, sized as the prescaler
Nfirst_toggle_clock_p first_toggle_next clk first_toggle_stack_b vdd pmos_lvt l=20n nfin=2 $ half the ring rate, sized as the prescaler
Nfirst_toggle_self_n first_toggle_next first_toggle vss vss nmos_lvt l=20n nfin=2 $ half the ring rate, sized as the prescaler
Nfirst_toggle_bit_n first_toggle_next p0 first_toggle_low vss nmos_lvt l=20n nfin=2 $ half the ring rate, sized as the prescaler
Nfirst_toggle_flag_n first_toggle_low first_flag vss vss nmos_lvt l=20n nfin=2 $ half the ring rate, sized as the prescaler

* latch first toggle
Nfirst_toggle_precharge_p first_toggle_pre clk vdd vdd pmos_lvt l=20n nfin=2 $ half the ring rate, sized as the prescaler
Nfirst_toggle_evaluate_n first_toggle_pre first_toggle_next first_toggle_foot vss nmos_lvt l=20n nfin=2 $ half the ring rate, sized as the prescaler
Nfirst_toggle_foot_n first_toggle_foot clk vss vss nmos_lvt l=20n nfin=2 $ half the ring rate, sized as the prescaler
Nfirst_toggle_output_p first_toggle first_toggle_pre vdd vdd pmos_lvt l=20n nfin=2 $ its own stages and the second cell clock
Nfirst_toggle_clock_n first_toggle clk first_toggle_tail vss nmos_lvt l=20n nfin=2 $ its own stages and the second cell clock
Nfirst_toggle_output_n first_toggle_tail first_toggle_pre vss vss nmos_lvt l=20n nfin=2 $ its own stages and the second cell clock

* form first flag, nand(second flag, toggle)
Nfirst_flag_modulus_p first_flag_stack second_flag vdd vdd pmos_lvt l=20n nfin=2 $ flag reaches mc within two ring periods
Nfirst_flag_toggle_p first_flag_stack first_toggle vdd vdd pmos_lvt l=20n nfin=2 $ flag reaches mc within two ring periods
Nfirst_flag_clock_p first_flag_next clk first_flag_stack vdd pmos_lvt l=20n nfin=2 $ flag reaches mc within two ring periods
Nfirst_flag_modulus_n first_flag_next second_flag first_flag_low vss nmos_lvt l=20n nfin=2 $ flag reaches mc within two ring periods
Nfirst_flag_toggle_n first_flag_low first_toggle vss vss nmos_lvt l=20n nfin=2 $ flag reaches mc within two ring periods

* latch first flag
Nfirst_flag_precharge_p first_flag_pre clk vdd vdd pmos_lvt l=20n nfin=2 $ flag reaches mc within two ring periods
Nfirst_flag_evaluate_n first_flag_pre first_flag_next first_flag_foot vss nmos_lvt l=20n nfin=2 $ flag reaches mc within two ring periods
Nfirst_flag_foot_n first_flag_foot clk vss vss nmos_lvt l=20n nfin=2 $ flag reaches mc within two ring periods
Nfirst_flag_output_p first_flag_n first_flag_pre vdd vdd pmos_lvt l=20n nfin=2 $ drives fb, mc and the flag inverter
Nfirst_flag_clock_n first_flag_n clk first_flag_tail vss nmos_lvt l=20n nfin=2 $ drives fb, mc and the flag inverter
Nfirst_flag_output_n first_flag_tail first_flag_pre vss vss nmos_lvt l=20n nfin=2 $ drives fb, mc and the flag inverter

* Invert the first flag and toggle. Each cell is clocked by the inverted toggle
* of the cell before, so a flag from the slower cell has a whole output period
* of the faster one to settle.
Nfirst_flag_invert_p first_flag first_flag_n vdd vdd pmos_lvt l=20n nfin=2 $ back into the toggle stage within a period
Nfirst_flag_invert_n first_flag first_flag_n vss vss nmos_lvt l=20n nfin=2 $ back into the toggle stage within a period
Nfirst_clock_p first_clock first_toggle vdd vdd pmos_lvt l=20n nfin=2 $ eight clocked gates of the second cell
Nfirst_clock_n first_clock first_toggle vss vss nmos_lvt l=20n nfin=2 $ eight clocked gates of the second cell

* form second toggle, nor(toggle, p1 and flag)
Nsecond_toggle_self_p second_toggle_stack_a second_toggle vdd vdd pmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_toggle_bit_p second_toggle_stack_b p1 second_toggle_stack_a vdd pmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_toggle_flag_p second_toggle_stack_b second_flag second_toggle_stack_a vdd pmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_toggle_clock_p second_toggle_next first_clock second_toggle_stack_b vdd pmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_toggle_self_n second_toggle_next second_toggle vss vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_toggle_bit_n second_toggle_next p1 second_toggle_low vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_toggle_flag_n second_toggle_low second_flag vss vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum

* latch second toggle
Nsecond_toggle_precharge_p second_toggle_pre first_clock vdd vdd pmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_toggle_evaluate_n second_toggle_pre second_toggle_next second_toggle_foot vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_toggle_foot_n second_toggle_foot first_clock vss vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_toggle_output_p second_toggle second_toggle_pre vdd vdd pmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_toggle_clock_n second_toggle first_clock second_toggle_tail vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_toggle_output_n second_toggle_tail second_toggle_pre vss vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum

* form second flag, nand(modulus, toggle)
Nsecond_flag_modulus_p second_flag_stack second_modulus vdd vdd pmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_flag_toggle_p second_flag_stack second_toggle vdd vdd pmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_flag_clock_p second_flag_next first_clock second_flag_stack vdd pmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_flag_modulus_n second_flag_next second_modulus second_flag_low vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_flag_toggle_n second_flag_low second_toggle vss vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum

* latch second flag
Nsecond_flag_precharge_p second_flag_pre first_clock vdd vdd pmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_flag_evaluate_n second_flag_pre second_flag_next second_flag_foot vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_flag_foot_n second_flag_foot first_clock vss vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_flag_output_p second_flag_n second_flag_pre vdd vdd pmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_flag_clock_n second_flag_n first_clock second_flag_tail vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_flag_output_n second_flag_tail second_flag_pre vss vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum

* invert second flag and toggle
Nsecond_flag_invert_p second_flag second_flag_n vdd vdd pmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_flag_invert_n second_flag second_flag_n vss vss nmos_lvt l=20n nfin=1 $ quarter of the ring rate, minimum
Nsecond_clock_p second_clock second_toggle vdd vdd pmos_lvt l=20n nfin=1 $ clocks the third cell, minimum
Nsecond_clock_n second_clock second_toggle vss vss nmos_lvt l=20n nfin=1 $ clocks the third cell, minimum

* form third toggle, nor(toggle and join, p2 and modulus)
Nthird_toggle_self_p third_toggle_stack_a third_toggle vdd vdd pmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_toggle_join_p third_toggle_stack_a join vdd vdd pmos_lvt l=20n nfin=1 $ loads not p2 while forced, minimum
Nthird_toggle_bit_p third_toggle_stack_b p2 third_toggle_stack_a vdd pmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_toggle_flag_p third_toggle_stack_b second_modulus third_toggle_stack_a vdd pmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_toggle_clock_p third_toggle_next second_clock third_toggle_stack_b vdd pmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_toggle_self_n third_toggle_next third_toggle third_toggle_self_low vss nmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_toggle_join_n third_toggle_self_low join vss vss nmos_lvt l=20n nfin=1 $ loads not p2 while forced, minimum
Nthird_toggle_bit_n third_toggle_next p2 third_toggle_low vss nmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_toggle_flag_n third_toggle_low second_modulus vss vss nmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum

* latch third toggle
Nthird_toggle_precharge_p third_toggle_pre second_clock vdd vdd pmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_toggle_evaluate_n third_toggle_pre third_toggle_next third_toggle_foot vss nmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_toggle_foot_n third_toggle_foot second_clock vss vss nmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_toggle_output_p third_toggle third_toggle_pre vdd vdd pmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_toggle_clock_n third_toggle second_clock third_toggle_tail vss nmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_toggle_output_n third_toggle_tail third_toggle_pre vss vss nmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum

* latch third flag, the delayed toggle and join
Nthird_flag_toggle_p third_flag_stack third_toggle vdd vdd pmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_flag_join_p third_flag_stack join vdd vdd pmos_lvt l=20n nfin=1 $ flag low while forced, minimum
Nthird_flag_clock_p third_flag_next second_clock third_flag_stack vdd pmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_flag_toggle_n third_flag_next third_toggle third_flag_low vss nmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_flag_join_n third_flag_low join vss vss nmos_lvt l=20n nfin=1 $ flag low while forced, minimum
Nthird_flag_precharge_p third_flag_pre second_clock vdd vdd pmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_flag_evaluate_n third_flag_pre third_flag_next third_flag_foot vss nmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_flag_foot_n third_flag_foot second_clock vss vss nmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_flag_output_p third_flag_n third_flag_pre vdd vdd pmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_flag_clock_n third_flag_n second_clock third_flag_tail vss nmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum
Nthird_flag_output_n third_flag_tail third_flag_pre vss vss nmos_lvt l=20n nfin=1 $ eighth of the ring rate, minimum

* Hold p3 from fb's rising edge to the next. Through the second cell's
* modulus p3 acts on every edge of the cycle, so a p3 launched on fb's falling
* edge would change the cycle already under way. With the hold and the force
* on the third toggle below, every strap need only settle before fb rises.
* The flop is static because fb stays low for up to nine nanoseconds.
Np3_master_pass_n p3_master first_flag_n p3 vss nmos_lvt l=20n nfin=1 $ opens while fb is low, minimum
Np3_master_pass_p p3_master first_flag p3 vdd pmos_lvt l=20n nfin=1 $ opens while fb is low, minimum
Np3_master_invert_p p3_master_n p3_master vdd vdd pmos_lvt l=20n nfin=1 $ one slave gate, minimum
Np3_master_invert_n p3_master_n p3_master vss vss nmos_lvt l=20n nfin=1 $ one slave gate, minimum
Np3_master_keep_p p3_master_keep_high p3_master_n vdd vdd pmos_lvt l=20n nfin=1 $ keeper while fb is high, minimum
Np3_master_keep_clock_p p3_master first_flag_n p3_master_keep_high vdd pmos_lvt l=20n nfin=1 $ keeper while fb is high, minimum
Np3_master_keep_clock_n p3_master first_flag p3_master_keep_low vss nmos_lvt l=20n nfin=1 $ keeper while fb is high, minimum
Np3_master_keep_n p3_master_keep_low p3_master_n vss vss nmos_lvt l=20n nfin=1 $ keeper while fb is high, minimum
Np3_slave_pass_n p3_slave first_flag p3_master_n vss nmos_lvt l=20n nfin=1 $ opens while fb is high, minimum
Np3_slave_pass_p p3_slave first_flag_n p3_master_n vdd pmos_lvt l=20n nfin=1 $ opens while fb is high, minimum
Np3_slave_invert_p p3_held p3_slave vdd vdd pmos_lvt l=20n nfin=1 $ two modulus gates, minimum
Np3_slave_invert_n p3_held p3_slave vss vss nmos_lvt l=20n nfin=1 $ two modulus gates, minimum
Np3_slave_keep_p p3_slave_keep_high p3_held vdd vdd pmos_lvt l=20n nfin=1 $ keeper while fb is low, minimum
Np3_slave_keep_clock_p p3_slave first_flag p3_slave_keep_high vdd pmos_lvt l=20n nfin=1 $ keeper while fb is low, minimum
Np3_slave_keep_clock_n p3_slave first_flag_n p3_slave_keep_low vss nmos_lvt l=20n nfin=1 $ keeper while fb is low, minimum
Np3_slave_keep_n p3_slave_keep_low p3_held vss vss nmos_lvt l=20n nfin=1 $ keeper while fb is low, minimum

* Force the second cell's modulus high while the held p3 is low. That takes
* the third cell out of the chain, and at P = 7 it stops.
Nmodulus_flag_p second_modulus third_flag_n vdd vdd pmos_lvt l=20n nfin=1 $ static between flags, minimum
Nmodulus_bit_p second_modulus p3_held vdd vdd pmos_lvt l=20n nfin=1 $ static between flags, minimum
Nmodulus_flag_n second_modulus third_flag_n modulus_low vss nmos_lvt l=20n nfin=1 $ static between flags, minimum
Nmodulus_bit_n modulus_low p3_held vss vss nmos_lvt l=20n nfin=1 $ static between flags, minimum

* Latch the held p3 while the third cell's clock is low, as join. The third
* cell rejoins the chain only while its output stage is off, so a late p2
* written by the force below is never fought when the force lets go.
Njoin_pass_n join second_toggle p3_held vss nmos_lvt l=20n nfin=1 $ opens while second_clock is low, minimum
Njoin_pass_p join second_clock p3_held vdd pmos_lvt l=20n nfin=1 $ opens while second_clock is low, minimum
Njoin_invert_p join_n join vdd vdd pmos_lvt l=20n nfin=1 $ keeper and force gate, minimum
Njoin_invert_n join_n join vss vss nmos_lvt l=20n nfin=1 $ keeper and force gate, minimum
Njoin_keep_p join_keep_high join_n vdd vdd pmos_lvt l=20n nfin=1 $ keeper while second_clock is high, minimum
Njoin_keep_clock_p join second_toggle join_keep_high vdd pmos_lvt l=20n nfin=1 $ keeper while second_clock is high, minimum
Njoin_keep_clock_n join second_clock join_keep_low vss nmos_lvt l=20n nfin=1 $ keeper while second_clock is high, minimum
Njoin_keep_n join_keep_low join_n vss vss nmos_lvt l=20n nfin=1 $ keeper while second_clock is high, minimum

* Force the third toggle to not p2 while join is low. The cell is out of the
* chain then, and it must rejoin at fb's rise in the state that p2 sets. A
* clocked load of p2 would need p2 two prescaler periods after fb falls; the
* force follows p2 up to the rise. Its pull-up must beat the cell's pull-down
* while second_clock is still high after a late fall of p2.
Nforce_join_p force_high join vdd vdd pmos_lvt l=20n nfin=2 $ beats the output stage's two-high nMOS stack
Nforce_bit_p third_toggle p2 force_high vdd pmos_lvt l=20n nfin=2 $ beats the output stage's two-high nMOS stack
Nforce_bit_n third_toggle p2 force_low vss nmos_lvt l=20n nfin=2 $ matches the pull-up
Nforce_join_n force_low join_n vss vss nmos_lvt l=20n nfin=2 $ matches the pull-up

* gate the prescaler swallow with s0
Ns0_invert_p s0_n s0 vdd vdd pmos_lvt l=20n nfin=1 $ static bit, minimum
Ns0_invert_n s0_n s0 vss vss nmos_lvt l=20n nfin=1 $ static bit, minimum
Nmc_flag_p mc_stack first_flag_n vdd vdd pmos_lvt l=20n nfin=2 $ mc into the prescaler within two ring periods
Nmc_bit_p mc s0_n mc_stack vdd pmos_lvt l=20n nfin=2 $ mc into the prescaler within two ring periods
Nmc_flag_n mc first_flag_n vss vss nmos_lvt l=20n nfin=2 $ mc into the prescaler within two ring periods
Nmc_bit_n mc s0_n vss vss nmos_lvt l=20n nfin=2 $ mc into the prescaler within two ring periods

* Take fb from the first flag, so its rising edge is timed by the prescaler
* output and one flip-flop, not by the slower cells.
Nfb_output_p fb first_flag_n vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF and the PFD input within a few ps
Nfb_output_n fb first_flag_n vss vss nmos_lvt l=20n nfin=2 $ 1 fF and the PFD input within a few ps

Cw_first_toggle_stack_a first_toggle_stack_a vss {wire_cap}
Cw_first_toggle first_toggle vss {wire_cap}
Cw_first_toggle_stack_b first_toggle_stack_b vss {wire_cap}
Cw_first_flag first_flag vss {wire_cap}
Cw_first_toggle_next first_toggle_next vss {wire_cap}
Cw_first_toggle_low first_toggle_low vss {wire_cap}
Cw_first_toggle_pre first_toggle_pre vss {wire_cap}
Cw_first_toggle_foot first_toggle_foot vss {wire_cap}
Cw_first_toggle_tail first_toggle_tail vss {wire_cap}
Cw_first_flag_stack first_flag_stack vss {wire_cap}
Cw_second_flag second_flag vss {wire_cap}
Cw_first_flag_next first_flag_next vss {wire_cap}
Cw_first_flag_low first_flag_low vss {wire_cap}
Cw_first_flag_pre first_flag_pre vss {wire_cap}
Cw_first_flag_foot first_flag_foot vss {wire_cap}
Cw_first_flag_n first_flag_n vss {wire_cap}
Cw_first_flag_tail first_flag_tail vss {wire_cap}
Cw_first_clock first_clock vss {wire_cap}
Cw_second_toggle_stack_a second_toggle_stack_a vss {wire_cap}
Cw_second_toggle second_toggle vss {wire_cap}
Cw_second_toggle_stack_b second_toggle_stack_b vss {wire_cap}
Cw_second_toggle_next second_toggle_next vss {wire_cap}
Cw_second_toggle_low second_toggle_low vss {wire_cap}
Cw_second_toggle_pre second_toggle_pre vss {wire_cap}
Cw_second_toggle_foot second_toggle_foot vss {wire_cap}
Cw_second_toggle_tail second_toggle_tail vss {wire_cap}
Cw_second_flag_stack second_flag_stack vss {wire_cap}
Cw_second_modulus second_modulus vss {wire_cap}
Cw_second_flag_next second_flag_next vss {wire_cap}
Cw_second_flag_low second_flag_low vss {wire_cap}
Cw_second_flag_pre second_flag_pre vss {wire_cap}
Cw_second_flag_foot second_flag_foot vss {wire_cap}
Cw_second_flag_n second_flag_n vss {wire_cap}
Cw_second_flag_tail second_flag_tail vss {wire_cap}
Cw_second_clock second_clock vss {wire_cap}
Cw_third_toggle_stack_a third_toggle_stack_a vss {wire_cap}
Cw_third_toggle third_toggle vss {wire_cap}
Cw_third_toggle_stack_b third_toggle_stack_b vss {wire_cap}
Cw_third_toggle_next third_toggle_next vss {wire_cap}
Cw_third_toggle_low third_toggle_low vss {wire_cap}
Cw_third_toggle_pre third_toggle_pre vss {wire_cap}
Cw_third_toggle_foot third_toggle_foot vss {wire_cap}
Cw_third_toggle_tail third_toggle_tail vss {wire_cap}
Cw_third_flag_stack third_flag_stack vss {wire_cap}
Cw_third_flag_next third_flag_next vss {wire_cap}
Cw_third_flag_pre third_flag_pre vss {wire_cap}
Cw_third_flag_foot third_flag_foot vss {wire_cap}
Cw_third_flag_n third_flag_n vss {wire_cap}
Cw_third_flag_tail third_flag_tail vss {wire_cap}
Cw_modulus_low modulus_low vss {wire_cap}
Cw_p3_master p3_master vss {wire_cap}
Cw_p3_master_n p3_master_n vss {wire_cap}
Cw_p3_master_keep_high p3_master_keep_high vss {wire_cap}
Cw_p3_master_keep_low p3_master_keep_low vss {wire_cap}
Cw_p3_slave p3_slave vss {wire_cap}
Cw_p3_held p3_held vss {wire_cap}
Cw_p3_slave_keep_high p3_slave_keep_high vss {wire_cap}
Cw_p3_slave_keep_low p3_slave_keep_low vss {wire_cap}
Cw_third_toggle_self_low third_toggle_self_low vss {wire_cap}
Cw_third_flag_low third_flag_low vss {wire_cap}
Cw_join join vss {wire_cap}
Cw_join_n join_n vss {wire_cap}
Cw_join_keep_high join_keep_high vss {wire_cap}
Cw_join_keep_low join_keep_low vss {wire_cap}
Cw_force_high force_high vss {wire_cap}
Cw_force_low force_low vss {wire_cap}
Cw_s0_n s0_n vss {wire_cap}
Cw_mc_stack mc_stack vss {wire_cap}
.ends counter
