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

* control voltage through the lock filter impedance
vset set 0 0.35
Rset set vctrl {2.9k*res_scale}
Cset vctrl 0 {4.3p*cap_scale}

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

.control
set wr_singlescale
let codes = 32
let vlist = vector(5)*0.05 + 0.25
let points = codes*5
let ftable = vector(points)*0
let ring_table = vector(points)*0
let buffer_table = vector(points)*0
let duty_table = vector(points)*0
let start_worst = 0
let failures = 0
let half = supply/2
let swing = 0.85*supply
echo "code,vctrl_v,f_ghz,ring_mw,buffer_mw,duty_pct,start_ns" > ring_table.csv

* sweep every band at five control voltages
echo "ring: band sweep, f in GHz at vctrl 0.25 0.30 0.35 0.40 0.45 V"
let code = 0
while code lt codes
  let bit = 0
  while bit lt 5
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter vbit$&bit $&level
    let bit = bit + 1
  end

  * Scale the run with the slowest period expected for this code (slow corner, 0.25 V).
  * Keep the step at 1.5 ps or less, because trap steps of 5 ps collapse to
  * 1e-23 s on the slow bands ("timestep too small" at vctrl).
  let period = 170p*(1 + 0.11*code)
  let tstep = period/150
  if tstep gt 1.5p
    let tstep = 1.5p
  end

  let j = 0
  while j lt 5
    let vnow = vlist[j]
    alter vset $&vnow

    * Start-up from the operating point grows from numerical noise and its time
    * varies, so rerun twice as long, at most twice, until ten periods follow it.
    let tstop = 1n + 12*period
    let attempt = 0
    let done = 0
    while done eq 0
      tran $&tstep $&tstop
      meas tran peak max v(out) > /dev/null
      let start = -1
      if peak gt swing
        meas tran start when v(out)=$&swing rise=1 > /dev/null
      end
      let reached = time[length(time) - 1]
      if (start gt 0) & (reached - start gt 10*period)
        let done = 1
      else
        let attempt = attempt + 1
        if attempt lt 3
          destroy all
          let tstop = 2*tstop
        else
          let done = 1
        end
      end
    end

    let begin = -1
    let finish = -1
    let high = -1
    let low = -1
    let ring_current = 0
    let buffer_current = 0
    if (start gt 0) & (reached - start gt 10*period)
      meas tran begin when v(div)=$&half rise=3 td=start > /dev/null
      meas tran finish when v(div)=$&half rise=9 td=start > /dev/null
      meas tran high when v(dcc)=$&half rise=4 td=start > /dev/null
      meas tran low when v(dcc)=$&half fall=1 td=high > /dev/null
      meas tran ring_current avg i(vdd) from=begin to=finish > /dev/null
      meas tran buffer_current avg i(vbuffer) from=begin to=finish > /dev/null
    end
    let index = code*5 + j
    if (start lt 0) | (finish lt 0) | (low lt 0)
      echo "error: ring did not oscillate at code $&code, vctrl $&vnow V"
      let failures = failures + 1
    else
      let ftable[index] = 6/(finish - begin)
      let ring_table[index] = -ring_current*supply
      let buffer_table[index] = -buffer_current*supply
      let duty_table[index] = (low - high)*ftable[index]
      if start gt start_worst
        let start_worst = start
      end
    end
    let f_ghz = floor(ftable[index]/1e6 + 0.5)/1000
    let ring_mw = floor(ring_table[index]*1e6 + 0.5)/1000
    let buffer_mw = floor(buffer_table[index]*1e6 + 0.5)/1000
    let duty_pct = floor(duty_table[index]*1000 + 0.5)/10
    let start_ns = floor(start*1e12 + 0.5)/1000
    echo "$&code,$&vnow,$&f_ghz,$&ring_mw,$&buffer_mw,$&duty_pct,$&start_ns" >> ring_table.csv
    destroy all
    let j = j + 1
  end

  let row = code*5
  let f0 = floor(ftable[row]/1e6 + 0.5)/1000
  let f1 = floor(ftable[row+1]/1e6 + 0.5)/1000
  let f2 = floor(ftable[row+2]/1e6 + 0.5)/1000
  let f3 = floor(ftable[row+3]/1e6 + 0.5)/1000
  let f4 = floor(ftable[row+4]/1e6 + 0.5)/1000
  echo "band $&code: $&f0 $&f1 $&f2 $&f3 $&f4"
  let code = code + 1
