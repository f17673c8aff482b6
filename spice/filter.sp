* switchable loop filter
.subckt filter cp vctrl mid hold wide preset trim vdd vss R=1.0k C1=140p C2=9.2p R3=1.25k C3=3.2p R2a=2.0k
* Values follow the ring gain at 5.25 GHz, 16 GHz/V at tt, with ICP 35 uA, one
* bypass switch in series with R and N 21: crossover 4 MHz, zero at a 3.5th of it.
* R3 is 1.25 kohm for its noise, so C3 is no longer small beside C2 and the two
* are set from the whole network. Below the third pole they act as one shunt,
* so C1/(C2 + C3) = 11.25 keeps b and the crossover. R3 C3 = 4 ns puts the
* section's pole at 40 MHz. The network's own poles then fall at 11.9 and 59 MHz,
* and its phase from 3 to 5 MHz is within 0.5 degrees of a b = 11.25 filter with
* a separate 40 MHz pole. At 250 MHz it passes 1.3 times that filter's ripple.

* form the network
Rzero cp mid {R*res_scale}
Rwide mid c1 {R2a*res_scale}
Czero_fixed c1 vss {C1/9*cap_scale}
Czero_held zero_held vss {C1*8/9*cap_scale}
Cshunt_fixed cp vss {(C2/9 - C3/8)*cap_scale}
Cshunt_held shunt_held vss {(C2*8/9 + C3/8)*cap_scale}
Rpole cp vctrl {R3*res_scale}
Cpole_held pole_held vss {C3*7/8*cap_scale}

* An eighth of C3 stays on vctrl and C2 gives up as much, so both states keep
* their values. Without it vctrl is a few femtofarads while the switches change,
* and their gate edges kick it by 30 mV.
Cpole_fixed vctrl vss {C3/8*cap_scale}

* bypass R2a in lock
* The bypass and the C1 join sit in series with R, so the loop gain follows
* their resistance. rvt pairs have only 0.3 V of gate drive at slow and rise
* from 83 to 175 ohm between 125 and -40 C, which a trim made hot does not see.
* lvt pairs stay within 46 to 49 ohm there, and the trim tie is typed to match.
* None of them touches the pump node, and each is off only with millivolts
* across it (the follower holds hold at mid).
Nbypass_n mid lock_n c1 vss nmos_lvt l=20n nfin=250 $ lvt: 46 ohm at slow, 49 at slow and cold, the trim takes it in
Nbypass_p mid lock_p c1 vdd pmos_lvt l=20n nfin=250 $ pairs the nMOS, which is weak above 0.4 V

* join held capacitors in lock
Nzero_join_n zero_held lock_n c1 vss nmos_lvt l=20n nfin=250 $ in series with 8/9 of C1, so sized and typed as the bypass
Nzero_join_p zero_held lock_p c1 vdd pmos_lvt l=20n nfin=250 $ as the nMOS
Nshunt_join_n shunt_held lock_n cp vss nmos_rvt l=20n nfin=250 $ 65 ohm with 8.6 pF puts the zero at 280 MHz
Nshunt_join_p shunt_held lock_p cp vdd pmos_rvt l=20n nfin=250 $ as the nMOS
Npole_join_n pole_held lock_n vctrl vss nmos_rvt l=20n nfin=176 $ 125 ohm with 2.8 pF puts the zero at 450 MHz, above the 250 MHz reference
Npole_join_p pole_held lock_p vctrl vdd pmos_rvt l=20n nfin=176 $ as the nMOS

