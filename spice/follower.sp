* class AB follower
.subckt follower vin tap0 tap1 hold ifollow vdd vss

* select buffers
Ninvert0_n tap0_bar tap0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Ninvert0_p tap0_bar tap0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Nbuffer0_n tap0_buffered tap0_bar vss vss nmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Nbuffer0_p tap0_buffered tap0_bar vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Ninvert1_n tap1_bar tap1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Ninvert1_p tap1_bar tap1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Nbuffer1_n tap1_buffered tap1_bar vss vss nmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Nbuffer1_p tap1_buffered tap1_bar vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: switch gates only

* tap ladder, 6:1:1:6 from vss
Rladder_top vdd tap_high {300k*res_scale} $ 700 kilohms in all: 1 uA ladder current
Rladder_upper tap_high tap_half {50k*res_scale}
Rladder_lower tap_half tap_low {50k*res_scale}
Rladder_bottom tap_low vss {300k*res_scale}

* tap0 stage
Npass_vin_n vin tap0_bar first_low vss nmos_lvt l=40n nfin=2 $ 2 fins at 40 nm: 6 kilohms at mid-supply, low leakage into vin
Npass_vin_p vin tap0_buffered first_low vdd pmos_lvt l=40n nfin=2 $ 2 fins: matches the nMOS
Npass_low_n tap_low tap0_buffered first_low vss nmos_lvt l=40n nfin=2 $ 2 fins: same switch as the vin path
Npass_low_p tap_low tap0_bar first_low vdd pmos_lvt l=40n nfin=2 $ 2 fins: same switch as the vin path
Npass_half_n tap_half tap0_bar first_high vss nmos_lvt l=40n nfin=2 $ 2 fins: same switch as the vin path
Npass_half_p tap_half tap0_buffered first_high vdd pmos_lvt l=40n nfin=2 $ 2 fins: same switch as the vin path
Npass_high_n tap_high tap0_buffered first_high vss nmos_lvt l=40n nfin=2 $ 2 fins: same switch as the vin path
Npass_high_p tap_high tap0_bar first_high vdd pmos_lvt l=40n nfin=2 $ 2 fins: same switch as the vin path

* tap1 stage
Npass_first_low_n first_low tap1_bar select vss nmos_lvt l=40n nfin=2 $ 2 fins: same switch as the first stage
Npass_first_low_p first_low tap1_buffered select vdd pmos_lvt l=40n nfin=2 $ 2 fins: same switch as the first stage
Npass_first_high_n first_high tap1_buffered select vss nmos_lvt l=40n nfin=2 $ 2 fins: same switch as the first stage
Npass_first_high_p first_high tap1_bar select vdd pmos_lvt l=40n nfin=2 $ 2 fins: same switch as the first stage

* Damp the select node. The switch resistance and the gate-drain capacitance
* of the input pairs otherwise peak 2.5 dB near 600 MHz.
Cselect select vss {20f*cap_scale} $ vin path corner near 250 MHz with the switches

* bias mirrors
Nbias_diode ifollow ifollow vss vss nmos_lvt l=40n nfin=4 $ 4 fins: 10 uA from the bias block
Ntail_n tail_n ifollow vss vss nmos_lvt l=40n nfin=14 $ 14 fins: 35 uA tail
Nsink_gate ngate ifollow vss vss nmos_lvt l=40n nfin=1 $ 1 fin: 2.5 uA through the class AB control
Nsink_chain pchain ifollow vss vss nmos_lvt l=40n nfin=1 $ 1 fin: 2.5 uA pMOS reference chain
Nsink_pbias pbias ifollow vss vss nmos_lvt l=40n nfin=2 $ 2 fins: 5 uA into the pMOS reference
Npbias_diode pbias pbias vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: 5 uA in weak inversion, for tail headroom
Ntail_p tail_p pbias vdd vdd pmos_lvt l=40n nfin=28 $ 28 fins: 35 uA tail, low saturation voltage at vin 0.45 V
Nsource_gate pgate pbias vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: 2.5 uA through the class AB control
Nsource_chain nchain pbias vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: 2.5 uA nMOS reference chain

* class AB reference chains
Nchain_n_float nchain nchain nchain_mid vss nmos_slvt l=20n nfin=2 $ 2 fins: copy of the floating nMOS
Nchain_n_out nchain_mid nchain_mid vss vss nmos_lvt l=20n nfin=6 $ 6 fins: 3/16 of the output, sets about 30 uA idle
Nchain_p_float pchain pchain pchain_mid vdd pmos_slvt l=20n nfin=2 $ 2 fins: copy of the floating pMOS
Nchain_p_out pchain_mid pchain_mid vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: 3/16 of the output, sets about 30 uA idle

