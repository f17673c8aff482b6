* ring oscillator bench
* cells: ring buffer
.include header.spice
.include cells.spice
.option method=trap
.csparam supply={vdd}

* supplies
vdd vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vload vdd_load 0 {vdd}

* control voltage, stepped through each band's run
vset vctrl 0 pwl(0 0.35 1 0.35)
Cw_vctrl vctrl 0 {wire_cap}

* band bits through a source resistance
vbit0 level0 0 0
vbit1 level1 0 0
vbit2 level2 0 0
vbit3 level3 0 0
vbit4 level4 0 0
Rbit0 level0 b0 {2k*res_scale}
Rbit1 level1 b1 {2k*res_scale}
Rbit2 level2 b2 {2k*res_scale}
Rbit3 level3 b3 {2k*res_scale}
Rbit4 level4 b4 {2k*res_scale}
Cw_b0 b0 0 {wire_cap}
Cw_b1 b1 0 {wire_cap}
Cw_b2 b2 0 {wire_cap}
Cw_b3 b3 0 {wire_cap}
Cw_b4 b4 0 {wire_cap}
Cw_level0 level0 0 {wire_cap}
Cw_level1 level1 0 {wire_cap}
Cw_level2 level2 0 {wire_cap}
Cw_level3 level3 0 {wire_cap}
Cw_level4 level4 0 {wire_cap}

* oscillator and buffer
Xring vctrl b0 b1 b2 b3 b4 out vdd 0 ring
Xbuffer out div dcc vdd_buffer 0 buffer
Cw_out out 0 {wire_cap}
Cw_div div 0 {wire_cap}
Cw_dcc dcc 0 {wire_cap}

* prescaler clock input
Cdiv div 0 {1f*cap_scale}
Nclock_p clock div vdd_load vdd_load pmos_lvt l=20n nfin=4 $ like a TSPC clock input
Nclock_n clock div 0 0 nmos_lvt l=20n nfin=3 $ like a TSPC clock input
Cw_clock clock 0 {wire_cap}

* corrector input
Cdcc dcc 0 {2f*cap_scale}

* The stages are alike, so a run without noise can stay at the operating
* point. Every run starts from zero with node 1 at the supply.
.ic v(xring.node1)={vdd}

.control
set wr_singlescale
let codes = 32
let vlist = vector(5)*0.05 + 0.25
let points = codes*5
let ftable = vector(points)*0
let ring_table = vector(points)*0
let buffer_table = vector(points)*0
let duty_table = vector(points)*0
let failures = 0
let half = supply/2
let periods = 6
echo "code,vctrl_v,f_ghz,ring_mw,buffer_mw,duty_pct" > ring_table.csv

