* divider testbench
* cells: prescaler counter
.include header.spice
.include cells.spice
.option method=trap

* block supply, and a separate supply for the bench drivers
vdd vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* clock through an inverter pair sized like the buffer output stage
vclock clock_source 0 pulse(0 {vdd} 0 10p 10p 60p 140p)
Nclock_first_p clock_mid clock_source bench_vdd bench_vdd pmos_lvt l=20n nfin=4
Nclock_first_n clock_mid clock_source 0 0 nmos_lvt l=20n nfin=3
Nclock_second_p clock clock_mid bench_vdd bench_vdd pmos_lvt l=20n nfin=4
Nclock_second_n clock clock_mid 0 0 nmos_lvt l=20n nfin=3

* ratio bits from the logic, through its output resistance
vp0 p0_source 0 0
vp1 p1_source 0 0
vp2 p2_source 0 0
vp3 p3_source 0 0
vs0 s0_source 0 0
Rp0 p0_source p0 2k
Rp1 p1_source p1 2k
Rp2 p2_source p2 2k
Rp3 p3_source p3 2k
Rs0 s0_source s0 2k

xprescaler clock mc prescaled vdd 0 prescaler
xcounter prescaled p0 p1 p2 p3 s0 mc fb vdd 0 counter

* PFD input as the load
Cfb fb 0 1f
Nload_p fb_load fb bench_vdd bench_vdd pmos_slvt l=20n nfin=3
Nload_n fb_load fb 0 0 nmos_slvt l=20n nfin=3

.save v(fb) i(vdd)
.csparam supply={vdd}

.control
* Give the transient operating-point fallback 1 ps steps. On the divider's
* dynamic nodes the standard methods fail at tt and fast, and so does the
* fallback with its default 100 ns step.
optran 1 1 1 1p 2n 0

* Check above the ring's top with vctrl where the pump stops rising: 9.65,
* 12.92 and 16.68 GHz at slow, tt and fast (vco bench, schematic).
if supply < 0.68
  let target = 13e9
else
  if supply > 0.72
    let target = 24e9
  else
    let target = 17e9
  end
end
* Create the loop vectors before the first run. They then live in the constant
* plot and keep their values from one run to the next.
let half = supply/2
let low = 2e9
let nominal = 7e9
let search_steps = 7
let lower = target
let upper = 3*target
let upper_tested = 0
let edge = 10p
let errors = 0
let power_uw = -1
let step = 0
let edge_time = -1
let first_edge = -1
let last_edge = -1
let previous = -1
let wrong = 0
let first_right = 0
let checked = 0
let skip = 2
let want = 8
let measured = 0
let frequency = 0
let count = 0
let k = 0
let cycles = 0
let charge = 0
let level = 0
let rises = 0
let samples = 0

