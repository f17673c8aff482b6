* follower bench
* cells: bias follower
.include header.spice
.include cells.spice
.option method=trap
.param held_cap=136p tie_cap=19p

* Start every operating point with gmin stepping, and shunt every node with
* 1e12 ohm. Plain Newton loses the bias block at fast, -40 C and 0.665 V.
.option noopiter rshunt=1e12

* supply the follower on its own
vdd vdd 0 {vdd}
vfollow follow_supply 0 {vdd}

* bias from the bias block, its other outputs loaded as the pump and corrector do
Xbias ipump ifollow icorr vdd 0 bias
Npump_load ipump ipump 0 0 nmos_lvt l=40n nfin=57 $ pump reference diode
Ncorr_load icorr icorr 0 0 nmos_lvt l=20n nfin=4 $ corrector bias diode

* drive the input through the filter resistor
vsource level 0 dc 0.35 ac 1 pwl(0 0.35 1 0.35)
vripple source level dc 0 pulse(0 0 0 30p 3.94n 0 4n)
Rsource source vin {1k*res_scale}

* drive the selects with real edges
vtap0 tap0_source 0 dc 0 pwl(0 0 1 0)
vtap1 tap1_source 0 dc 0 pwl(0 0 1 0)
Rtap0 tap0_source tap0 2k
Rtap1 tap1_source tap1 2k

* load hold with the held C1 behind its switch and the preset ties
X1 vin tap0 tap1 hold ifollow follow_supply 0 follower
Rswitch hold held {60*res_scale}
Cheld held 0 {held_cap*cap_scale}
Rtie hold tied {1k*res_scale}
Ctie tied 0 {tie_cap*cap_scale}

* load the ports with wire
Cw_vin vin 0 {wire_cap}
Cw_hold hold 0 {wire_cap}
Cw_ifollow ifollow 0 {wire_cap}
Cw_tap0 tap0 0 {wire_cap}
Cw_tap1 tap1 0 {wire_cap}

.control
set nopage

* sweep the offset
echo "follower: offset sweep"
dc vsource 0.25 0.45 0.01
let offset = (v(hold)-v(vin))*1e3
let offset_abs = abs(offset)
meas dc offset_max_mv max offset_abs
meas dc offset_250_mv find offset at=0.25
meas dc offset_350_mv find offset at=0.35
meas dc offset_450_mv find offset at=0.45

* read the quiescent current
op
let supply = v(vdd)
set supply = "$&supply"
let quiescent_ua = -i(vfollow)*1e6
let power_mw = quiescent_ua*supply*1e-3
echo "quiescent_ua = $&quiescent_ua"
echo "power_mw = $&power_mw"

* check the taps
echo "follower: tap selection"
alter vtap0 dc = $supply
op
let tap_low_error_mv = (v(hold)-3/7*v(vdd))*1e3
echo "tap_low_error_mv = $&tap_low_error_mv"
alter vtap0 dc = 0
alter vtap1 dc = $supply
op
let tap_half_error_mv = (v(hold)-1/2*v(vdd))*1e3
echo "tap_half_error_mv = $&tap_half_error_mv"
alter vtap0 dc = $supply
op
let tap_high_error_mv = (v(hold)-4/7*v(vdd))*1e3
echo "tap_high_error_mv = $&tap_high_error_mv"
alter vtap0 dc = 0
alter vtap1 dc = 0