* Step vctrl through the five levels in one run a band. Each segment drops
* the edges of the start or of the step, then averages six periods. Segments
* are timed from the band before, and a run that falls short is repeated
* twice as long.
echo "ring: band sweep, f in GHz at vctrl 0.25 0.30 0.35 0.40 0.45 V"
let estimate = vector(5)*0 + 200p
let first = vector(5)*0
let last = vector(5)*0
let code = 0
while code lt codes
  let bit = 0
  while bit lt 5
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter vbit$&bit $&level
    let bit = bit + 1
  end

  let attempt = 0
  let done = 0
  while done eq 0
    let stop0 = 50p + 12*estimate[0]
    let start1 = stop0 + 10p
    let stop1 = start1 + 10*estimate[1]
    let start2 = stop1 + 10p
    let stop2 = start2 + 10*estimate[2]
    let start3 = stop2 + 10p
    let stop3 = start3 + 10*estimate[3]
    let start4 = stop3 + 10p
    let stop4 = start4 + 10*estimate[4]
    alter @vset[pwl] = [ 0 0.25 $&stop0 0.25 $&start1 0.30 $&stop1 0.30 $&start2 0.35 $&stop2 0.35 $&start3 0.40 $&stop3 0.40 $&start4 0.45 $&stop4 0.45 ]
    tran 1p $&stop4 0 1.25p uic

    * measure each segment, from zero if a measurement fails
    let begin = vector(5)*0
    let begin[1] = start1
    let begin[2] = start2
    let begin[3] = start3
    let begin[4] = start4
    let valid = 1
    let j = 0
    while j lt 5
      let skip = 2
      if j eq 0
        let skip = 4
      end
      let from_edge = skip + 1
      let to_edge = skip + 1 + periods
      let delay = begin[j]
      let edge_a = 0
      let edge_b = 0
      meas tran edge_a when v(div)=$&half rise=$&from_edge td=$&delay > /dev/null
      meas tran edge_b when v(div)=$&half rise=$&to_edge td=$&delay > /dev/null
      let first[j] = edge_a
      let last[j] = edge_b
      if edge_b le edge_a
        let valid = 0
      end
      let j = j + 1
    end
    if valid
      let done = 1
    else
      let attempt = attempt + 1
      if attempt lt 3
        let estimate = 2*estimate
        destroy all
      else
        let done = 1
      end
    end
  end

  let j = 0
  while j lt 5
    let index = code*5 + j
    let vnow = vlist[j]
    let edge_a = first[j]
    let edge_b = last[j]
    if valid
      let ring_current = 0
      let buffer_current = 0
      let high = -1
      let low = -1
      meas tran ring_current avg i(vdd) from=$&edge_a to=$&edge_b > /dev/null
      meas tran buffer_current avg i(vbuffer) from=$&edge_a to=$&edge_b > /dev/null
      meas tran high when v(dcc)=$&half rise=1 td=$&edge_a > /dev/null
      if high gt 0
        meas tran low when v(dcc)=$&half fall=1 td=$&high > /dev/null
      end
      let ftable[index] = periods/(edge_b - edge_a)
      let ring_table[index] = -ring_current*supply
      let buffer_table[index] = -buffer_current*supply
      let duty_table[index] = (low - high)*ftable[index]
      let estimate[j] = (edge_b - edge_a)/periods
    else
      echo "error: ring did not oscillate at code $&code, vctrl $&vnow V"
      let failures = failures + 1
    end
    let f_ghz = floor(ftable[index]/1e6 + 0.5)/1000
    let ring_mw = floor(ring_table[index]*1e6 + 0.5)/1000
    let buffer_mw = floor(buffer_table[index]*1e6 + 0.5)/1000
    let duty_pct = floor(duty_table[index]*1000 + 0.5)/10
    echo "$&code,$&vnow,$&f_ghz,$&ring_mw,$&buffer_mw,$&duty_pct" >> ring_table.csv
    let j = j + 1
  end
  destroy all

  * the next code is slower by at most a unit step
  let estimate = estimate*1.07
  let row = code*5
  let f0 = floor(ftable[row]/1e6 + 0.5)/1000
  let f1 = floor(ftable[row+1]/1e6 + 0.5)/1000
  let f2 = floor(ftable[row+2]/1e6 + 0.5)/1000
  let f3 = floor(ftable[row+3]/1e6 + 0.5)/1000
  let f4 = floor(ftable[row+4]/1e6 + 0.5)/1000
  echo "band $&code: $&f0 $&f1 $&f2 $&f3 $&f4"
  let code = code + 1
end

* largest step between adjacent codes within 3.5 to 7.0 GHz
let step_max = 0
let code = 0
while code lt codes - 1
  let row = code*5
  let j = 0
  while j lt 5
    if (ftable[row+5+j] le 7.0e9) & (ftable[row+j] ge 3.5e9)
      let step = ftable[row+j]/ftable[row+5+j] - 1
      if step gt step_max
        let step_max = step
      end
    end
    let j = j + 1
  end
  let code = code + 1
end

* Count the bands that reach each frequency from 3.5 to 7.0 GHz, probed at both
* range ends and just outside every band end, where the count can change.
let probes = vector(2*codes + 2)*0
let code = 0
while code lt codes
  let probes[2*code] = ftable[code*5 + 4]*(1 + 1e-6)
  let probes[2*code + 1] = ftable[code*5]*(1 - 1e-6)
  let code = code + 1
