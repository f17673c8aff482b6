* duty-cycle corrector
.subckt corrector in spine icorr vdd vss

* bias
Nbias icorr icorr vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 10 uA at 2.5 uA a fin

* mid-supply reference
* The steering pair compares control with low rather than mid. A 60% input at
* 3.5 GHz needs the most steering, and with mid the control came within the
* top of the amplifier's swing at ss with R -20%.
Rtop vdd mid {200k*res_scale} $ 1.75 uA from the supply
Rtap mid low {40k*res_scale} $ low at 0.4 of the supply
Rbottom low vss {160k*res_scale} $ with Rtap, equal to Rtop
Cmid mid vss {10f*cap_scale} $ about 1 ns, so mid follows a supply ramp

* duty sensor
* Rsense and Rsum feed the integrator's virtual ground, so the spine average
* is integrated directly and the amplifier input never leaves mid-supply.
Rsense spine filtered {40k*res_scale} $ 160 kOhm in all with Rsum
Cfilter filtered vss {20f*cap_scale} $ 0.6 ns ripple filter, cancelled by the integrator zero
Rsum filtered summing {120k*res_scale} $ isolates Cfilter from summing

* integrating amplifier
* summing drives the diode side, so control falls as summing rises.
* Rintegrate puts a zero on the sensor pole, and both are RC products of the
* same spread, so the loop stays a plain integrator at every corner. The duty
* gain follows R through the bias current as the integrator's RC does, so
* the crossover does not rise with the resistor spread.
Rloadsum vdd sourcesum {10k*res_scale} $ 50 mV drop, lowers the load's share of offset
Rloadref vdd sourceref {10k*res_scale} $ equal to Rloadsum
Routput vdd sourceout {5k*res_scale} $ half Rloadsum at twice the current
Ntail tail icorr vss vss nmos_lvt l=20n nfin=4 $ 4 fins: mirrors 10 uA
Ninsum mirror summing tail vss nmos_lvt l=20n nfin=32 $ 32 fins: 1.8 mV sigma, weak inversion
Ninref amp mid tail vss nmos_lvt l=20n nfin=32 $ 32 fins: matches Ninsum
Nloadsum mirror mirror sourcesum vdd pmos_lvt l=40n nfin=4 $ 40 nm: low gm against the input pair
Nloadref amp mirror sourceref vdd pmos_lvt l=40n nfin=4 $ 40 nm: matches Nloadsum
Noutput control amp sourceout vdd pmos_lvt l=40n nfin=8 $ 8 fins: twice a load at twice its current
Nsink control icorr vss vss nmos_lvt l=20n nfin=4 $ 4 fins: mirrors 10 uA
Rzero amp compensation {10k*res_scale} $ moves the right-half-plane zero
Ccompensate compensation control {20f*cap_scale} $ splits the amplifier poles
Cintegrate summing zero {25f*cap_scale} $ 4 ns with 160 kOhm
Rintegrate zero control {24k*res_scale} $ 24 kOhm x 25 fF = 30 kOhm x 20 fF, the sensor pole

* steering pair
* The floor devices keep both starved stages switching when control sits at a
* rail, as it does at power-up, because a starved side with no current never switches.
Nsteertail steer icorr vss vss nmos_lvt l=20n nfin=6 $ 6 fins: 15 uA keeps the slow side of a 7 GHz correction rail to rail at R +20%
Nshrink shrink_p low steer vss nmos_slvt l=20n nfin=8 $ 8 fins: weak inversion for a steep steering slope
Nstretch stretch_p control steer vss nmos_slvt l=20n nfin=8 $ 8 fins: matches Nshrink
Nfloorshrink shrink_p icorr vss vss nmos_lvt l=40n nfin=1 $ 40 nm: 1.5 uA floor
Nfloorstretch stretch_p icorr vss vss nmos_lvt l=40n nfin=1 $ 40 nm: 1.5 uA floor
Nshrinkdiode shrink_p shrink_p vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: low drop at 16.5 uA keeps the stretch range at ss with R -20%
Nstretchdiode stretch_p stretch_p vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: matches Nshrinkdiode
Nshrinkrelay shrink_n shrink_p vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: copies the shrink current
Nshrinksink shrink_n shrink_n vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 1.5 to 16.5 uA
Nstretchrelay stretch_n stretch_p vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: copies the stretch current
Nstretchsink stretch_n stretch_n vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 1.5 to 16.5 uA

* first starved inverter
Nfirsthead first_top shrink_p vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: twice the shrink current
Nfirstup first in first_top vdd pmos_lvt l=20n nfin=2 $ 2 fins: light gate load, the head or foot sets the current
Nfirstdown first in first_bottom vss nmos_lvt l=20n nfin=2 $ 2 fins: light gate load, the head or foot sets the current
Nfirstfoot first_bottom stretch_n vss vss nmos_lvt l=20n nfin=8 $ 8 fins: twice the stretch current

* second starved inverter
* Its pull-up and pull-down take the opposite currents to the first stage,
* so both stages move the spine edges the same way.
Nsecondhead second_top stretch_p vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: twice the stretch current
Nsecondup second first second_top vdd pmos_lvt l=20n nfin=2 $ 2 fins: light gate load, the head or foot sets the current
Nseconddown second first second_bottom vss nmos_lvt l=20n nfin=2 $ 2 fins: light gate load, the head or foot sets the current
Nsecondfoot second_bottom shrink_n vss vss nmos_lvt l=20n nfin=8 $ 8 fins: twice the shrink current

* spine driver
Nthirdup third second vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: fanout 4 into the driver
Nthirddown third second vss vss nmos_lvt l=20n nfin=4 $ 4 fins: fanout 4 into the driver
Ndriveup spine third vdd vdd pmos_lvt l=20n nfin=20 $ 20 fins: rise tail matches the fall, 27 ps 20-80 % slow
Ndrivedown spine third vss vss nmos_lvt l=20n nfin=14 $ 14 fins: 20 fF fall 28 ps 20-80 % slow

* wire load
Cw_mid mid vss {wire_cap}
Cw_low low vss {wire_cap}
Cw_filtered filtered vss {wire_cap}
Cw_summing summing vss {wire_cap}
Cw_control control vss {wire_cap}
Cw_sourcesum sourcesum vss {wire_cap}
Cw_sourceref sourceref vss {wire_cap}
Cw_sourceout sourceout vss {wire_cap}
Cw_mirror mirror vss {wire_cap}
Cw_amp amp vss {wire_cap}
Cw_compensation compensation vss {wire_cap}
Cw_zero zero vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_steer steer vss {wire_cap}
Cw_shrink_p shrink_p vss {wire_cap}
Cw_stretch_p stretch_p vss {wire_cap}
Cw_shrink_n shrink_n vss {wire_cap}
Cw_stretch_n stretch_n vss {wire_cap}
Cw_first_top first_top vss {wire_cap}
Cw_first first vss {wire_cap}
Cw_first_bottom first_bottom vss {wire_cap}
Cw_second_top second_top vss {wire_cap}
Cw_second second vss {wire_cap}
Cw_second_bottom second_bottom vss {wire_cap}
Cw_third third vss {wire_cap}
.ends
