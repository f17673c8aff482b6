* loop filter bench
* cells: filter
.include header.spice
.include cells.spice
.option method=trap

* Plain Newton fails on the logic of this kit and warns of a singular matrix
* on its way, so every operating point starts with gmin stepping. The shunt
* of 1e12 ohm on every node keeps nodes between off devices solvable at -40 C.
.option noopiter rshunt=1e12

* set bench defaults
.param vbias=0.35 offset=0 tap={vdd/2} tap_time=1 pump_current=0
.param wide_start=1 wide_end=0 wide_time=5n
.param preset_start=0 preset_end=0 preset_time=1
.param trim_start=0 trim_end=0 trim_time=1
.param bias_resistance=1meg
.param edge=20p

vdd vdd 0 {vdd}
Vres_scale res_scale_node 0 {res_scale}

* drive the controls through two inverters each
Vwide_src wide_src 0 pwl(0 {wide_start*vdd} {wide_time} {wide_start*vdd} {wide_time+edge} {wide_end*vdd})
Vpreset_src preset_src 0 pwl(0 {preset_start*vdd} {preset_time} {preset_start*vdd} {preset_time+edge} {preset_end*vdd})
Vtrim_src trim_src 0 pwl(0 {trim_start*vdd} {trim_time} {trim_start*vdd} {trim_time+edge} {trim_end*vdd})
Xwide_drive wide_src wide vdd 0 logic_buffer
Xpreset_drive preset_src preset vdd 0 logic_buffer
Xtrim_drive trim_src trim vdd 0 logic_buffer

.subckt logic_buffer in out vdd vss
Nfirst_n middle in vss vss nmos_lvt l=20n nfin=2 $ logic cell size
Nfirst_p middle in vdd vdd pmos_lvt l=20n nfin=2 $ logic cell size
Nsecond_n out middle vss vss nmos_lvt l=20n nfin=2 $ logic cell size
Nsecond_p out middle vdd vdd pmos_lvt l=20n nfin=2 $ logic cell size
Cw_middle middle vss {wire_cap}
.ends

* stand in for the follower, 200 ohm output
* It tracks mid until tap_time and then holds the tap, with the offset added
* in both cases.
Bfollower follower_out 0 v = time < tap_time ? v(mid) + offset : tap + offset
Rfollower follower_out hold 200

* place the filter with a weak bias on cp
* The bias moves to the tap with the follower, so that it draws no current
* through the preset switches.
Xfilter cp vctrl mid hold wide preset trim vdd 0 filter
Rbias bias cp {bias_resistance}
Vbias bias 0 pwl(0 {vbias} {max(tap_time, 1p)} {vbias} {max(tap_time, 1p)+edge} {tap})
Iac 0 cp dc 0 ac 1
Ipump 0 cp dc {pump_current}

* load cp with the pump output
Vsense_pump cp pump_out 0
Npump_up pump_out vdd vdd vdd pmos_lvt l=20n nfin=4 $ off output cascode of the pump
Npump_down pump_out 0 0 0 nmos_lvt l=20n nfin=4 $ off output cascode of the pump

* load vctrl with ring footers and follower inputs
Vsense_ring vctrl ring_gate 0
Nfooter1 vdd ring_gate 0 0 nmos_slvt l=20n nfin=8 $ one footer per ring stage
Nfooter2 vdd ring_gate 0 0 nmos_slvt l=20n nfin=8 $ one footer per ring stage
Nfooter3 vdd ring_gate 0 0 nmos_slvt l=20n nfin=8 $ one footer per ring stage
Nfollower_n vdd ring_gate tail_n 0 nmos_lvt l=20n nfin=16 $ input pair device sized for offset
Nfollower_p 0 ring_gate tail_p vdd pmos_lvt l=20n nfin=16 $ input pair device sized for offset
Itail_n tail_n 0 5u
Itail_p vdd tail_p 5u

