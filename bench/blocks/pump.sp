* charge pump bench
* cells: pump
.include header.spice
.include cells.spice

* supply, bias and corner sigma
vdd vdd 0 {vdd}
iref vdd iref 10u
vsigma sigma 0 {vt_sigma_fin}

* Let the bias settle for 10 ns with the pump off, then step cp through 0.25, 0.35 and 0.45 V.
* Each 15 ns step holds up alone, dn alone, both on and both off for 4, 4, 3 and 4 ns.
* Mismatch is read with both on, since one side alone drives the dump node to a rail
* and disturbs the shared mirror gates for a few ns, most at code 0.
vcp cp 0 pwl(0 0.25 25n 0.25 25.1n 0.35 40n 0.35 40.1n 0.45)
vup ups 0 pwl(0n 0 10n 0 10.02n {vdd} 14n {vdd} 14.02n 0 18n 0 18.02n {vdd} 21n {vdd}
+ 21.02n 0 25n 0 25.02n {vdd} 29n {vdd} 29.02n 0 33n 0 33.02n {vdd} 36n {vdd}
+ 36.02n 0 40n 0 40.02n {vdd} 44n {vdd} 44.02n 0 48n 0 48.02n {vdd} 51n {vdd}
+ 51.02n 0)
vupb upbs 0 pwl(0n {vdd} 10n {vdd} 10.02n 0 14n 0 14.02n {vdd} 18n {vdd} 18.02n 0 21n 0
+ 21.02n {vdd} 25n {vdd} 25.02n 0 29n 0 29.02n {vdd} 33n {vdd} 33.02n 0 36n 0
+ 36.02n {vdd} 40n {vdd} 40.02n 0 44n 0 44.02n {vdd} 48n {vdd} 48.02n 0 51n 0
+ 51.02n {vdd})
vdn dns 0 pwl(0n 0 14n 0 14.02n {vdd} 21n {vdd} 21.02n 0 29n 0 29.02n {vdd} 36n {vdd}
+ 36.02n 0 44n 0 44.02n {vdd} 51n {vdd} 51.02n 0)
vdnb dnbs 0 pwl(0n {vdd} 14n {vdd} 14.02n 0 21n 0 21.02n {vdd} 29n {vdd} 29.02n 0 36n 0
+ 36.02n {vdd} 44n {vdd} 44.02n 0 51n 0 51.02n {vdd})
rup ups up 1k
rupb upbs upb 1k
rdn dns dn 1k
rdnb dnbs dnb 1k

* DAC code through 1 kOhm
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

xpump up upb dn dnb 0 d0 d1 d2 d3 d4 iref cp vdd 0 pump

.option method=trap
* Start every transient from zero, since a DC operating point of the kit models
* can stop on a floating internal thermal node and report a singular matrix.
.control
tran 1p 4p uic
let supply = vecmax(v(vdd))
let sig = vecmax(v(sigma))
set supply = "$&supply"
set sig = "$&sig"
echo "pump: supply $supply V, threshold sigma $sig V for one fin"

* Every device of the pump must be in this list, or its mismatch is left out.
set devices = ( nref nbase ninv0p ninv0n ninv1p ninv1n ninv2p ninv2n ninv3p ninv3n ninv4p ninv4n nbit0 nbit1 nbit2 nbit3 nbit4 nsel0 nsel1 nsel2 nsel3 nsel4 npref npcasr npup npcasu npcopy npcasc nnref nncasr nndn nncasd nupon nupoff ndnon ndnoff nsink nscas nsinkon nsinkoff nfracinvp nfracinvn ntail ninp ninn nloadd nloado )
let count = 0
foreach dev $devices
  let count = count + 1
end
echo "pump: $&count devices take a threshold offset"

