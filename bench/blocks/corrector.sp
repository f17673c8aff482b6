* duty-cycle corrector bench
* cells: corrector
.include header.spice
.include cells.spice

.param period=285.714p first=0.4 second=0.6 edge=10p
* step on a whole period, or the stacked edges part and the source duty drifts
.param switch={floor(130n/period + 0.5)*period}
.param vstep={vdd*(2*(second > first) - 1)}
.param lower={min(first, second)}
.param span={abs(second - first)}

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
Ibias vdd icorr 10u

* duty step from two stacked pulses
vbase base 0 pulse(0 {vdd} 0 {edge} {edge} {first*period-edge} {period})
vextra source base pulse(0 {vstep} {switch+lower*period} {edge} {edge} {span*period-edge} {period})
Rsource source gate {1k*res_scale}

* buffer last stage
Ndriveinp drive gate vdrive vdrive pmos_lvt l=20n nfin=4 $ 4 fins: like the buffer output stage
Ndriveinn drive gate 0 0 nmos_lvt l=20n nfin=3 $ 3 fins: like the buffer output stage
Ndriveoutp clock drive vdrive vdrive pmos_lvt l=20n nfin=4 $ 4 fins: like the buffer output stage
Ndriveoutn clock drive 0 0 nmos_lvt l=20n nfin=3 $ 3 fins: like the buffer output stage
Cw_gate gate 0 {wire_cap}
Cw_drive drive 0 {wire_cap}
Cw_clock clock 0 {wire_cap}

* corrector and spine
Xcorrector clock spine icorr vdd 0 corrector
Cspine spine 0 {20f*cap_scale}
Cw_spine spine 0 {wire_cap}

* expose cap_scale to the control block
vscale scale 0 {cap_scale}

.option method=trap
.control
* share of a grid step above mid-supply, from its two end samples
define above(lo, hi) ((lo ge 0)*(hi ge 0) + ((lo ge 0) ne (hi ge 0))*(lo + hi + abs(lo - hi))/2/(abs(lo - hi) + 1e-12))

* Vectors made by let belong to the current plot, so the running figures stay
* in the const plot and every case destroys its own plots.
compose periods values 285.714p 285.714p 142.857p 142.857p
compose firsts values 0.4 0.6 0.4 0.6
let worst_error = 0
let worst_settle = 0
let worst_check = 0
let worst_power = 0
let spine_power = 0
let case = 0
while case lt length(periods)
  * set up the case
  let period = periods[case]
  let first = firsts[case]
  let second = 1 - first
  alterparam period = $&period
  alterparam first = $&first
  alterparam second = $&second
  reset
  if period gt 200p
    set band = "3g5"
  else
    set band = "7g0"
  end
  let percent_first = first*100
  let percent_second = second*100
  set before = "{$band}_in{$&percent_first}"
  set after = "{$band}_in{$&percent_second}"
  echo "corrector bench: {$band} GHz, input duty {$&percent_first} then {$&percent_second} percent"

  * run 130 ns from power-up, then 130 ns after the duty step
  tran 0.2p 260n 0 1p
  linearize v(vdd) v(scale) v(spine) v(clock) v(source) i(vdd)
  let supply = v(vdd)[0]
  let load_power = 1e6*(20f*v(scale)[0])*supply*supply/period
  let samples = length(time)
  let grid = time[1] - time[0]
  let penultimate = samples - 2
  let last = samples - 1

  * interpolate the mid-supply crossings
  let spine_swing = v(spine) - supply/2
  let clock_swing = v(clock) - supply/2
  let source_swing = v(source) - supply/2
  let spine_high = above(spine_swing[0,$&penultimate], spine_swing[1,$&last])
  let clock_high = above(clock_swing[0,$&penultimate], clock_swing[1,$&last])
  let source_high = above(source_swing[0,$&penultimate], source_swing[1,$&last])

  * average the last 30 ns of each half
  let tail_steps = floor(30n/grid + 0.5)
  let switch_step = floor(130n/grid + 0.5)
  let start_first = switch_step - tail_steps
  let end_first = switch_step - 1
  let start_second = penultimate - tail_steps
  let duty_first = 100*mean(spine_high[$&start_first,$&end_first])
  let duty_second = 100*mean(spine_high[$&start_second,$&penultimate])
  let clock_first = 100*mean(clock_high[$&start_first,$&end_first])
  let clock_second = 100*mean(clock_high[$&start_second,$&penultimate])
  let source_first = 100*mean(source_high[$&start_first,$&end_first])
  let source_second = 100*mean(source_high[$&start_second,$&penultimate])
  let power = -1e6*supply*mean(i(vdd)[$&start_second,$&penultimate])

  * find the last 2 ns window more than 0.5 % off the settled duty
  let window_steps = floor(2n/grid + 0.5)
  let settle_first = 0
  let settle_second = 0
  let start = 0
  while start + window_steps le switch_step
    let stop = start + window_steps - 1
    let duty = 100*mean(spine_high[$&start,$&stop])
    if abs(duty - duty_first) gt 0.5
      let settle_first = (stop + 1)*grid*1e9
    end
    let start = start + window_steps
  end
  let start = switch_step
  while start + window_steps le penultimate
    let stop = start + window_steps - 1
    let duty = 100*mean(spine_high[$&start,$&stop])
    if abs(duty - duty_second) gt 0.5
      let settle_second = (stop + 1)*grid*1e9 - 130
    end
    let start = start + window_steps
  end

  * report the case
  echo "duty_{$before}_powerup_pct = {$&duty_first}"
  echo "duty_{$after}_step_pct = {$&duty_second}"
  echo "settle_{$before}_powerup_ns = {$&settle_first}"
  echo "settle_{$after}_step_ns = {$&settle_second}"
  echo "input_{$before}_pct = {$&clock_first}"
  echo "input_{$after}_pct = {$&clock_second}"
  echo "power_{$after}_uw = {$&power}"

  * carry the worst figures back to the constant plot
  let case_error = max(abs(duty_first - 50), abs(duty_second - 50))
  let case_settle = max(settle_first, settle_second)
  let case_check = max(abs(source_first - percent_first), abs(source_second - percent_second))
  let case_power = power*(period lt 200p)
  let case_spine = load_power*(period lt 200p)
  set case_error = "$&case_error"
  set case_settle = "$&case_settle"
  set case_check = "$&case_check"
  set case_power = "$&case_power"
  set case_spine = "$&case_spine"
  setplot const
  let worst_error = max(worst_error, $case_error)
  let worst_settle = max(worst_settle, $case_settle)
  let worst_check = max(worst_check, $case_check)
  let worst_power = max(worst_power, $case_power)
  let spine_power = max(spine_power, $case_spine)
  destroy all
  let case = case + 1
end

* refuse the run if the known source duty is not read back
if worst_check gt 0.05
  echo "error: source duty read back {$&worst_check} % off"
end

* report the worst case
echo "source_check_error_pct = {$&worst_check}"
echo "duty_error_pct = {$&worst_error}"
echo "settle_ns = {$&worst_settle}"
echo "power_7g0_uw = {$&worst_power}"
echo "spine_cv2f_7g0_uw = {$&spine_power}"
.endc
.end
