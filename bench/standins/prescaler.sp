* prescaler stand-in, divide by 2 only
.subckt prescaler clk mc out vdd vss
Ain [clk] [clk_d] tolevel
.model tolevel adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
Adiv clk_d out_d half
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
Aout [out_d] [out] bridge
.model bridge dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
Rmc mc vss 100k
.ends prescaler