* nMOS input pair
Npair_n_in pgate select tail_n vss nmos_slvt l=40n nfin=128 $ 128 fins: 0.9 mV threshold sigma, weak inversion
Npair_n_fb ndiode hold tail_n vss nmos_slvt l=40n nfin=128 $ 128 fins: matches the input side
Nmirror_p_diode ndiode ndiode mirror_p_diode vdd pmos_lvt l=40n nfin=96 $ 96 fins: drain sits near pgate, for low offset
Nmirror_p_diode_top mirror_p_diode ndiode vdd vdd pmos_lvt l=40n nfin=96 $ stacked for output resistance
Nmirror_p pgate ndiode mirror_p vdd pmos_lvt l=40n nfin=96 $ 96 fins: matches the diode
Nmirror_p_top mirror_p ndiode vdd vdd pmos_lvt l=40n nfin=96 $ stacked for output resistance

* pMOS input pair
Npair_p_in ngate select tail_p vdd pmos_slvt l=40n nfin=128 $ 128 fins: 0.9 mV threshold sigma, weak inversion
Npair_p_fb pdiode hold tail_p vdd pmos_slvt l=40n nfin=128 $ 128 fins: matches the input side
Nmirror_n_diode pdiode pdiode mirror_n_diode vss nmos_lvt l=40n nfin=96 $ 96 fins: drain sits near ngate, for low offset
Nmirror_n_diode_bottom mirror_n_diode pdiode vss vss nmos_lvt l=40n nfin=96 $ stacked for output resistance
Nmirror_n ngate pdiode mirror_n vss nmos_lvt l=40n nfin=96 $ 96 fins: matches the diode
Nmirror_n_bottom mirror_n pdiode vss vss nmos_lvt l=40n nfin=96 $ stacked for output resistance

* floating class AB control
Nfloat_p ngate pchain pgate vdd pmos_slvt l=20n nfin=2 $ 2 fins: half of the 2.5 uA at low gate drive
Nfloat_n pgate nchain ngate vss nmos_slvt l=20n nfin=2 $ 2 fins: half of the 2.5 uA at low gate drive

* output
Nout_p hold pgate vdd vdd pmos_lvt l=20n nfin=32 $ 32 fins: 80 uA on a 1 mV/ns ramp into 47 pF, near weak inversion
Nout_n hold ngate vss vss nmos_lvt l=20n nfin=32 $ 32 fins: 80 uA on a 1 mV/ns ramp into 47 pF, near weak inversion

* Cut the gain of the gate nodes above about 8 MHz and keep 1.5 pF on the
* output. Without them the margin on a 0.5 pF load falls to about 30 degrees,
* because the loop gain then falls with the load capacitance alone.
Rlead_p pgate lead_p {20k*res_scale}
Clead_p lead_p vdd {1p*cap_scale}
Rlead_n ngate lead_n {20k*res_scale}
Clead_n lead_n vss {1p*cap_scale}
Cout hold vss {1.5p*cap_scale}

* wire load
Cw_tap0_bar tap0_bar vss {wire_cap}
Cw_tap0_buffered tap0_buffered vss {wire_cap}
Cw_tap1_bar tap1_bar vss {wire_cap}
Cw_tap1_buffered tap1_buffered vss {wire_cap}
Cw_tap_high tap_high vss {wire_cap}
Cw_tap_half tap_half vss {wire_cap}
Cw_tap_low tap_low vss {wire_cap}
Cw_first_low first_low vss {wire_cap}
Cw_first_high first_high vss {wire_cap}
Cw_select select vss {wire_cap}
Cw_tail_n tail_n vss {wire_cap}
Cw_tail_p tail_p vss {wire_cap}
Cw_pbias pbias vss {wire_cap}
Cw_nchain nchain vss {wire_cap}
Cw_nchain_mid nchain_mid vss {wire_cap}
Cw_pchain pchain vss {wire_cap}
Cw_pchain_mid pchain_mid vss {wire_cap}
Cw_pgate pgate vss {wire_cap}
Cw_ngate ngate vss {wire_cap}
Cw_ndiode ndiode vss {wire_cap}
Cw_pdiode pdiode vss {wire_cap}
Cw_mirror_p_diode mirror_p_diode vss {wire_cap}
Cw_mirror_p mirror_p vss {wire_cap}
Cw_mirror_n_diode mirror_n_diode vss {wire_cap}
Cw_mirror_n mirror_n vss {wire_cap}
Cw_lead_p lead_p vss {wire_cap}
Cw_lead_n lead_n vss {wire_cap}
.ends