set worst_nominal = 0
set worst_seeds = 0
set worst_leak = 0
foreach seed 0 1 2 3 4 5 6 7 8 9 10

  * draw threshold offsets
  if $seed gt 0
    setseed $seed
    foreach dev $devices
      let fins = @n.xpump.{$dev}[nfin]
      let offset = $sig / sqrt(fins) * sgauss(0)
      alter @n.xpump.{$dev}[delvtrand] = $&offset
    end
  end

  foreach code 0 16 17 31

    * set the DAC bits
    let b0 = $code - 2 * floor($code / 2)
    let b1 = floor($code / 2) - 2 * floor($code / 4)
    let b2 = floor($code / 4) - 2 * floor($code / 8)
    let b3 = floor($code / 8) - 2 * floor($code / 16)
    let b4 = floor($code / 16)
    let l0 = b0 * $supply
    let l1 = b1 * $supply
    let l2 = b2 * $supply
    let l3 = b3 * $supply
    let l4 = b4 * $supply
    alter vd0 dc = $&l0
    alter vd1 dc = $&l1
    alter vd2 dc = $&l2
    alter vd3 dc = $&l3
    alter vd4 dc = $&l4
    tran 20p 55n uic

    * read each control voltage step
    foreach step 0 1 2
      let start = 10e-9 + $step * 15e-9
      let upfrom = start + 3e-9
      let upto = start + 4e-9
      let dnfrom = start + 7e-9
      let dnto = start + 8e-9
      let bothfrom = start + 10e-9
      let bothto = start + 11e-9
      let offfrom = start + 14e-9
      let offto = start + 15e-9
      meas tran iupavg avg i(vcp) from=$&upfrom to=$&upto
      meas tran idnavg avg i(vcp) from=$&dnfrom to=$&dnto
      meas tran ibothavg avg i(vcp) from=$&bothfrom to=$&bothto
      meas tran ioffavg avg i(vcp) from=$&offfrom to=$&offto
      meas tran iddavg avg i(vdd) from=$&offfrom to=$&offto
      let iup = iupavg
      let idn = -idnavg
      let mismatch = 200 * ibothavg / (iup + idn)
      let size = abs(mismatch)
      let level = 0.25 + 0.1 * $step
      let iupua = iup * 1e6
      let idnua = idn * 1e6
      let netua = ibothavg * 1e6
      echo "pump: seed $seed code $code cp $&level up $&iupua uA dn $&idnua uA both $&netua uA mismatch $&mismatch %"
      if $seed = 0
        let previous = $worst_nominal
        if size gt previous
          set worst_nominal = "$&size"
        end
        if $step = 1
          set iup_$code = "$&iup"
          set idn_$code = "$&idn"
          if $code = 16
            let idd = -iddavg
            set idd16 = "$&idd"
          end
          if $code = 31
            set iup31_mid = "$&iup"
            set idn31_mid = "$&idn"
          end
        end
        if $code = 31
          if $step = 0
            set idn31_low = "$&idn"
          end
          if $step = 2
            set iup31_high = "$&iup"
          end
        end
        if $code = 0
          let leak = abs(ioffavg) * 1e9
          let previous = $worst_leak
          if leak gt previous
            set worst_leak = "$&leak"
          end
        end
      else
        let previous = $worst_seeds
        if size gt previous
          set worst_seeds = "$&size"
        end
      end
    end
  end

  * clear the offsets
  if $seed gt 0
    foreach dev $devices
      alter @n.xpump.{$dev}[delvtrand] = 0
    end
  end
end

* report
let icp0 = 1e6 * ($iup_0 + $idn_0) / 2
let icp16 = 1e6 * ($iup_16 + $idn_16) / 2
let icp17 = 1e6 * ($iup_17 + $idn_17) / 2
let icp31 = 1e6 * ($iup_31 + $idn_31) / 2
let ratio = icp31 / icp0
let step = 100 * (icp17 - icp16) / icp16
let droopdn = 100 * ($idn31_low - $idn31_mid) / $idn31_mid
let droopup = 100 * ($iup31_high - $iup31_mid) / $iup31_mid
let power = 1e6 * $supply * $idd16
echo "icp_code0_ua = $&icp0"
echo "icp_code16_ua = $&icp16"
echo "icp_code31_ua = $&icp31"
echo "range_ratio = $&ratio"
echo "step_code16_pct = $&step"
echo "dn_change_cp025_pct = $&droopdn"
echo "up_change_cp045_pct = $&droopup"
echo "mismatch_nominal_pct = $worst_nominal"
echo "mismatch_seeds_pct = $worst_seeds"
echo "leak_code0_na = $worst_leak"
echo "power_code16_uw = $&power"
.endc
.end
