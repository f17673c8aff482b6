* ring stand-in
.subckt ring vctrl b0 b1 b2 b3 b4 out vdd vss params: fmax=11.8e9 cstep=0.129 kv=1.1
Bcode code vss V = (v(b0,vss)>0.35 ? 1 : 0) + (v(b1,vss)>0.35 ? 2 : 0) + (v(b2,vss)>0.35 ? 4 : 0)
+ + (v(b3,vss)>0.35 ? 8 : 0) + (v(b4,vss)>0.35 ? 16 : 0)
Bghz ghz vss V = fmax*1e-9 / (1 + cstep*v(code)) * (1 + kv*(v(vctrl,vss)-0.45)) / (1 + kv*0.0)
Aosc ghz osc vco
.model vco d_osc(cntl_array=[0 40] freq_array=[0 40e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Aout [osc] [out] bridge
.model bridge dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
Rcode code vss 1meg
Rghz ghz vss 1meg
.ends ring
