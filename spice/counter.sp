* pulse-swallow counter
.subckt counter clk p0 p1 p2 p3 s0 mc fb vdd vss
Nfirst_toggle_a_p first_toggle_u1 first_toggle vdd vdd pmos_lvt l=20n nfin=2
Nfirst_toggle_b_p first_toggle_u2 p0 first_toggle_u1 vdd pmos_lvt l=20n nfin=2
Nfirst_toggle_c_p first_toggle_u2 first_swallow first_toggle_u1 vdd pmos_lvt l=20n nfin=2
Nfirst_toggle_clk_p first_toggle_next clk first_toggle_u2 vdd pmos_lvt l=20n nfin=2
Nfirst_toggle_a_n first_toggle_next first_toggle vss vss nmos_lvt l=20n nfin=2
Nfirst_toggle_b_n first_toggle_next p0 first_toggle_d1 vss nmos_lvt l=20n nfin=2
Nfirst_toggle_c_n first_toggle_d1 first_swallow vss vss nmos_lvt l=20n nfin=2
Nfirst_toggle_pre_p first_toggle_pre clk vdd vdd pmos_lvt l=20n nfin=2
Nfirst_toggle_eval_n first_toggle_pre first_toggle_next first_toggle_e vss nmos_lvt l=20n nfin=2
Nfirst_toggle_foot_n first_toggle_e clk vss vss nmos_lvt l=20n nfin=2
Nfirst_toggle_out_p first_toggle first_toggle_pre vdd vdd pmos_lvt l=20n nfin=2
Nfirst_toggle_clk_n first_toggle clk first_toggle_h vss nmos_lvt l=20n nfin=2
Nfirst_toggle_out_n first_toggle_h first_toggle_pre vss vss nmos_lvt l=20n nfin=2
Nfirst_swallow_a_p first_swallow_u1 second_swallow vdd vdd pmos_lvt l=20n nfin=2
Nfirst_swallow_b_p first_swallow_u1 first_toggle vdd vdd pmos_lvt l=20n nfin=2
Nfirst_swallow_clk_p first_swallow_next clk first_swallow_u1 vdd pmos_lvt l=20n nfin=2
Nfirst_swallow_a_n first_swallow_next second_swallow first_swallow_d1 vss nmos_lvt l=20n nfin=2
Nfirst_swallow_b_n first_swallow_d1 first_toggle vss vss nmos_lvt l=20n nfin=2
Nfirst_swallow_pre_p first_swallow_pre clk vdd vdd pmos_lvt l=20n nfin=2
Nfirst_swallow_eval_n first_swallow_pre first_swallow_next first_swallow_e vss nmos_lvt l=20n nfin=2
Nfirst_swallow_foot_n first_swallow_e clk vss vss nmos_lvt l=20n nfin=2
Nfirst_swallow_out_p first_swallow_n first_swallow_pre vdd vdd pmos_lvt l=20n nfin=2
Nfirst_swallow_clk_n first_swallow_n clk first_swallow_h vss nmos_lvt l=20n nfin=2
Nfirst_swallow_out_n first_swallow_h first_swallow_pre vss vss nmos_lvt l=20n nfin=2
Nfirst_swallow_inv_p first_swallow first_swallow_n vdd vdd pmos_lvt l=20n nfin=2
Nfirst_swallow_inv_n first_swallow first_swallow_n vss vss nmos_lvt l=20n nfin=2
Nfirst_clock_p first_clock first_toggle vdd vdd pmos_lvt l=20n nfin=2
Nfirst_clock_n first_clock first_toggle vss vss nmos_lvt l=20n nfin=2
Nsecond_toggle_a_p second_toggle_u1 second_toggle vdd vdd pmos_lvt l=20n nfin=1
Nsecond_toggle_b_p second_toggle_u2 p1 second_toggle_u1 vdd pmos_lvt l=20n nfin=1
Nsecond_toggle_c_p second_toggle_u2 second_swallow second_toggle_u1 vdd pmos_lvt l=20n nfin=1
Nsecond_toggle_clk_p second_toggle_next first_clock second_toggle_u2 vdd pmos_lvt l=20n nfin=1
Nsecond_toggle_a_n second_toggle_next second_toggle vss vss nmos_lvt l=20n nfin=1
Nsecond_toggle_b_n second_toggle_next p1 second_toggle_d1 vss nmos_lvt l=20n nfin=1
Nsecond_toggle_c_n second_toggle_d1 second_swallow vss vss nmos_lvt l=20n nfin=1
Nsecond_toggle_pre_p second_toggle_pre first_clock vdd vdd pmos_lvt l=20n nfin=1
Nsecond_toggle_eval_n second_toggle_pre second_toggle_next second_toggle_e vss nmos_lvt l=20n nfin=1
Nsecond_toggle_foot_n second_toggle_e first_clock vss vss nmos_lvt l=20n nfin=1
Nsecond_toggle_out_p second_toggle second_toggle_pre vdd vdd pmos_lvt l=20n nfin=1
Nsecond_toggle_clk_n second_toggle first_clock second_toggle_h vss nmos_lvt l=20n nfin=1
Nsecond_toggle_out_n second_toggle_h second_toggle_pre vss vss nmos_lvt l=20n nfin=1
Nsecond_swallow_a_p second_swallow_u1 second_mod vdd vdd pmos_lvt l=20n nfin=1
Nsecond_swallow_b_p second_swallow_u1 second_toggle vdd vdd pmos_lvt l=20n nfin=1
Nsecond_swallow_clk_p second_swallow_next first_clock second_swallow_u1 vdd pmos_lvt l=20n nfin=1
Nsecond_swallow_a_n second_swallow_next second_mod second_swallow_d1 vss nmos_lvt l=20n nfin=1
Nsecond_swallow_b_n second_swallow_d1 second_toggle vss vss nmos_lvt l=20n nfin=1
Nsecond_swallow_pre_p second_swallow_pre first_clock vdd vdd pmos_lvt l=20n nfin=1
Nsecond_swallow_eval_n second_swallow_pre second_swallow_next second_swallow_e vss nmos_lvt l=20n nfin=1
Nsecond_swallow_foot_n second_swallow_e first_clock vss vss nmos_lvt l=20n nfin=1
Nsecond_swallow_out_p second_swallow_n second_swallow_pre vdd vdd pmos_lvt l=20n nfin=1
Nsecond_swallow_clk_n second_swallow_n first_clock second_swallow_h vss nmos_lvt l=20n nfin=1
Nsecond_swallow_out_n second_swallow_h second_swallow_pre vss vss nmos_lvt l=20n nfin=1
Nsecond_swallow_inv_p second_swallow second_swallow_n vdd vdd pmos_lvt l=20n nfin=1
Nsecond_swallow_inv_n second_swallow second_swallow_n vss vss nmos_lvt l=20n nfin=1
Nsecond_clock_p second_clock second_toggle vdd vdd pmos_lvt l=20n nfin=1
Nsecond_clock_n second_clock second_toggle vss vss nmos_lvt l=20n nfin=1
Nthird_toggle_a_p third_toggle_u1 third_toggle vdd vdd pmos_lvt l=20n nfin=1
Nthird_toggle_b_p third_toggle_u2 p2 third_toggle_u1 vdd pmos_lvt l=20n nfin=1
Nthird_toggle_c_p third_toggle_u2 second_mod third_toggle_u1 vdd pmos_lvt l=20n nfin=1
Nthird_toggle_clk_p third_toggle_next second_clock third_toggle_u2 vdd pmos_lvt l=20n nfin=1
Nthird_toggle_a_n third_toggle_next third_toggle vss vss nmos_lvt l=20n nfin=1
Nthird_toggle_b_n third_toggle_next p2 third_toggle_d1 vss nmos_lvt l=20n nfin=1
Nthird_toggle_c_n third_toggle_d1 second_mod vss vss nmos_lvt l=20n nfin=1
Nthird_toggle_pre_p third_toggle_pre second_clock vdd vdd pmos_lvt l=20n nfin=1
Nthird_toggle_eval_n third_toggle_pre third_toggle_next third_toggle_e vss nmos_lvt l=20n nfin=1
Nthird_toggle_foot_n third_toggle_e second_clock vss vss nmos_lvt l=20n nfin=1
Nthird_toggle_out_p third_toggle third_toggle_pre vdd vdd pmos_lvt l=20n nfin=1
Nthird_toggle_clk_n third_toggle second_clock third_toggle_h vss nmos_lvt l=20n nfin=1
Nthird_toggle_out_n third_toggle_h third_toggle_pre vss vss nmos_lvt l=20n nfin=1
Nthird_swallow_in_p third_swallow_u1 third_toggle vdd vdd pmos_lvt l=20n nfin=1
Nthird_swallow_clk_p third_swallow_next second_clock third_swallow_u1 vdd pmos_lvt l=20n nfin=1
Nthird_swallow_in_n third_swallow_next third_toggle vss vss nmos_lvt l=20n nfin=1
Nthird_swallow_pre_p third_swallow_pre second_clock vdd vdd pmos_lvt l=20n nfin=1
Nthird_swallow_eval_n third_swallow_pre third_swallow_next third_swallow_e vss nmos_lvt l=20n nfin=1
Nthird_swallow_foot_n third_swallow_e second_clock vss vss nmos_lvt l=20n nfin=1
Nthird_swallow_out_p third_swallow_n third_swallow_pre vdd vdd pmos_lvt l=20n nfin=1
Nthird_swallow_clk_n third_swallow_n second_clock third_swallow_h vss nmos_lvt l=20n nfin=1
Nthird_swallow_out_n third_swallow_h third_swallow_pre vss vss nmos_lvt l=20n nfin=1
Nmod_a_p second_mod third_swallow_n vdd vdd pmos_lvt l=20n nfin=1
Nmod_b_p second_mod p3 vdd vdd pmos_lvt l=20n nfin=1
Nmod_a_n second_mod third_swallow_n mod_d vss nmos_lvt l=20n nfin=1
Nmod_b_n mod_d p3 vss vss nmos_lvt l=20n nfin=1
Ns0_inv_p s0_n s0 vdd vdd pmos_lvt l=20n nfin=1
Ns0_inv_n s0_n s0 vss vss nmos_lvt l=20n nfin=1
Nmc_a_p mc_u first_swallow_n vdd vdd pmos_lvt l=20n nfin=2
Nmc_b_p mc s0_n mc_u vdd pmos_lvt l=20n nfin=2
Nmc_a_n mc first_swallow_n vss vss nmos_lvt l=20n nfin=2
Nmc_b_n mc s0_n vss vss nmos_lvt l=20n nfin=2
Nfb_p fb first_swallow_n vdd vdd pmos_lvt l=20n nfin=2
Nfb_n fb first_swallow_n vss vss nmos_lvt l=20n nfin=2
Cw_first_clock first_clock vss {wire_cap}
Cw_first_swallow first_swallow vss {wire_cap}
Cw_first_swallow_d1 first_swallow_d1 vss {wire_cap}
Cw_first_swallow_e first_swallow_e vss {wire_cap}
Cw_first_swallow_h first_swallow_h vss {wire_cap}
Cw_first_swallow_n first_swallow_n vss {wire_cap}
Cw_first_swallow_next first_swallow_next vss {wire_cap}
Cw_first_swallow_pre first_swallow_pre vss {wire_cap}
Cw_first_swallow_u1 first_swallow_u1 vss {wire_cap}
Cw_first_toggle first_toggle vss {wire_cap}
Cw_first_toggle_d1 first_toggle_d1 vss {wire_cap}
Cw_first_toggle_e first_toggle_e vss {wire_cap}
Cw_first_toggle_h first_toggle_h vss {wire_cap}
Cw_first_toggle_next first_toggle_next vss {wire_cap}
Cw_first_toggle_pre first_toggle_pre vss {wire_cap}
Cw_first_toggle_u1 first_toggle_u1 vss {wire_cap}
Cw_first_toggle_u2 first_toggle_u2 vss {wire_cap}
Cw_mc_u mc_u vss {wire_cap}
Cw_mod_d mod_d vss {wire_cap}
Cw_s0_n s0_n vss {wire_cap}
Cw_second_clock second_clock vss {wire_cap}
Cw_second_mod second_mod vss {wire_cap}
Cw_second_swallow second_swallow vss {wire_cap}
Cw_second_swallow_d1 second_swallow_d1 vss {wire_cap}
Cw_second_swallow_e second_swallow_e vss {wire_cap}
Cw_second_swallow_h second_swallow_h vss {wire_cap}
Cw_second_swallow_n second_swallow_n vss {wire_cap}
Cw_second_swallow_next second_swallow_next vss {wire_cap}
Cw_second_swallow_pre second_swallow_pre vss {wire_cap}
Cw_second_swallow_u1 second_swallow_u1 vss {wire_cap}
Cw_second_toggle second_toggle vss {wire_cap}
Cw_second_toggle_d1 second_toggle_d1 vss {wire_cap}
Cw_second_toggle_e second_toggle_e vss {wire_cap}
Cw_second_toggle_h second_toggle_h vss {wire_cap}
Cw_second_toggle_next second_toggle_next vss {wire_cap}
Cw_second_toggle_pre second_toggle_pre vss {wire_cap}
Cw_second_toggle_u1 second_toggle_u1 vss {wire_cap}
Cw_second_toggle_u2 second_toggle_u2 vss {wire_cap}
Cw_third_swallow_e third_swallow_e vss {wire_cap}
Cw_third_swallow_h third_swallow_h vss {wire_cap}
Cw_third_swallow_n third_swallow_n vss {wire_cap}
Cw_third_swallow_next third_swallow_next vss {wire_cap}
Cw_third_swallow_pre third_swallow_pre vss {wire_cap}
Cw_third_swallow_u1 third_swallow_u1 vss {wire_cap}
Cw_third_toggle third_toggle vss {wire_cap}
Cw_third_toggle_d1 third_toggle_d1 vss {wire_cap}
Cw_third_toggle_e third_toggle_e vss {wire_cap}
Cw_third_toggle_h third_toggle_h vss {wire_cap}
Cw_third_toggle_next third_toggle_next vss {wire_cap}
Cw_third_toggle_pre third_toggle_pre vss {wire_cap}
Cw_third_toggle_u1 third_toggle_u1 vss {wire_cap}
Cw_third_toggle_u2 third_toggle_u2 vss {wire_cap}
.ends