* hold idle capacitors in acquisition
* The follower holds them at the mean of mid, two thirds of the way from C1 to
* cp. Late in the wide transient C1 sits above its final value by the tripled
* proportional drop and cp below it, and C1 joined at mid keeps the mean of
* vctrl across the switch. The C1 hold switch alone would leave the held C1
* 6 ns behind hold; the follower feeds back through a copy of this switch and
* the held C1, so the held C1 itself follows mid at every corner.
Nzero_hold_n zero_held held_n hold vss nmos_rvt l=20n nfin=352 $ 47 ohm on 124 pF, 6 ns behind the follower
Nzero_hold_p zero_held held_p hold vdd pmos_rvt l=20n nfin=352 $ as the nMOS
Nshunt_hold_n shunt_held held_n hold vss nmos_rvt l=20n nfin=22 $ 1 kohm on 8.6 pF
Nshunt_hold_p shunt_held held_p hold vdd pmos_rvt l=20n nfin=22 $ as the nMOS
Npole_hold_n pole_held held_n hold vss nmos_rvt l=20n nfin=44 $ 500 ohm on 2.8 pF
Npole_hold_p pole_held held_p hold vdd pmos_rvt l=20n nfin=44 $ as the nMOS
Npole_short_n cp held_n vctrl vss nmos_rvt l=20n nfin=176 $ 125 ohm, a tenth of R3
Npole_short_p cp held_p vctrl vdd pmos_rvt l=20n nfin=176 $ as the nMOS

* tie nodes to hold in preset
Npreset_cp_n cp preset_n hold vss nmos_rvt l=20n nfin=11 $ 2 kohm, the held capacitors are already on hold
Npreset_cp_p cp preset_b hold vdd pmos_rvt l=20n nfin=11 $ as the nMOS
Npreset_c1_n c1 preset_n hold vss nmos_rvt l=20n nfin=22 $ 1 kohm on C1/9, 16 ns
Npreset_c1_p c1 preset_b hold vdd pmos_rvt l=20n nfin=22 $ as the nMOS
Npreset_vctrl_n vctrl preset_n hold vss nmos_rvt l=20n nfin=11 $ 2 kohm on C3/8 and the ring gates
Npreset_vctrl_p vctrl preset_b hold vdd pmos_rvt l=20n nfin=11 $ as the nMOS

* tie the C1 side of R to hold in trim
* The pump current then meets R plus this switch, while the loop in lock sees R
* plus about one bypass. Equal sizes let the trim track the lock-state zero.
Ntrim_tie_n mid trim_n hold vss nmos_lvt l=20n nfin=250 $ as the bypass
Ntrim_tie_p mid trim_p hold vdd pmos_lvt l=20n nfin=250 $ as the bypass

* buffer controls
Nwide_inv_n wide_b wide vss vss nmos_lvt l=20n nfin=2 $ light load on the logic
Nwide_inv_p wide_b wide vdd vdd pmos_lvt l=20n nfin=2 $ as the nMOS
Npreset_inv_n preset_b preset vss vss nmos_lvt l=20n nfin=4 $ drives 44 preset pMOS fins and three gates
Npreset_inv_p preset_b preset vdd vdd pmos_lvt l=20n nfin=4 $ as the nMOS
Ntrim_inv_n trim_b trim vss vss nmos_lvt l=20n nfin=2 $ light load on the logic
Ntrim_inv_p trim_b trim vdd vdd pmos_lvt l=20n nfin=2 $ as the nMOS
Npreset_drive_n preset_n preset_b vss vss nmos_lvt l=20n nfin=4 $ 44 fins of switch gate
Npreset_drive_p preset_n preset_b vdd vdd pmos_lvt l=20n nfin=4 $ as the nMOS
Ntrim_drive_n trim_n trim_b vss vss nmos_lvt l=20n nfin=4 $ 250 fins of switch gate and one inverter
Ntrim_drive_p trim_n trim_b vdd vdd pmos_lvt l=20n nfin=4 $ as the nMOS
Ntrim_drive_b_n trim_p trim_n vss vss nmos_lvt l=20n nfin=6 $ 250 fins of switch gate
Ntrim_drive_b_p trim_p trim_n vdd vdd pmos_lvt l=20n nfin=6 $ as the nMOS