* check the fixed points, then search above the last good frequency
while step <= search_steps
  let step_errors = 0
  if step = 0
    let skip = 2
    let want = 8
    let count = 3
    set ratio_list = ( 14 15 21 27 28 )
  else
    let skip = 1
    let want = 6
    let count = 1
    * keep three ratios that set s0, p0 and p3 both ways
    set ratio_list = ( 15 27 28 )
  end
  let point = 0
  while point < count
    if step = 0
      if point = 0
        let frequency = low
      end
      if point = 1
        let frequency = nominal
      end
      if point = 2
        let frequency = target
      end
    else
      if upper_tested = 0
        let frequency = upper
      else
        let frequency = (lower + upper)/2
      end
    end
    let period = 1/frequency
    let edge = period/5
    if edge > 10p
      let edge = 10p
    end
    let width = period/2 - edge
    * Cap the step at 2 ps. Longer steps abort at clock edges on this kit.
    let maximum_step = period/50
    if maximum_step > 2p
      let maximum_step = 2p
    end

    foreach ratio $ratio_list
      * Reset before every run. A run that starts from the state of the last
      * one can abort at its first clock edges.
      reset
      alter @vclock[pulse] = [ 0 $&supply 0 $&edge $&edge $&width $&period ]

      * set the bits of P and S
      let p_value = floor($ratio/2)
      let bit = $ratio - 2*p_value
      let level = bit*supply
      alter @vs0[dc] = $&level
      let bit = p_value - 2*floor(p_value/2)
      let level = bit*supply
      alter @vp0[dc] = $&level
      let bit = floor(p_value/2) - 2*floor(p_value/4)
      let level = bit*supply
      alter @vp1[dc] = $&level
      let bit = floor(p_value/4) - 2*floor(p_value/8)
      let level = bit*supply
      alter @vp2[dc] = $&level
      let bit = floor(p_value/8) - 2*floor(p_value/16)
      let level = bit*supply
      alter @vp3[dc] = $&level

      * run long enough for the first edge, the skipped periods and the checked ones
      let stop = ((skip + want + 2.5)*$ratio + 20)*period
      tran 1p $&stop 0 $&maximum_step

      * count rising fb edges first, so that no meas runs past the last one
      let above = v(fb) gt half
      let samples = length(above)
      let later = above[1,samples-1]
      let earlier = above[0,samples-2]
      let rises = mean((later - earlier) gt 0)*(samples - 1)
      if rises > skip + want + 3
        let rises = skip + want + 3
      end

      * check every period between fb rising edges
      let k = 1
      let previous = -1
            let wrong = 0
      let checked = 0
      let first_right = 0
      let first_edge = -1
      let last_edge = -1
      while k < rises + 0.5
        let edge_time = -1
        meas tran edge_time when v(fb)=$&half rise=$&k
        if edge_time > 0
          if previous > 0
            let cycles = (edge_time - previous)*frequency
            if abs(cycles - $ratio) > 0.5
              let first_right = 0
              if k > skip + 1
                let wrong = wrong + 1
              end
            else
              if first_right = 0
                let first_right = k - 1
              end
            end
            if k > skip + 1
              let checked = checked + 1
              if first_edge < 0
                let first_edge = previous
              end
              let last_edge = edge_time
            end
          end
          let previous = edge_time
        end
        let k = k + 1
      end

      * count missing periods as wrong
      if checked < want
        let wrong = wrong + want - checked
      end
      let measured = 0
      if checked > 0
        let measured = (last_edge - first_edge)*frequency/checked
      end
      let step_errors = step_errors + wrong
      if step = 0
        let errors = errors + wrong
        echo "check: f_ghz = $&frequency ratio $ratio periods $&checked wrong $&wrong measured $&measured first right period $&first_right"
        if frequency = nominal
          if $ratio = 21
            meas tran charge integ i(vdd) from=$&first_edge to=$&last_edge
            let power_uw = -charge*supply/(last_edge - first_edge)*1e6
          end
        end
      else
        echo "search: f_ghz = $&frequency ratio $ratio periods $&checked wrong $&wrong"
      end
    end
    let point = point + 1
  end

  * move the search bounds, trying the ceiling first
  if step = 0
    if step_errors > 0
      let lower = low
      let upper = target
      let upper_tested = 1
    end
  else
    if step_errors = 0
      let lower = frequency
      if upper_tested = 0
        let step = search_steps
      end
    else
      let upper = frequency
    end
    let upper_tested = 1
  end
  let step = step + 1
end

let f_max_ghz = lower/1e9
let f_fail_ghz = upper/1e9
if lower = upper
  echo "search: every ratio divides at the ceiling, so the limit lies above it"
  let f_fail_ghz = 0
end
let target_ghz = target/1e9
echo "divider_errors = $&errors"
echo "target_ghz = $&target_ghz"
echo "f_max_ghz = $&f_max_ghz"
echo "f_fail_ghz = $&f_fail_ghz"
echo "power_uw = $&power_uw"
.endc
.end