* Break the loop arithmetically. The pairs see select against sense, so the
* response from select to sense is L/(1+L) and gives the loop gain L.
echo "follower: loop on the lock, held and preset loads"
set loads = ( lock held preset )
foreach index 1 2 3
  set load = $loads[$index]
  if $index = 1
    alterparam held_cap = 0.001p
    alterparam tie_cap = 0.001p
  end
  if $index = 2
    alterparam held_cap = 136p
  end
  if $index = 3
    alterparam tie_cap = 19p
  end
  reset
  foreach level 250 350 450
    let value = $level/1000
    alter vsource dc = $&value
    ac dec 40 100 1e10
    let closed = v(x1.sense)/v(x1.select)
    let loop_gain = closed/(1-closed)
    let loop_db = db(loop_gain)
    let loop_phase = 180/pi*cph(loop_gain)
    meas ac crossover when loop_db=0 fall=last
    meas ac crossover_phase find loop_phase at=crossover
    let closed_db = db(closed)
    meas ac closed_peak max closed_db
    let margin = 180 + crossover_phase
    echo "margin_{$load}_{$level}_deg = $&margin"
    echo "peaking_{$load}_{$level}_db = $&closed_peak"
    if $index > 1
      let held_db = db(v(held)/v(vin))
      meas ac held_corner when held_db=-3 fall=1
      let bandwidth = held_corner*1e-6
      echo "bandwidth_{$load}_{$level}_mhz = $&bandwidth"
    end
  end
end

* ramp at 1 mV/ns and step on the held load, so the lag in mV reads in ns
echo "follower: ramp and step on the held load"
alterparam tie_cap = 0.001p
reset
alter @vsource[pwl] = [ 0 0.25 50n 0.25 250n 0.45 300n 0.45 500n 0.25 550n 0.25 550.05n 0.45 650n 0.45 650.05n 0.25 750n 0.25 ]
tran 20p 750n 0 50p
let deviation = (v(vin)-v(held))*1e3
meas tran up_300 find deviation at=100n
meas tran up_350 find deviation at=150n
meas tran up_400 find deviation at=200n
meas tran down_400 find deviation at=350n
meas tran down_350 find deviation at=400n
meas tran down_300 find deviation at=450n
let lag_300_ns = (up_300-down_300)/2
let lag_350_ns = (up_350-down_350)/2
let lag_400_ns = (up_400-down_400)/2
echo "lag_300_ns = $&lag_300_ns"
echo "lag_350_ns = $&lag_350_ns"
echo "lag_400_ns = $&lag_400_ns"
let rate = deriv(v(held))*1e-6
meas tran slew_rise_mv_ns max rate from=550n to=600n
meas tran slew_fall_peak min rate from=650n to=700n
let slew_fall_mv_ns = -slew_fall_peak
echo "slew_fall_mv_ns = $&slew_fall_mv_ns"

* Add a sawtooth of the pump's rate on 0.35 V, as mid carries it in acquisition,
* and compare the held level with the mean of vin before and after it starts.
echo "follower: pump ripple at the junction"
foreach ripple 1 5
  reset
  alter @vsource[pwl] = [ 0 0.35 1 0.35 ]
  alter @vripple[pulse] = [ 0 {$ripple}m 40n 30p 3.94n 0 4n ]
  tran 20p 360n 0 50p
  let level = v(held)-v(vin)
  meas tran quiet avg level from=20n to=40n
  meas tran rippled avg level from=320n to=360n
  let shift_uv = (rippled-quiet)*1e6
  echo "ripple_shift_{$ripple}mv_uv = $&shift_uv"
end
alter @vripple[pulse] = [ 0 0 0 30p 3.94n 0 4n ]

* preset from vin 0.25 V to the 1/2 tap and back
echo "follower: preset to the 1/2 tap and back"
alterparam tie_cap = 19p
reset
alter @vsource[pwl] = [ 0 0.25 1 0.25 ]
alter @vtap1[pwl] = [ 0 0 20n 0 20.02n $supply 220n $supply 220.02n 0 ]
tran 20p 420n 0 50p
let target = v(vdd)/2
let distance = abs(v(held)-target)*1e3
meas tran preset_end when distance=1 cross=last from=20n to=219n
let preset_ns = (preset_end-20n)*1e9
echo "preset_ns = $&preset_ns"
let distance_back = abs(v(held)-v(vin))*1e3
meas tran release_end when distance_back=1 cross=last from=220n to=419n
let release_ns = (release_end-220n)*1e9
echo "release_ns = $&release_ns"
.endc
.end
