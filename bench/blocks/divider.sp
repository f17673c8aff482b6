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
Nload_p fb_load fb bench_vdd bench_vdd pmos_lvt l=20n nfin=2
Nload_n fb_load fb 0 0 nmos_lvt l=20n nfin=2

.save v(fb) i(vdd)
.csparam supply={vdd}

.control
* The divider's dynamic nodes leave too little conductance for the standard
* operating-point methods at tt and fast, so ngspice's transient fallback is
* set to 1 ps steps. Its default 100 ns step fails on these nodes.
optran 1 1 1 1p 10n 0

* design top frequency of the ring at this corner
if supply < 0.68
  let target = 13e9
else
  if supply > 0.72
    let target = 24e9
  else
    let target = 17e9
  end
end
let half = supply/2
let low = 2e9
let nominal = 7e9
let search_steps = 6
let lower = target
let upper = 2*target
let errors = 0
let power_uw = -1
let step = 0
let run_errors = 0
let edge_time = -1
let first_edge = -1
let last_edge = -1
let previous = -1
let edges = 0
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

* step 0 checks the fixed points, steps 1 on bisect above the last good frequency
while step <= search_steps
  let step_errors = 0
  if step = 0
    let skip = 2
    let want = 8
    let count = 3
  else
    let skip = 2
    let want = 6
    let count = 1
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
      let frequency = (lower + upper)/2
    end
    let period = 1/frequency
    let width = period/2 - 10p
    let maximum_step = period/50
    if maximum_step > 5p
      let maximum_step = 5p
    end

    foreach ratio 14 15 21 27 28
      * start every run from its own operating point
      reset
      alter @vclock[pulse] = [ 0 $&supply 0 10p 10p $&width $&period ]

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

      * check every period between fb rising edges
      let k = 1
      let previous = -1
      let edges = 0
      let wrong = 0
      let checked = 0
      let first_right = 0
      let first_edge = -1
      let last_edge = -1
      while k <= skip + want + 3
        let edge_time = -1
        meas tran edge_time when v(fb)=$&half rise=$&k
        if edge_time > 0
          let edges = edges + 1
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

  * move the search bounds
  if step = 0
    if step_errors > 0
      let lower = low
      let upper = target
    end
  else
    if step_errors = 0
      let lower = frequency
    else
      let upper = frequency
    end
  end
  let step = step + 1
end

let f_max_ghz = lower/1e9
let f_fail_ghz = upper/1e9
let target_ghz = target/1e9
echo "divider_errors = $&errors"
echo "target_ghz = $&target_ghz"
echo "f_max_ghz = $&f_max_ghz"
echo "f_fail_ghz = $&f_fail_ghz"
echo "power_uw = $&power_uw"
.endc
.end
