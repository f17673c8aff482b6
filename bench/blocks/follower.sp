* follower bench
* cells: follower
.include header.spice
.include cells.spice
.option method=trap
.param load=85p vstart=0.35 vstep=0.35 tdc=0 tstep=0 ramp=0

* supplies, bias current on its own supply
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ifollow 10u

* input through the filter resistor
vsource source 0 dc {vstart} ac 1
+ pwl(0 {vstart} 20n {vstart} 20.02n {vstep} 1u {vstep} 1.00002u {vstart})
vramp ramp_source 0 pwl(0 0.25 50n 0.25 250n 0.45 400n 0.45 600n 0.25 700n 0.25)
Rsource source_select source_pin {2.9k*res_scale}
vsense source_pin vin 0
Bsource source_select 0 v = ramp > 0.5 ? v(ramp_source) : v(source)

* select inputs with real edges
vtap0 tap0_source 0 dc 0
vtap1 tap1_source 0 pwl(0 {tdc*vdd} 20n {tdc*vdd} 20.02n {tstep*vdd})
Rtap0 tap0_source tap0 2k
Rtap1 tap1_source tap1 2k

X1 vin tap0 tap1 hold ifollow vdd 0 follower
Cload hold 0 {load*cap_scale}

.control
set nopage

* offset sweep and quiescent current
echo "follower: offset sweep"
dc vsource 0.25 0.45 0.01
let offset = (v(hold)-v(vin))*1e3
let offset_abs = abs(offset)
meas dc offset_max_mv max offset_abs
meas dc offset_250_mv find offset at=0.25
meas dc offset_350_mv find offset at=0.35
meas dc offset_450_mv find offset at=0.45
let o300 = offset[5]
let o350 = offset[10]
let o400 = offset[15]
set offset_300 = "$&o300"
set offset_350 = "$&o350"
set offset_400 = "$&o400"
op
let supply = v(vdd)
set supply = "$&supply"
let idle_ua = -i(vdd)*1e6
let input_na = i(vsense)*1e9
echo "quiescent_ua = $&idle_ua"
echo "input_current_na = $&input_na"

* tap voltages
echo "follower: tap selection"
alter vtap0 dc = $supply
op
let tap_low_error_mv = (v(hold)-3/7*v(vdd))*1e3
echo "tap_low_error_mv = $&tap_low_error_mv"
alterparam tdc = 1
reset
alter vtap0 dc = 0
op
let tap_half_error_mv = (v(hold)-1/2*v(vdd))*1e3
echo "tap_half_error_mv = $&tap_half_error_mv"
alter vtap0 dc = $supply
op
let tap_high_error_mv = (v(hold)-4/7*v(vdd))*1e3
echo "tap_high_error_mv = $&tap_high_error_mv"
alterparam tdc = 0
reset

* settling from vin to the 1/2 tap on 85 pF
echo "follower: vin 0.25 V to the 1/2 tap on 85 pF"
alterparam vstart = 0.25
alterparam vstep = 0.25
alterparam tstep = 1
reset
tran 5p 250n 0 5p
meas tran settled_up find v(hold) at=249n
let distance = abs(v(hold)-settled_up)
meas tran settle_up_end when distance=1m cross=last
let settle_from_250_ns = settle_up_end*1e9 - 20
echo "settle_from_250_ns = $&settle_from_250_ns"

echo "follower: vin 0.45 V to the 1/2 tap on 85 pF"
alterparam vstart = 0.45
alterparam vstep = 0.45
reset
tran 5p 250n 0 5p
meas tran settled_down find v(hold) at=249n
let distance = abs(v(hold)-settled_down)
meas tran settle_down_end when distance=1m cross=last
let settle_from_450_ns = settle_down_end*1e9 - 20
echo "settle_from_450_ns = $&settle_from_450_ns"

* step response on 0.5 pF and 85 pF
echo "follower: 50 mV input step on 0.5 pF"
alterparam tstep = 0
alterparam vstart = 0.30
alterparam vstep = 0.35
alterparam load = 0.5p
reset
tran 5p 100n 0 5p
meas tran small_settled find v(hold) at=99n
meas tran small_peak max v(hold) from=20n to=99n
let distance = abs(v(hold)-small_settled)
meas tran small_end when distance=1m cross=last
let overshoot_small_pct = 100*(small_peak-small_settled)/(small_settled-0.30)
let step_small_ns = small_end*1e9 - 20
echo "overshoot_small_pct = $&overshoot_small_pct"
echo "step_small_ns = $&step_small_ns"

echo "follower: 50 mV input step on 85 pF"
alterparam load = 85p
reset
tran 5p 200n 0 5p
meas tran large_settled find v(hold) at=199n
meas tran large_peak max v(hold) from=20n to=199n
let distance = abs(v(hold)-large_settled)
meas tran large_end when distance=1m cross=last
let overshoot_large_pct = 100*(large_peak-large_settled)/(large_settled-0.30)
let step_large_ns = large_end*1e9 - 20
echo "overshoot_large_pct = $&overshoot_large_pct"
echo "step_large_ns = $&step_large_ns"

* ramp at 1 mV/ns on 75 pF, lag beyond the static offset
echo "follower: 1 mV/ns ramp on 75 pF"
alterparam load = 75p
alterparam ramp = 1
reset
tran 5p 700n 0 5p
let deviation = (v(hold)-v(vin))*1e3
meas tran up_300 find deviation at=100n
meas tran up_350 find deviation at=150n
meas tran up_400 find deviation at=200n
meas tran down_400 find deviation at=450n
meas tran down_350 find deviation at=500n
meas tran down_300 find deviation at=550n
let lag_up_300_mv = $offset_300 - up_300
let lag_up_350_mv = $offset_350 - up_350
let lag_up_400_mv = $offset_400 - up_400
let lag_down_300_mv = down_300 - $offset_300
let lag_down_350_mv = down_350 - $offset_350
let lag_down_400_mv = down_400 - $offset_400
let lags = vector(6)
let lags[0] = lag_up_300_mv
let lags[1] = lag_up_350_mv
let lags[2] = lag_up_400_mv
let lags[3] = lag_down_300_mv
let lags[4] = lag_down_350_mv
let lags[5] = lag_down_400_mv
let lag_max_mv = vecmax(lags)
echo "lag_up_300_mv = $&lag_up_300_mv"
echo "lag_up_350_mv = $&lag_up_350_mv"
echo "lag_up_400_mv = $&lag_up_400_mv"
echo "lag_down_300_mv = $&lag_down_300_mv"
echo "lag_down_350_mv = $&lag_down_350_mv"
echo "lag_down_400_mv = $&lag_down_400_mv"
echo "lag_max_mv = $&lag_max_mv"

* closed-loop peaking from 0.5 pF to 85 pF
echo "follower: closed-loop response"
alterparam ramp = 0
alterparam vstart = 0.35
alterparam load = 0.5p
reset
ac dec 40 1e5 1e11
let gain = db(v(hold)/v(vin))
meas ac peaking_small_db max gain
meas ac bandwidth_small when gain=-3 fall=1
alterparam load = 5p
reset
ac dec 40 1e5 1e11
let gain = db(v(hold)/v(vin))
meas ac peaking_middle_db max gain
meas ac bandwidth_middle when gain=-3 fall=1
alterparam load = 85p
reset
ac dec 40 1e5 1e11
let gain = db(v(hold)/v(vin))
meas ac peaking_large_db max gain
meas ac bandwidth_large when gain=-3 fall=1
.endc
.end