end
let probes[2*codes] = 3.5e9
let probes[2*codes + 1] = 7.0e9
let cover = codes
let cover_at = 0
let p = 0
while p lt 2*codes + 2
  let probe = probes[p]
  if (probe ge 3.5e9) & (probe le 7.0e9)
    let count = 0
    let code = 0
    while code lt codes
      if (ftable[code*5] le probe) & (ftable[code*5 + 4] ge probe)
        let count = count + 1
      end
      let code = code + 1
    end
    if count lt cover
      let cover = count
      let cover_at = probe
    end
  end
  let p = p + 1
end

* Tuning room from the search taps, worst over the bands a search can end
* on: those within a band step of 3.5 to 7.0 GHz at the tap. The curve is
* interpolated in ln f between the five points.
compose taps values 0.3325 0.35 0.3675
let room_up = vector(3)*0 + 10
let room_down = vector(3)*0 + 10
let slope_min = 10
let slope_max = 0
let served = 0
let code = 0
while code lt codes
  let row = code*5
  let secant = (ln(ftable[row+4]) - ln(ftable[row]))/4
  let i = 0
  while i lt 3
    let tap = taps[i]
    let j = floor((tap - 0.25)/0.05 + 1e-9)
    let fraction = (tap - vlist[j])/0.05
    let f_tap = exp(ln(ftable[row+j]) + fraction*(ln(ftable[row+j+1]) - ln(ftable[row+j])))
    if (f_tap ge 3.5e9/1.07) & (f_tap le 7.0e9*1.07)
      let up = ftable[row+4]/f_tap - 1
      let down = f_tap/ftable[row] - 1
      if up lt room_up[i]
        let room_up[i] = up
      end
      if down lt room_down[i]
        let room_down[i] = down
      end
      if i eq 1
        let served = served + 1
        let j = 0
        while j lt 4
          let local = (ln(ftable[row+j+1]) - ln(ftable[row+j]))/secant
          if local lt slope_min
            let slope_min = local
          end
          if local gt slope_max
            let slope_max = local
          end
          let j = j + 1
        end
      end
    end
    let i = i + 1
  end
  let code = code + 1
end

* local gain where the loop locks at 7 and 5.25 GHz
foreach target 7e9 5.25e9
  let goal = $target
  if goal gt 6e9
    set name = high
  else
    set name = mid
  end
  let best = 0
  let code = 1
  while code lt codes
    if abs(ftable[code*5 + 2] - goal) lt abs(ftable[best*5 + 2] - goal)
      let best = code
    end
    let code = code + 1
  end
  let row = best*5
  let segment = -1
  let j = 0
  while j lt 4
    if (ftable[row+j] le goal) & (ftable[row+j+1] ge goal)
      let segment = j
    end
    let j = j + 1
  end
  if segment lt 0
    echo "error: band $&best does not reach $target Hz"
    let failures = failures + 1
  else
    let fraction = (goal - ftable[row+segment])/(ftable[row+segment+1] - ftable[row+segment])
    let lock_v = vlist[segment] + 0.05*fraction
    let kv = (ftable[row+segment+1] - ftable[row+segment])/0.05
    let secant = (ftable[row+4] - ftable[row])/0.2
    let ring_mw = 1e3*(ring_table[row+segment] + fraction*(ring_table[row+segment+1] - ring_table[row+segment]))
    let buffer_mw = 1e3*(buffer_table[row+segment] + fraction*(buffer_table[row+segment+1] - buffer_table[row+segment]))
    let kv_ghz_per_v = kv/1e9
    let kv_over_f = kv/goal
    let kv_ratio = kv/secant
    echo "band_$name = $&best"
    echo "lock_v_$name = $&lock_v"
    echo "kv_ghz_per_v_$name = $&kv_ghz_per_v"
    echo "kv_over_f_$name = $&kv_over_f"
    echo "kv_ratio_$name = $&kv_ratio"
    echo "ring_mw_$name = $&ring_mw"
    echo "buffer_mw_$name = $&buffer_mw"
  end
  if goal gt 6e9
    let drift_band = best
  end
end

* code 0 at the pump's upper limit
echo "ring: code 0 at vctrl = vdd - 0.2 V"
let bit = 0
while bit lt 5
  alter vbit$&bit 0
  let bit = bit + 1