* build ideal networks for comparison
Xideal_lock ideal_lock_cp ideal_lock_v 0 ideal_lock
Rideal_lock bias ideal_lock_cp {bias_resistance}
Iideal_lock 0 ideal_lock_cp dc 0 ac 1
Xideal_wide ideal_wide_cp 0 ideal_wide
Rideal_wide bias ideal_wide_cp {bias_resistance}
Iideal_wide 0 ideal_wide_cp dc 0 ac 1

.subckt ideal_lock cp vctrl vss R=1.0k C1=140p C2=9.2p R3=1.25k C3=3.2p
Rzero cp c1 {R*res_scale}
Czero c1 vss {C1*cap_scale}
Cshunt cp vss {C2*cap_scale}
Rpole cp vctrl {R3*res_scale}
Cpole vctrl vss {C3*cap_scale}
.ends

.subckt ideal_wide cp vss R=1.0k C1=140p C2=9.2p R2a=2.0k
Rzero cp c1 {(R+R2a)*res_scale}
Czero c1 vss {C1/9*cap_scale}
Cshunt cp vss {C2/9*cap_scale}
.ends

.control
set noaskquit

* compare impedance with the ideal networks
echo "filter: impedance from cp to vctrl"
foreach mv 250 350 450
  let bias_level = $mv/1000
  alterparam vbias = $&bias_level
  alterparam wide_start = 0
  reset
  ac lin 1 4e6 4e6
  let lock_error = 100*(vm(vctrl)/vm(ideal_lock_v) - 1)
  let lock_shift = 180/pi*(vp(vctrl) - vp(ideal_lock_v))
  echo "z_lock_error_pct_mv$mv = $&lock_error"
  echo "z_lock_shift_deg_mv$mv = $&lock_shift"
  if $mv = 350
    set lock_error_middle = "$&lock_error"
  end
  ac dec 40 1.33e6 12e6
  let ratio = vm(vctrl)/vm(ideal_lock_v) - 1
  let shift = 180/pi*(vp(vctrl) - vp(ideal_lock_v))
  let band_error = 100*max(vecmax(ratio), -vecmin(ratio))
  let band_shift = max(vecmax(shift), -vecmin(shift))
  echo "z_lock_band_error_pct_mv$mv = $&band_error"
  echo "z_lock_band_shift_deg_mv$mv = $&band_shift"

  alterparam wide_start = 1
  reset
  ac lin 1 12.2e6 12.2e6
  let wide_error = 100*(vm(vctrl)/vm(ideal_wide_cp) - 1)
  let wide_shift = 180/pi*(vp(vctrl) - vp(ideal_wide_cp))
  echo "z_wide_error_pct_mv$mv = $&wide_error"
  echo "z_wide_shift_deg_mv$mv = $&wide_shift"
  ac dec 40 4e6 37e6
  let ratio = vm(vctrl)/vm(ideal_wide_cp) - 1
  let shift = 180/pi*(vp(vctrl) - vp(ideal_wide_cp))
  let band_error = 100*max(vecmax(ratio), -vecmin(ratio))
  let band_shift = max(vecmax(shift), -vecmin(shift))
  echo "z_wide_band_error_pct_mv$mv = $&band_error"
  echo "z_wide_band_shift_deg_mv$mv = $&band_shift"
end

* force cp and read the current the pump must supply
echo "filter: leakage into cp"
alterparam bias_resistance = 1
set lock_worst = 0
set wide_worst = 0
foreach v 0.25 0.35 0.45
  foreach d -3m 0 3m
    alterparam vbias = $v
    alterparam offset = $d
    alterparam wide_start = 0
    reset
    op
    let leak = -1e9*(i(vbias) + i(vsense_pump) + i(vsense_ring))
    set lock_leak = "$&leak"
    if abs(leak) > abs($lock_worst)
      set lock_worst = "$&leak"
    end
    alterparam wide_start = 1
    reset
    op
    let leak = -1e9*(i(vbias) + i(vsense_pump) + i(vsense_ring))
    set wide_leak = "$&leak"
    if abs(leak) > abs($wide_worst)
      set wide_worst = "$&leak"
    end
    echo "leakage at vctrl $v, offset $d: lock $lock_leak nA, wide $wide_leak nA"
  end