* decode lock request
Nrequest_a lock_request_b preset_b request_mid vss nmos_lvt l=20n nfin=4 $ two in series
Nrequest_b request_mid wide_b vss vss nmos_lvt l=20n nfin=4 $ two in series
Nrequest_c lock_request_b wide_b vdd vdd pmos_lvt l=20n nfin=2 $ one in parallel
Nrequest_d lock_request_b preset_b vdd vdd pmos_lvt l=20n nfin=2 $ one in parallel
Nrequest_inv_n lock_request lock_request_b vss vss nmos_lvt l=20n nfin=2 $ one gate load
Nrequest_inv_p lock_request lock_request_b vdd vdd pmos_lvt l=20n nfin=2 $ as the nMOS

* break before make
* Each side turns on only after the nMOS gate of the other side has fallen. The
* pMOS gates move one inverter earlier, so both devices are off by then.
Nlock_nor_a lock_on lock_request_b vss vss nmos_lvt l=20n nfin=4 $ one in parallel, drives 16 fins
Nlock_nor_b lock_on held_n vss vss nmos_lvt l=20n nfin=4 $ one in parallel
Nlock_nor_c lock_on lock_request_b lock_nor_mid vdd pmos_lvt l=20n nfin=8 $ two in series
Nlock_nor_d lock_nor_mid held_n vdd vdd pmos_lvt l=20n nfin=8 $ two in series
Nheld_nor_a held_on lock_request vss vss nmos_lvt l=20n nfin=4 $ one in parallel, drives 16 fins
Nheld_nor_b held_on lock_n vss vss nmos_lvt l=20n nfin=4 $ one in parallel
Nheld_nor_c held_on lock_request held_nor_mid vdd pmos_lvt l=20n nfin=8 $ two in series
Nheld_nor_d held_nor_mid lock_n vdd vdd pmos_lvt l=20n nfin=8 $ two in series

* drive switch gates
Nlock_p_n lock_p lock_on vss vss nmos_lvt l=20n nfin=8 $ 926 fins of switch gate
Nlock_p_p lock_p lock_on vdd vdd pmos_lvt l=20n nfin=8 $ as the nMOS
Nlock_n_n lock_n lock_p vss vss nmos_lvt l=20n nfin=16 $ 926 fins of switch gate
Nlock_n_p lock_n lock_p vdd vdd pmos_lvt l=20n nfin=16 $ as the nMOS
Nheld_p_n held_p held_on vss vss nmos_lvt l=20n nfin=8 $ 594 fins of switch gate
Nheld_p_p held_p held_on vdd vdd pmos_lvt l=20n nfin=8 $ as the nMOS
Nheld_n_n held_n held_p vss vss nmos_lvt l=20n nfin=16 $ 594 fins of switch gate
Nheld_n_p held_n held_p vdd vdd pmos_lvt l=20n nfin=16 $ as the nMOS

* wire load
Cw_mid mid vss {wire_cap}
Cw_c1 c1 vss {wire_cap}
Cw_zero_held zero_held vss {wire_cap}
Cw_shunt_held shunt_held vss {wire_cap}
Cw_pole_held pole_held vss {wire_cap}
Cw_wide_b wide_b vss {wire_cap}
Cw_preset_b preset_b vss {wire_cap}
Cw_trim_b trim_b vss {wire_cap}
Cw_preset_n preset_n vss {wire_cap}
Cw_trim_n trim_n vss {wire_cap}
Cw_trim_p trim_p vss {wire_cap}
Cw_request_mid request_mid vss {wire_cap}
Cw_lock_request_b lock_request_b vss {wire_cap}
Cw_lock_request lock_request vss {wire_cap}
Cw_lock_nor_mid lock_nor_mid vss {wire_cap}
Cw_held_nor_mid held_nor_mid vss {wire_cap}
Cw_lock_on lock_on vss {wire_cap}
Cw_held_on held_on vss {wire_cap}
Cw_lock_p lock_p vss {wire_cap}
Cw_lock_n lock_n vss {wire_cap}
Cw_held_p held_p vss {wire_cap}
Cw_held_n held_n vss {wire_cap}
.ends
