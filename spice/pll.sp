* INGRA loop
.subckt pll ref fb near vctrl spine b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 p0 p1 p2 p3 s0 m0 m1
+ wide preset trim tap0 tap1 frac vdd vss

* oscillator and dividers
Xring vctrl b0 b1 b2 b3 b4 ring_out vdd vss ring
Xbuffer ring_out div dcc vdd vss buffer
Xprescaler div mc prescaled vdd vss prescaler
Xcounter prescaled p0 p1 p2 p3 s0 mc fb vdd vss counter

* detector, pump and filter
Xpfd ref fb m0 m1 up upb dn dnb near vdd vss pfd
Xpump up upb dn dnb frac d0 d1 d2 d3 d4 ipump cp vdd vss pump
Xfilter cp vctrl mid hold wide preset trim vdd vss filter
Xfollower mid tap0 tap1 hold ifollow vdd vss follower
Xbias ipump ifollow icorr vdd vss bias

* clock spine driver
Xcorrector dcc spine icorr vdd vss corrector

* wire loads
Cw_ring_out ring_out vss {wire_cap}
Cw_div div vss {wire_cap}
Cw_dcc dcc vss {wire_cap}
Cw_mc mc vss {wire_cap}
Cw_prescaled prescaled vss {wire_cap}
Cw_fb fb vss {wire_cap}
Cw_ref ref vss {wire_cap}
Cw_up up vss {wire_cap}
Cw_upb upb vss {wire_cap}
Cw_dn dn vss {wire_cap}
Cw_dnb dnb vss {wire_cap}
Cw_near near vss {wire_cap}
Cw_cp cp vss {wire_cap}
Cw_vctrl vctrl vss {wire_cap}
Cw_hold hold vss {wire_cap}
Cw_ipump ipump vss {wire_cap}
Cw_ifollow ifollow vss {wire_cap}
Cw_icorr icorr vss {wire_cap}
Cw_spine spine vss {wire_cap}
Cw_b0 b0 vss {wire_cap}
Cw_b1 b1 vss {wire_cap}
Cw_b2 b2 vss {wire_cap}
Cw_b3 b3 vss {wire_cap}
Cw_b4 b4 vss {wire_cap}
Cw_d0 d0 vss {wire_cap}
Cw_d1 d1 vss {wire_cap}
Cw_d2 d2 vss {wire_cap}
Cw_d3 d3 vss {wire_cap}
Cw_d4 d4 vss {wire_cap}
Cw_p0 p0 vss {wire_cap}
Cw_p1 p1 vss {wire_cap}
Cw_p2 p2 vss {wire_cap}
Cw_p3 p3 vss {wire_cap}
Cw_s0 s0 vss {wire_cap}
Cw_m0 m0 vss {wire_cap}
Cw_m1 m1 vss {wire_cap}
Cw_wide wide vss {wire_cap}
Cw_preset preset vss {wire_cap}
Cw_trim trim vss {wire_cap}
Cw_tap0 tap0 vss {wire_cap}
Cw_tap1 tap1 vss {wire_cap}
Cw_frac frac vss {wire_cap}
.ends pll