end
echo "leak_lock_na = $lock_worst"
echo "leak_wide_na = $wide_worst"
alterparam bias_resistance = 1meg

* switch wide to lock with the follower offset
* Each run starts from the settled wide state and switches at 5 ns. Steps stay
* at 1 ps because longer ones abort on ASAP7 just after a logic edge.
echo "filter: step at the switch to lock"
set step_worst = 0
set peak_worst = 0
foreach v 0.25 0.35 0.45
  foreach d -3m 0 3m
    alterparam vbias = $v
    alterparam offset = $d
    alterparam wide_start = 1
    reset
    tran 1p 50n 0 1p
    let before = v(vctrl)[0]
    let after = v(vctrl)[length(time) - 1]
    let step = 1000*(after - before)
    let peak = 1000*vecmax(abs(v(vctrl) - before))
    echo "step at vctrl $&before V, offset $d: settled $&step mV, peak $&peak mV"
    if abs(step) > abs($step_worst)
      set step_worst = "$&step"
    end
    if peak > $peak_worst
      set peak_worst = "$&peak"
    end
  end
end
echo "switch_step_mv = $step_worst"
echo "switch_peak_mv = $peak_worst"

* preset from lock at 0.45 V to the middle tap
echo "filter: preset"
alterparam vbias = 0.45
alterparam offset = 0
alterparam wide_start = 0
alterparam preset_end = 1
alterparam preset_time = 2n
alterparam tap_time = 2n
reset
tran 1p 102n 0 1p
let last = length(time) - 1
let loop_error = max(abs(v(cp) - v(hold)), abs(v(vctrl) - v(hold)))
let node_error = 1000*max(loop_error, abs(v(xfilter.c1) - v(hold)))
let held_error = max(abs(v(xfilter.zero_held) - v(hold)), abs(v(xfilter.shunt_held) - v(hold)))
let held_error = 1000*max(held_error, abs(v(xfilter.pole_held) - v(hold)))
let start = v(hold)[0]
let tap = v(hold)[last]
let node_error_end = node_error[last]
let held_error_end = held_error[last]
echo "preset moves hold from $&start V to $&tap V"
echo "preset_node_error_mv = $&node_error_end"
echo "preset_held_error_mv = $&held_error_end"

* trim at the middle tap with the pump current both ways
echo "filter: trim"
alterparam wide_start = 0
alterparam preset_end = 0
alterparam trim_start = 1
alterparam tap_time = 0
alterparam bias_resistance = 1g
alterparam pump_current = 20u
reset
op
let up_rise = 1000*(v(vctrl) - v(hold))
let up_c1 = 1000*(v(xfilter.c1) - v(hold))
let scale = v(res_scale_node)
set trim_up = "$&up_rise"
set trim_up_c1 = "$&up_c1"
set trim_scale = "$&scale"
alterparam pump_current = -20u
reset
op
let down_rise = 1000*(v(vctrl) - v(hold))
let down_c1 = 1000*(v(xfilter.c1) - v(hold))
let trim_resistance = ($trim_up - down_rise)/40u/1000
let trim_excess = 100*(trim_resistance/(1.0k*$trim_scale) - 1)
let trim_against_lock = trim_excess - $lock_error_middle
let c1_offset = max(abs($trim_up_c1), abs(down_c1))
echo "trim_up_mv = $trim_up"
echo "trim_down_mv = $&down_rise"
echo "trim_c1_offset_mv = $&c1_offset"
echo "trim_resistance_ohm = $&trim_resistance"
echo "trim_resistance_excess_pct = $&trim_excess"
echo "trim_against_lock_pct = $&trim_against_lock"
.endc
.end
