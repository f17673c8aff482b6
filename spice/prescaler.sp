* dual-modulus prescaler
.subckt prescaler clk mc out vdd vss
Ntoggle_a_p toggle_u1 toggle vdd vdd pmos_lvt l=20n nfin=2
Ntoggle_b_p toggle_u2 swallow toggle_u1 vdd pmos_lvt l=20n nfin=2
Ntoggle_clk_p toggle_next clk toggle_u2 vdd pmos_lvt l=20n nfin=2
Ntoggle_a_n toggle_next toggle vss vss nmos_lvt l=20n nfin=2
Ntoggle_b_n toggle_next swallow vss vss nmos_lvt l=20n nfin=2
Ntoggle_pre_p toggle_pre clk vdd vdd pmos_lvt l=20n nfin=2
Ntoggle_eval_n toggle_pre toggle_next toggle_e vss nmos_lvt l=20n nfin=2
Ntoggle_foot_n toggle_e clk vss vss nmos_lvt l=20n nfin=2
Ntoggle_out_p toggle toggle_pre vdd vdd pmos_lvt l=20n nfin=2
Ntoggle_clk_n toggle clk toggle_h vss nmos_lvt l=20n nfin=2
Ntoggle_out_n toggle_h toggle_pre vss vss nmos_lvt l=20n nfin=2
Nswallow_a_p swallow_u1 mc vdd vdd pmos_lvt l=20n nfin=2
Nswallow_b_p swallow_u1 toggle vdd vdd pmos_lvt l=20n nfin=2
Nswallow_clk_p swallow_next clk swallow_u1 vdd pmos_lvt l=20n nfin=2
Nswallow_a_n swallow_next mc swallow_d1 vss nmos_lvt l=20n nfin=2
Nswallow_b_n swallow_d1 toggle vss vss nmos_lvt l=20n nfin=2
Nswallow_pre_p swallow_pre clk vdd vdd pmos_lvt l=20n nfin=2
Nswallow_eval_n swallow_pre swallow_next swallow_e vss nmos_lvt l=20n nfin=2
Nswallow_foot_n swallow_e clk vss vss nmos_lvt l=20n nfin=2
Nswallow_out_p swallow_n swallow_pre vdd vdd pmos_lvt l=20n nfin=2
Nswallow_clk_n swallow_n clk swallow_h vss nmos_lvt l=20n nfin=2
Nswallow_out_n swallow_h swallow_pre vss vss nmos_lvt l=20n nfin=2
Nswallow_inv_p swallow swallow_n vdd vdd pmos_lvt l=20n nfin=2
Nswallow_inv_n swallow swallow_n vss vss nmos_lvt l=20n nfin=2
Nout_p out toggle vdd vdd pmos_lvt l=20n nfin=2
Nout_n out toggle vss vss nmos_lvt l=20n nfin=2
Cw_swallow swallow vss {wire_cap}
Cw_swallow_d1 swallow_d1 vss {wire_cap}
Cw_swallow_e swallow_e vss {wire_cap}
Cw_swallow_h swallow_h vss {wire_cap}
Cw_swallow_n swallow_n vss {wire_cap}
Cw_swallow_next swallow_next vss {wire_cap}
Cw_swallow_pre swallow_pre vss {wire_cap}
Cw_swallow_u1 swallow_u1 vss {wire_cap}
Cw_toggle toggle vss {wire_cap}
Cw_toggle_e toggle_e vss {wire_cap}
Cw_toggle_h toggle_h vss {wire_cap}
Cw_toggle_next toggle_next vss {wire_cap}
Cw_toggle_pre toggle_pre vss {wire_cap}
Cw_toggle_u1 toggle_u1 vss {wire_cap}
Cw_toggle_u2 toggle_u2 vss {wire_cap}
.ends
