* beta multiplier bias
.subckt bias ipump ifollow icorr vdd vss

* core
* The pair differs in threshold flavour rather than in size. The rvt to slvt
* threshold step moves by less than 1 mV from -40 to 125 C at every corner of
* the kit, so I R stays flat where a size ratio alone would make it rise with
* absolute temperature.
Nunit ngate ngate vss vss nmos_rvt l=40n nfin=16 $ rvt over slvt sets I R near 118 mV, 16 fins for matching
Nwide pgate ngate source vss nmos_slvt l=40n nfin=10 $ 10 of 16 fins: n Vt ln(0.625) cancels the residual rise
Rdegen source vss {47k*res_scale} $ 2.5 uA core, 10 uA outputs at tt
Nhead_diode_top head_diode pgate vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: 2.5 uA core branch
Nhead_diode pgate pgate head_diode vdd pmos_lvt l=40n nfin=2 $ stacked for output resistance
Nhead_mirror_top head_mirror pgate vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: matches the diode
Nhead_mirror ngate pgate head_mirror vdd pmos_lvt l=40n nfin=2 $ stacked for output resistance

* outputs
Nout_pump_top out_pump pgate vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: 4 times the core, 10 uA
Nout_pump ipump pgate out_pump vdd pmos_lvt l=40n nfin=8 $ stacked for output resistance
Nout_follow_top out_follow pgate vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: 4 times the core, 10 uA
Nout_follow ifollow pgate out_follow vdd pmos_lvt l=40n nfin=8 $ stacked for output resistance
Nout_corr_top out_corr pgate vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: 4 times the core, 10 uA
Nout_corr icorr pgate out_corr vdd pmos_lvt l=40n nfin=8 $ stacked for output resistance

* start-up
Npull_top pull_top ngate vdd vdd pmos_rvt l=40n nfin=1 $ 1 fin rvt: weak pull-up, weaker still once ngate rises
Npull_mid pull_mid ngate pull_top vdd pmos_rvt l=40n nfin=1 $ stacked to keep the pull-up near 1 uA
Npull start ngate pull_mid vdd pmos_rvt l=40n nfin=1 $ stacked to keep the pull-up near 1 uA
Nsense start ngate vss vss nmos_lvt l=40n nfin=16 $ 16 fins: sinks 5 uA, far above the pull-up
Nkick pgate start ngate vss nmos_lvt l=40n nfin=2 $ 2 fins: pulls the core out of the zero state

* wire load
Cw_ngate ngate vss {wire_cap}
Cw_pgate pgate vss {wire_cap}
Cw_source source vss {wire_cap}
Cw_head_diode head_diode vss {wire_cap}
Cw_head_mirror head_mirror vss {wire_cap}
Cw_out_pump out_pump vss {wire_cap}
Cw_out_follow out_follow vss {wire_cap}
Cw_out_corr out_corr vss {wire_cap}
Cw_start start vss {wire_cap}
Cw_pull_top pull_top vss {wire_cap}
Cw_pull_mid pull_mid vss {wire_cap}
.ends