end
let vtop = supply - 0.2
alter @vset[pwl] = [ 0 $&vtop 1 $&vtop ]
let begin = -1
let finish = -1
let f_top_ghz = 0
let tstop = 100p + 20/ftable[4]
tran 1p $&tstop 0 1.25p uic
meas tran begin when v(div)=$&half rise=6 > /dev/null
meas tran finish when v(div)=$&half rise=16 > /dev/null
if finish le begin
  echo "error: no oscillation at the top of the range"
  let failures = failures + 1
end
let f_top_ghz = 10/(finish - begin)/1e9
destroy all

* drift of the 7 GHz band at vctrl 0.35 V over temperature and supply
echo "ring: drift of band $&drift_band at vctrl 0.35 V"
alter @vset[pwl] = [ 0 0.35 1 0.35 ]
let f_nominal = ftable[drift_band*5 + 2]
let period = 1/f_nominal
let tstop = 50p + 16*period
let drift = vector(4)*0

* Run both supply cases first, at the temperature of the corner.
let case = 0
while case lt 4
  let level_supply = supply
  if case eq 0
    let level_supply = 0.665
  end
  if case eq 1
    let level_supply = 0.735
  end
  if case eq 2
    option temp=-40
  end
  if case eq 3
    option temp=125
  end
  alter vdd $&level_supply
  alter vbuffer $&level_supply
  alter vload $&level_supply
  let bit = 0
  while bit lt 5
    let level = level_supply*(floor(drift_band/2^bit) - 2*floor(drift_band/2^(bit+1)))
    alter vbit$&bit $&level
    let bit = bit + 1
  end
  let level_half = level_supply/2

  tran 1p $&tstop 0 1.25p uic
  let begin = -1
  let finish = -1
  meas tran begin when v(div)=$&level_half rise=5 > /dev/null
  meas tran finish when v(div)=$&level_half rise=11 > /dev/null
  if finish le begin
    echo "error: no oscillation in drift case $&case"
    let failures = failures + 1
  end
  let drift[case] = 100*(periods/(finish - begin)/f_nominal - 1)
  destroy all
  let case = case + 1
end

* figures
let f_low_ghz = ftable[codes*5 - 5]/1e9
let f_high_ghz = ftable[4]/1e9
let step_max_pct = 100*step_max
let cover_at_ghz = cover_at/1e9
let duty_min_pct = 100*vecmin(duty_table)
let duty_max_pct = 100*vecmax(duty_table)
let room_up_3325_pct = 100*room_up[0]
let room_up_3500_pct = 100*room_up[1]
let room_up_3675_pct = 100*room_up[2]
let room_down_3325_pct = 100*room_down[0]
let room_down_3500_pct = 100*room_down[1]
let room_down_3675_pct = 100*room_down[2]
let drift_supply_low_pct = drift[0]
let drift_supply_high_pct = drift[1]
let drift_cold_pct = drift[2]
let drift_hot_pct = drift[3]
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "f_top_ghz = $&f_top_ghz"
echo "cover = $&cover"
echo "cover_at_ghz = $&cover_at_ghz"
echo "step_max_pct = $&step_max_pct"
echo "served_bands = $&served"
echo "room_up_3325_pct = $&room_up_3325_pct"
echo "room_up_3500_pct = $&room_up_3500_pct"
echo "room_up_3675_pct = $&room_up_3675_pct"
echo "room_down_3325_pct = $&room_down_3325_pct"
echo "room_down_3500_pct = $&room_down_3500_pct"
echo "room_down_3675_pct = $&room_down_3675_pct"
echo "ln_slope_min = $&slope_min"
echo "ln_slope_max = $&slope_max"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "drift_band = $&drift_band"
echo "drift_cold_pct = $&drift_cold_pct"
echo "drift_hot_pct = $&drift_hot_pct"
echo "drift_supply_low_pct = $&drift_supply_low_pct"
echo "drift_supply_high_pct = $&drift_supply_high_pct"
echo "failures = $&failures"
.endc
.end
