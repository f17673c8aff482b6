* class AB follower
.subckt follower vin tap0 tap1 hold ifollow vdd vss

* buffer the selects
Ninvert0_n tap0_bar tap0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Ninvert0_p tap0_bar tap0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Nbuffer0_n tap0_buffered tap0_bar vss vss nmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Nbuffer0_p tap0_buffered tap0_bar vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Ninvert1_n tap1_bar tap1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Ninvert1_p tap1_bar tap1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Nbuffer1_n tap1_buffered tap1_bar vss vss nmos_lvt l=20n nfin=1 $ 1 fin: switch gates only
Nbuffer1_p tap1_buffered tap1_bar vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: switch gates only

* divide the supply, 6:1:1:6 from vss
Rladder_top vdd tap_high {300k*res_scale} $ 700 kilohms in all: 1 uA ladder current
Rladder_upper tap_high tap_half {50k*res_scale} $ 1/14 of the ladder, 4/7 to 1/2
Rladder_lower tap_half tap_low {50k*res_scale} $ 1/14 of the ladder, 1/2 to 3/7
Rladder_bottom tap_low vss {300k*res_scale} $ 6/14 of the ladder, 3/7 of the supply

* pick vin or a tap, first stage
Npass_vin_n vin tap0_bar first_low vss nmos_lvt l=40n nfin=8 $ 8 fins at 40 nm: 1.2 to 1.8 kilohms at tt, little noise beside the pairs
Npass_vin_p vin tap0_buffered first_low vdd pmos_lvt l=40n nfin=8 $ 8 fins: matches the nMOS
Npass_low_n tap_low tap0_buffered first_low vss nmos_lvt l=40n nfin=2 $ 2 fins: passes a DC tap, low leakage into vin
Npass_low_p tap_low tap0_bar first_low vdd pmos_lvt l=40n nfin=2 $ 2 fins: as the nMOS
Npass_half_n tap_half tap0_bar first_high vss nmos_lvt l=40n nfin=2 $ 2 fins: passes a DC tap
Npass_half_p tap_half tap0_buffered first_high vdd pmos_lvt l=40n nfin=2 $ 2 fins: as the nMOS
Npass_high_n tap_high tap0_buffered first_high vss nmos_lvt l=40n nfin=2 $ 2 fins: passes a DC tap
Npass_high_p tap_high tap0_bar first_high vdd pmos_lvt l=40n nfin=2 $ 2 fins: as the nMOS

* pick vin or a tap, second stage
Npass_first_low_n first_low tap1_bar select vss nmos_lvt l=40n nfin=8 $ 8 fins: in the vin path, as its first switch
Npass_first_low_p first_low tap1_buffered select vdd pmos_lvt l=40n nfin=8 $ 8 fins: as the nMOS
Npass_first_high_n first_high tap1_buffered select vss nmos_lvt l=40n nfin=2 $ 2 fins: passes DC taps only
Npass_first_high_p first_high tap1_bar select vdd pmos_lvt l=40n nfin=2 $ 2 fins: as the nMOS

* mirror the bias current
Nbias_diode ifollow ifollow vss vss nmos_lvt l=40n nfin=4 $ 4 fins: 10 uA from the bias block
Ntail_n tail_n ifollow vss vss nmos_lvt l=40n nfin=24 $ 24 fins: 60 uA tail at tt, 49 uA at slow
Nsink_gate ngate ifollow vss vss nmos_lvt l=40n nfin=1 $ 1 fin: 2.5 uA through the class AB control
Nsink_chain pchain ifollow vss vss nmos_lvt l=40n nfin=1 $ 1 fin: 2.5 uA pMOS reference chain
Nsink_pbias pbias ifollow vss vss nmos_lvt l=40n nfin=2 $ 2 fins: 5 uA into the pMOS reference
Npbias_diode pbias pbias vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: 5 uA in weak inversion, for tail headroom
Ntail_p tail_p pbias vdd vdd pmos_lvt l=40n nfin=48 $ 48 fins: 60 uA tail, low saturation voltage at vin 0.45 V
Nsource_gate pgate pbias vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: 2.5 uA through the class AB control
Nsource_chain nchain pbias vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: 2.5 uA nMOS reference chain

* set the idle current
Nchain_n_float nchain nchain nchain_mid vss nmos_slvt l=20n nfin=2 $ 2 fins: copy of the floating nMOS
Nchain_n_out nchain_mid nchain_mid vss vss nmos_slvt l=20n nfin=6 $ 6 fins: output flavour, sets about 150 uA idle at tt
Nchain_p_float pchain pchain pchain_mid vdd pmos_slvt l=20n nfin=2 $ 2 fins: copy of the floating pMOS
Nchain_p_out pchain_mid pchain_mid vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: output flavour, sets about 150 uA idle at tt

