* phase detector and pump bench
* cells: pfd pump
.include header.spice
.include cells.spice

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 10u

* ref and fb through 2 kOhm, 250 MHz
vrefsrc refs 0 pulse(0 {vdd} 9n 15p 15p 1.985n 4n)
vfbsrc fbs 0 pulse(0 {vdd} 9n 15p 15p 1.985n 4n)
rref refs ref 2k
rfb fbs fb 2k

* mode changes 50 ps after falling ref edges, 01 00 10 11, first ref edge at 9 ns
vm0 m0s 0 pwl(0 {vdd} 23.05n {vdd} 23.07n 0 39.05n 0 39.07n {vdd})
vm1 m1s 0 pwl(0 0 31.05n 0 31.07n {vdd})
rm0 m0s m0 1k
rm1 m1s m1 1k

* DAC code
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k

* Hold cp through a filter-sized capacitor and read the pump current in series.
* A capacitor straight across the ideal source rings with trap from step to step.
vcp cps 0 0.35
rcp cps cpf 100
ccp cpf 0 4p
vam cpf cp 0

xpfd ref fb m0 m1 up upb dn dnb near vdd 0 pfd
xpump up upb dn dnb 0 d0 d1 d2 d3 d4 iref cp vdd 0 pump

.option method=trap
* Start every transient from zero and let the bias settle for the first 8 ns,
* since a DC operating point of the kit models can stop on a floating internal
* thermal node and report a singular matrix.
.control
set tstep = 1p
tran 1p 4p uic
let supply = vecmax(v(vdd))
let half = supply / 2
set supply = "$&supply"
set half = "$&half"
echo "pfd: supply $supply V"
set worst_phase_0 = 0
set worst_phase_31 = 0
set worst_leak = 0
set mode_errors = 0

* zero phase error, mode sequence, codes and control voltages
foreach code 0 16 31
  let bit = 0
  if $code gt 0
    let bit = $supply
  end
  alter vd0 dc = $&bit
  alter vd1 dc = $&bit
  alter vd2 dc = $&bit
  alter vd3 dc = $&bit
  alter vd4 dc = $&bit
  if $code = 16
    alter vd0 dc = 0
    alter vd1 dc = 0
    alter vd2 dc = 0
    alter vd3 dc = 0
  end
  foreach level 0.25 0.35 0.45
    set skip = 0
    if $code = 16
      if $level = 0.35
        set skip = 0
      else
        set skip = 1
      end
    end
    if $skip = 0
      alter vcp dc = $level
      tran $tstep 47n uic

      * net charge in two normal cycles
      meas tran qa integ i(vam) from=15n to=19n
      meas tran qb integ i(vam) from=19n to=23n
      let charge = -(qa + qb) / 2

      * pump current in the held modes and leakage with the pump off
      meas tran ioff avg i(vam) from=27n to=31n
      meas tran iupheld avg i(vam) from=35n to=39n
      meas tran idnheld avg i(vam) from=43n to=47n
      let iup = -iupheld
      let idn = idnheld
      let icp = (iup + idn) / 2
      let phase = charge / icp * 1e12
      let leak = abs(ioff) * 1e9
      let chargefc = charge * 1e15
      let iupua = iup * 1e6
      let idnua = idn * 1e6
      echo "pfd: code $code cp $level charge $&chargefc fC up $&iupua uA dn $&idnua uA phase error $&phase ps leak $&leak nA"
      let size = abs(phase)
      let previous = $worst_phase_31
      if $code = 0
        let previous = $worst_phase_0
      end
      if size gt previous
        if $code = 0
          set worst_phase_0 = "$&size"
        end
        if $code = 31
          set worst_phase_31 = "$&size"
        end
      end
      let previous = $worst_leak
      if leak gt previous
        set worst_leak = "$&leak"
      end

      * modes, pulse widths and delays at the middle control voltage
      if $level = 0.35
        meas tran upnormal find v(up) at=18n
        meas tran dnnormal find v(dn) at=18n
        meas tran upoff max v(up) from=24n to=31n
        meas tran dnoff max v(dn) from=24n to=31n
        meas tran upheld find v(up) at=37n
        meas tran dnheld0 find v(dn) at=37n
        meas tran dnheld find v(dn) at=45n
        meas tran upheld0 find v(up) at=45n
        let low = 0.1 * $supply
        let high = 0.9 * $supply
        let errors = (upnormal gt low) + (dnnormal gt low) + (upoff gt low) + (dnoff gt low)
        let errors = errors + (upheld lt high) + (dnheld0 gt low) + (dnheld lt high) + (upheld0 gt low)
        let errors = errors + $mode_errors
        set mode_errors = "$&errors"
        meas tran crossup find v(up) when v(up)=v(upb) td=16.5n
        meas tran crossdn find v(dn) when v(dn)=v(dnb) td=16.5n
        meas tran wup trig v(up) val=$half rise=1 td=16.5n targ v(up) val=$half fall=1 td=16.5n
        meas tran wdn trig v(dn) val=$half rise=1 td=16.5n targ v(dn) val=$half fall=1 td=16.5n
        meas tran refdelay trig v(ref) val=$half rise=1 td=16.5n targ v(xpfd.refd) val=$half rise=1 td=16.5n
        meas tran dndelay trig v(dn) val=$half rise=1 td=40.5n targ v(xpfd.dnd) val=$half rise=1 td=40.5n
        meas tran nearzero find v(near) at=22.9n
        meas tran isupply avg i(vdd) from=15n to=23n
        let power = -isupply * $supply * 1e6
        let wupps = wup * 1e12
        let wdnps = wdn * 1e12
        let refps = refdelay * 1e12
        let dnps = dndelay * 1e12
        echo "pfd: code $code reset pulses up $&wupps ps dn $&wdnps ps, power $&power uW"
        if $code = 16
          set power16 = "$&power"
          set icp16 = "$&icp"
        end
        if $code = 31
          set wup = "$&wupps"
          set crossup = "$&crossup"
          set crossdn = "$&crossdn"
          set wdn = "$&wdnps"
          set refps = "$&refps"
          set dnps = "$&dnps"
          let nearok = nearzero gt $half
          set nearzero = "$&nearok"
          set icp31 = "$&icp"
        end
        if $code = 0
          set icp0 = "$&icp"
        end
      end
    end
  end
