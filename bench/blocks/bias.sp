* bias bench
* cells: bias
.include header.spice
.include cells.spice
.option method=trap

* supplies
vdd vdd 0 {vdd}
vramp ramp 0 pwl(0 0 100n {vdd})
vlow low 0 0.665
vhigh high 0 0.735

* steady supply, held at zero current until t = 0
* Hold ngate at zero, pgate 50 mV below the supply, and the stacked pMOS and
* start-up nodes at the supply. At some cold corners the operating point does
* not converge when pgate sits at the supply, when source is held as well, or
* when one of the other nodes is left free.
Xrelease release_pump release_follow release_corr vdd 0 bias
.ic v(xrelease.ngate)=0 v(xrelease.pgate)={vdd-0.05}
+ v(xrelease.head_diode)={vdd} v(xrelease.head_mirror)={vdd}
+ v(xrelease.start)={vdd} v(xrelease.pull_mid)={vdd} v(xrelease.pull_top)={vdd}

* supply ramped from zero
Xramp ramp_pump ramp_follow ramp_corr ramp 0 bias

* corner temperature, read back by the sweep below
btemperature temperature 0 v=temper

* supply at both ends of its range
Xlow low_pump low_follow low_corr low 0 bias
Xhigh high_pump high_follow high_corr high 0 bias

* receiving diodes
.subckt receiver port vss
Vsense port diode 0
Ndiode diode diode vss vss nmos_lvt l=40n nfin=4 $ 4 fins: stands in for a receiving block
Cw_diode diode vss {wire_cap}
.ends
Xrelease_pump release_pump 0 receiver
Xrelease_follow release_follow 0 receiver
Xrelease_corr release_corr 0 receiver
Xramp_pump ramp_pump 0 receiver
Xramp_follow ramp_follow 0 receiver
Xramp_corr ramp_corr 0 receiver
Xlow_pump low_pump 0 receiver
Xlow_follow low_follow 0 receiver
Xlow_corr low_corr 0 receiver
Xhigh_pump high_pump 0 receiver
Xhigh_follow high_follow 0 receiver
Xhigh_corr high_corr 0 receiver

.control
set nopage
echo "bias: start-up transient, 300 ns"
tran 0.1n 300n 0 50p

* read the held and settled currents
meas tran ihold find i(v.xrelease_pump.vsense) at=0
meas tran ipump find i(v.xrelease_pump.vsense) at=290n
meas tran ifollow find i(v.xrelease_follow.vsense) at=290n
meas tran icorr find i(v.xrelease_corr.vsense) at=290n
meas tran iramp find i(v.xramp_pump.vsense) at=290n
meas tran ilow find i(v.xlow_pump.vsense) at=290n
meas tran ihigh find i(v.xhigh_pump.vsense) at=290n
meas tran isupply avg i(vdd) from=250n to=290n
meas tran vsupply find v(vdd) at=290n

* time from which the current stays above 90 %
let level_release = 0.9*ipump
let level_ramp = 0.9*iramp
meas tran t90_release when i(v.xrelease_pump.vsense)=$&level_release cross=last
meas tran t90_ramp when i(v.xramp_pump.vsense)=$&level_ramp cross=last

* report the transient
let ihold_na = ihold*1e9
let ipump_ua = ipump*1e6
let ifollow_ua = ifollow*1e6
let icorr_ua = icorr*1e6
let sensitivity_pct = 100*(ihigh-ilow)/ipump
let power_uw = -isupply*vsupply*1e6
let t90_release_ns = t90_release*1e9
let t90_ramp_ns = t90_ramp*1e9
echo "held_current_na = $&ihold_na"
echo "ipump_ua = $&ipump_ua"
echo "ifollow_ua = $&ifollow_ua"
echo "icorr_ua = $&icorr_ua"
echo "supply_sensitivity_pct = $&sensitivity_pct"
echo "power_uw = $&power_uw"
echo "t90_release_ns = $&t90_release_ns"
echo "t90_ramp_ns = $&t90_ramp_ns"

* keep what the sweep needs, since its plot replaces this one
meas tran corner_temp find v(temperature) at=290n
set corner_temp = "$&corner_temp"
set tran_pump = "$&ipump"

* Sweep temperature at DC. The start-up branch removes the zero state, and the
* current at the corner temperature is compared with the transient to show that
* the sweep found the same state.
echo "bias: temperature sweep, -40 to 125 C"
dc temp -40 125 5
let current = i(v.xrelease_pump.vsense)
let current_low = i(v.xlow_pump.vsense)
let current_high = i(v.xhigh_pump.vsense)
meas dc icold find current at=-40
meas dc iroom find current at=25
meas dc ihot find current at=125
meas dc icorner find current at=$corner_temp
meas dc ilow_cold find current_low at=-40
meas dc ihigh_cold find current_high at=-40
meas dc ilow_hot find current_low at=125
meas dc ihigh_hot find current_high at=125

* report the sweep
let icold_ua = icold*1e6
let iroom_ua = iroom*1e6
let ihot_ua = ihot*1e6
let cold_ratio = icold/iroom
let hot_ratio = ihot/iroom
let spread_ratio = vecmax(current)/vecmin(current)
let sweep_vs_transient_pct = 100*(icorner-$tran_pump)/$tran_pump
let sensitivity_cold_pct = 100*(ihigh_cold-ilow_cold)/icold
let sensitivity_hot_pct = 100*(ihigh_hot-ilow_hot)/ihot
echo "ipump_cold_ua = $&icold_ua"
echo "ipump_25c_ua = $&iroom_ua"
echo "ipump_hot_ua = $&ihot_ua"
echo "cold_to_25c_ratio = $&cold_ratio"
echo "hot_to_25c_ratio = $&hot_ratio"
echo "max_to_min_ratio = $&spread_ratio"
echo "sweep_vs_transient_pct = $&sweep_vs_transient_pct"
echo "supply_sensitivity_cold_pct = $&sensitivity_cold_pct"
echo "supply_sensitivity_hot_pct = $&sensitivity_hot_pct"
.endc
.end
