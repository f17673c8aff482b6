* pfd stand-in, modes 00 and 01 only
.subckt pfd ref fb m0 m1 up upb dn dnb near vdd vss
Ain [ref fb m0] [ref_d fb_d m0_d] tolevel
.model tolevel adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
Ahigh high_d pullup
.model pullup d_pullup
Aup high_d ref_d nul_d reset_d up_q upn_q flop
Adn high_d fb_d nul_d reset_d dn_q dnn_q flop
.model flop d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0 rise_delay=5e-12 fall_delay=5e-12)
Alow nul_d pulldown
.model pulldown d_pulldown
Aboth [up_q dn_q] both_d resetgate
.model resetgate d_and(rise_delay=25e-12 fall_delay=5e-12)
* hold both flip-flops reset while the detector is off
Aoff m0_d off_d inverter
Areset [both_d off_d] reset_d either
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)
Aupm [up_q m0_d] upm_d gate
Adnm [dn_q m0_d] dnm_d gate
.model gate d_and(rise_delay=2e-12 fall_delay=2e-12)
Aupn upm_d upbm_d inverter
Adnn dnm_d dnbm_d inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Aquiet [up_q dn_q] quiet_d nor
.model nor d_nor(rise_delay=2e-12 fall_delay=2e-12)
Alate ref_d sample_d late
.model late d_buffer(rise_delay=100e-12 fall_delay=100e-12)
Anear quiet_d sample_d nul_d nul_d near_d nearn_d flop
Aout [upm_d upbm_d dnm_d dnbm_d near_d] [up upb dn dnb near] bridge
.model bridge dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
Rm1 m1 vss 100k
.ends pfd