end

* hold normal mode for the sweeps
alter @vm0[pwl] = [ 0 $supply 1u $supply ]
alter @vm1[pwl] = [ 0 0 1u 0 ]

* Sweep the phase error from 70 to -50 ps in 10 ps steps with an fb period 10 ps short.
alter vd0 dc = $supply
alter vd1 dc = $supply
alter vd2 dc = $supply
alter vd3 dc = $supply
alter vd4 dc = $supply
alter vcp dc = 0.35
alter @vfbsrc[pulse] = [ 0 $supply 9.07n 15p 15p 1.98n 3.99n ]
tran $tstep 59n uic
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let count = 0
let small = 0
let cycle = 2
while cycle lt 13
  let skew = 70 - 10 * cycle
  let from = (4 * cycle + 7) * 1e-9
  let to = (4 * cycle + 11) * 1e-9
  meas tran qcycle integ i(vam) from=$&from to=$&to
  let charge = -qcycle * 1e15
  echo "pfd: phase error $&skew ps charge $&charge fC"
  let sx = sx + skew
  let sy = sy + charge
  let sxx = sxx + skew * skew
  let sxy = sxy + skew * charge
  let count = count + 1
  if skew = 10
    let small = small + charge
  end
  if skew = -10
    let small = small - charge
  end
  let cycle = cycle + 1
end
* fit a line through the charges
let slope = (count * sxy - sx * sy) / (count * sxx - sx * sx)
let offset = (sy - slope * sx) / count
let gain = slope * 1e-15 / 1e-12 / $icp31
let gainsmall = small / 20 * 1e-15 / 1e-12 / $icp31
let zero = -offset / slope
set gain = "$&gain"
set gainsmall = "$&gainsmall"
set zero = "$&zero"

* Sweep the phase error from -200 to 200 ps in 8 ps steps to find the near window.
alter vd4 dc = $supply
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
alter @vfbsrc[pulse] = [ 0 $supply 8.8n 15p 15p 1.988n 4.008n ]
tran 2p 214n uic
* find the window edges, read at each falling ref edge
let early = -1000
let late = 1000
let inside = 0
let cycle = 0
while cycle lt 51
  let skew = -200 + 8 * cycle
  let at = (11 + 4 * cycle) * 1e-9
  meas tran nearcycle find v(near) at=$&at
  let flag = nearcycle gt $half
  if flag
    if inside = 0
      let early = skew - 4
      let inside = 1
    end
  else
    if inside = 1
      let late = skew - 4
      let inside = 2
    end
  end
  let cycle = cycle + 1
end

* report
echo "reset_up_ps = $wup"
echo "reset_dn_ps = $wdn"
echo "cross_up_v = $crossup"
echo "cross_dn_v = $crossdn"
let i0 = $icp0 * 1e6
let i16 = $icp16 * 1e6
let i31 = $icp31 * 1e6
echo "icp_code0_ua = $&i0"
echo "icp_code16_ua = $&i16"
echo "icp_code31_ua = $&i31"
echo "phase_error_code0_ps = $worst_phase_0"
echo "phase_error_code31_ps = $worst_phase_31"
echo "leak_na = $worst_leak"
echo "gain_ratio = $gain"
echo "gain_ratio_small = $gainsmall"
echo "charge_zero_ps = $zero"
echo "mode_errors = $mode_errors"
echo "near_at_zero = $nearzero"
echo "near_early_ps = $&early"
echo "near_late_ps = $&late"
echo "ref_delay_ps = $refps"
echo "dn_delay_ps = $dnps"
echo "power_code16_uw = $power16"
.endc
.end