end

* step between adjacent codes and tuning of each band
let step_max = 0
let step_min = 1
let tuning_min = 10
let code = 0
while code lt codes
  let row = code*5
  let tuning = ftable[row+4]/ftable[row] - 1
  if tuning lt tuning_min
    let tuning_min = tuning
  end
  if code lt codes - 1
    let j = 0
    while j lt 5
      let step = ftable[row+j]/ftable[row+5+j] - 1
      if step gt step_max
        let step_max = step
      end
      if step lt step_min
        let step_min = step
      end
      let j = j + 1
    end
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
alter vset $&vtop
let f_top_ghz = 0
tran 1p 4n
let begin = -1
let finish = -1
meas tran begin when v(div)=$&half rise=6 > /dev/null
meas tran finish when v(div)=$&half rise=16 > /dev/null
if finish lt 0
  echo "error: no oscillation at the top of the range"
  let failures = failures + 1
end
let f_top_ghz = 10/(finish - begin)/1e9
destroy all

* drift of the 7 GHz band at vctrl 0.35 V over temperature and supply
echo "ring: drift of band $&drift_band at vctrl 0.35 V"
let bit = 0
while bit lt 5
  let level = supply*(floor(drift_band/2^bit) - 2*floor(drift_band/2^(bit+1)))
  alter vbit$&bit $&level
  let bit = bit + 1
end
alter vset 0.35
let f_nominal = ftable[drift_band*5 + 2]
let period = 170p*(1 + 0.11*drift_band)
let tstep = period/150
if tstep gt 1.5p
  let tstep = 1.5p
end
let tstop = 2n + 18*period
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
  let level_swing = 0.85*level_supply
  let level_half = level_supply/2

  tran $&tstep $&tstop
  let start = -1
  let begin = -1
  let finish = -1
  meas tran start when v(out)=$&level_swing rise=1 > /dev/null
  meas tran begin when v(div)=$&level_half rise=3 td=start > /dev/null
  meas tran finish when v(div)=$&level_half rise=9 td=start > /dev/null
  if finish lt 0
    echo "error: no oscillation in drift case $&case"
    let failures = failures + 1
  end
  let drift[case] = 100*(6/(finish - begin)/f_nominal - 1)
  destroy all
  let case = case + 1
end

* figures
let f_low_ghz = ftable[codes*5 - 5]/1e9
let f_high_ghz = ftable[4]/1e9
let step_max_pct = 100*step_max
let step_min_pct = 100*step_min
let tuning_min_pct = 100*tuning_min
let band_margin = tuning_min/(2*step_max)
let cover_at_ghz = cover_at/1e9
let start_max_ns = start_worst*1e9
let duty_min_pct = 100*vecmin(duty_table)
let duty_max_pct = 100*vecmax(duty_table)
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
echo "step_min_pct = $&step_min_pct"
echo "tuning_min_pct = $&tuning_min_pct"
echo "band_margin = $&band_margin"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "start_max_ns = $&start_max_ns"
echo "drift_band = $&drift_band"
echo "drift_cold_pct = $&drift_cold_pct"
echo "drift_hot_pct = $&drift_hot_pct"
echo "drift_supply_low_pct = $&drift_supply_low_pct"
echo "drift_supply_high_pct = $&drift_supply_high_pct"
echo "failures = $&failures"
.endc
.end
