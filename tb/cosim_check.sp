* logic co-simulation check

.include case.spice
.include logic.spice

.param vdd=0.7
.param period=4n ref_start=1n pulse=500p edge=20p
.param release={ref_start + 2.75*period}
.param first_rise={ref_start + 3*period}
.param near_range=100p near_delay=100p
.csparam half={vdd/2}
.csparam period={period}
.csparam first_rise={first_rise}

.option method=trap
.tran 1p {stop_time} 0 1p

vdd vdd 0 {vdd}

* reference, reset and feedback
Vref ref_source 0 pulse(0 {vdd} {ref_start} {edge} {edge} {period/2 - edge} {period})
Rref ref_source ref 2k
Cref ref 0 0.5f
Vreset reset_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
Rreset reset_source rst_n 2k
Creset rst_n 0 0.5f
Vfb fb_source 0 pulse(0 {vdd} {ref_start + fb_offset} {edge} {edge} {pulse} {fb_period})
Rfb fb_source fb 2k
Cfb fb 0 0.5f

* near flag
* It stands in for the PFD register, 100 ps after each reference edge, and is
* high while the nearest fb edge lies within 100 ps of that reference edge.
.func last_rise() {ref_start + floor((time - ref_start - near_delay)/period)*period}
.func nearest_fb(t) {ref_start + fb_offset
+ + floor((t - ref_start - fb_offset)/fb_period + 0.5)*fb_period}
Bnear near_source 0 v={vdd*max(near_forced,
+ abs(nearest_fb(last_rise()) - last_rise()) < near_range)}
Rnear near_source near 2k
Cnear near 0 0.5f

* straps, ratio 28, band 5, dac 16, register bus idle at ground
Rstrap_override vdd strap_override 10k
Rstrap_ratio4 vdd strap_ratio4 10k
Rstrap_ratio3 vdd strap_ratio3 10k
Rstrap_ratio2 vdd strap_ratio2 10k
Rstrap_ratio1 0 strap_ratio1 10k
Rstrap_ratio0 0 strap_ratio0 10k
Rstrap_band4 0 strap_band4 10k
Rstrap_band3 0 strap_band3 10k
Rstrap_band2 vdd strap_band2 10k
Rstrap_band1 0 strap_band1 10k
Rstrap_band0 vdd strap_band0 10k
Rstrap_dac4 vdd strap_dac4 10k
Rstrap_dac3 0 strap_dac3 10k
Rstrap_dac2 0 strap_dac2 10k
Rstrap_dac1 0 strap_dac1 10k
Rstrap_dac0 0 strap_dac0 10k

Xlogic ref fb near rst_n strap_override
+ strap_ratio4 strap_ratio3 strap_ratio2 strap_ratio1 strap_ratio0
+ strap_band4 strap_band3 strap_band2 strap_band1 strap_band0
+ strap_dac4 strap_dac3 strap_dac2 strap_dac1 strap_dac0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ band4 band3 band2 band1 band0 dac4 dac3 dac2 dac1 dac0
+ p3 p2 p1 p0 s0 m0 m1 wide preset trim tap0 tap1 locked frac
+ logic

* output loads
Cband4 band4 0 1f
Cband3 band3 0 1f
Cband2 band2 0 1f
Cband1 band1 0 1f
Cband0 band0 0 1f
Cdac4 dac4 0 1f
Cdac3 dac3 0 1f
Cdac2 dac2 0 1f
Cdac1 dac1 0 1f
Cdac0 dac0 0 1f
Cp3 p3 0 1f
Cp2 p2 0 1f
Cp1 p1 0 1f
Cp0 p0 0 1f
Cs0 s0 0 1f
Cm0 m0 0 1f
Cm1 m1 0 1f
Cwide wide 0 1f
Cpreset preset 0 1f
Ctrim trim 0 1f
Ctap0 tap0 0 1f
Ctap1 tap1 0 1f
Clocked locked 0 1f
Cfrac frac 0 1f

.save v(ref) v(fb) v(near) v(locked) v(wide) v(m0) v(p3) v(p0) v(band2) v(dac4)

.control
run

* Report codes and entry
meas tran acquire_time when v(m0)=half rise=1
let acquire_cycle = floor((acquire_time - first_rise)/period) + 1
echo "acquire_cycle = $&acquire_cycle"
meas tran codes_p3 find v(p3) at=first_rise
meas tran codes_p0 find v(p0) at=first_rise
meas tran codes_band2 find v(band2) at=first_rise
meas tran codes_dac4 find v(dac4) at=first_rise

* Report lock
meas tran locked_max max v(locked)
if locked_max > half
  meas tran lock_time when v(locked)=half rise=1
  meas tran wide_time when v(wide)=half fall=1
  let lock_cycle = floor((lock_time - first_rise)/period) + 1
  let switch_skew_ps = (wide_time - lock_time)*1e12
  echo "lock_cycle = $&lock_cycle"
  echo "switch_skew_ps = $&switch_skew_ps"
  let held_from = lock_time + period
  meas tran locked_min min v(locked) from=$&held_from to=$&stop_time
  if locked_min < half
    meas tran unlock_time when v(locked)=half fall=1
    let unlock_cycle = floor((unlock_time - first_rise)/period) + 1
    echo "unlock_cycle = $&unlock_cycle"
  else
    echo "unlock_cycle = none"
  end
else
  echo "lock_cycle = none"
end
.endc

.end