* sense with the nMOS pair
Npair_n_in pgate select tail_n vss nmos_slvt l=40n nfin=192 $ 192 fins: 0.7 mV threshold sigma, weak inversion, tail headroom at vin 0.25 V
Npair_n_fb ndiode sense tail_n vss nmos_slvt l=40n nfin=192 $ 192 fins: matches the input side
Nmirror_p_diode ndiode ndiode mirror_p_diode vdd pmos_slvt l=40n nfin=112 $ 112 fins slvt: drain sits within a few mV of pgate, for low offset
Nmirror_p_diode_top mirror_p_diode ndiode vdd vdd pmos_slvt l=40n nfin=112 $ stacked for output resistance
Nmirror_p pgate ndiode mirror_p vdd pmos_slvt l=40n nfin=112 $ 112 fins: matches the diode
Nmirror_p_top mirror_p ndiode vdd vdd pmos_slvt l=40n nfin=112 $ stacked for output resistance

* sense with the pMOS pair
Npair_p_in ngate select tail_p vdd pmos_slvt l=40n nfin=192 $ 192 fins: 0.7 mV threshold sigma, weak inversion, tail headroom at vin 0.45 V
Npair_p_fb pdiode sense tail_p vdd pmos_slvt l=40n nfin=192 $ 192 fins: matches the input side
Nmirror_n_diode pdiode pdiode mirror_n_diode vss nmos_slvt l=40n nfin=80 $ 80 fins slvt: drain sits within a few mV of ngate, for low offset
Nmirror_n_diode_bottom mirror_n_diode pdiode vss vss nmos_slvt l=40n nfin=80 $ stacked for output resistance
Nmirror_n ngate pdiode mirror_n vss nmos_slvt l=40n nfin=80 $ 80 fins: matches the diode
Nmirror_n_bottom mirror_n pdiode vss vss nmos_slvt l=40n nfin=80 $ stacked for output resistance

* steer the output gates
Nfloat_p ngate pchain pgate vdd pmos_slvt l=20n nfin=2 $ 2 fins: half of the 2.5 uA at low gate drive
Nfloat_n pgate nchain ngate vss nmos_slvt l=20n nfin=2 $ 2 fins: half of the 2.5 uA at low gate drive

* drive hold
Nout_p hold pgate vdd vdd pmos_slvt l=20n nfin=160 $ 160 fins slvt: 1.8 mA, 11 mV/ns into 150 pF at slow
Nout_n hold ngate vss vss nmos_slvt l=20n nfin=112 $ 112 fins slvt: sinks as much as the pMOS sources

* Cut the gain of the gate nodes above about 8 MHz, and keep 12 pF on the
* output, which holds the margin of the unloaded loop above 50 degrees at
* every corner.
Rlead_p pgate lead_p {20k*res_scale} $ gate-node gain above the lead corner
Clead_p lead_p vdd {1p*cap_scale} $ lead corner near 8 MHz with 20 kilohms
Rlead_n ngate lead_n {20k*res_scale} $ as the pMOS side
Clead_n lead_n vss {1p*cap_scale} $ as the pMOS side
Cout hold vss {12p*cap_scale} $ unloaded crossover near 150 MHz at slow, 600 MHz at fast

* Feed hold back through a copy of the hold switch and held C1 (3 kilohms and
* 2.27 pF for 50 ohms and 136 pF), so that the held C1 rather than hold
* follows vin. On a ramp hold then leads vin by about the switch time
* constant. The 750 ohm leg keeps a quarter of the feedback at high
* frequency, which the unloaded loop needs for its margin. A run from zero
* (uic) must preset beta with the held C1. Left at 0 V, it makes the follower
* drive hold up to 0.51 V for about 10 ns, and in the loop bench at slow
* (schematic) the held C1 still sat 0.31 mV below mid at the filter switch.
Rbeta_top hold sense {2.25k*res_scale} $ three quarters of the 3 kilohm copy
Rbeta_bottom sense beta {0.75k*res_scale} $ a quarter, kept as feedback at high frequency
Cbeta beta vss {2.27p*cap_scale} $ 3 kilohms times 2.27 pF is 50 ohms times 136 pF

* load every local net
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
Cw_sense sense vss {wire_cap}
Cw_beta beta vss {wire_cap}
.ends
