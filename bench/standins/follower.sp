* follower stand-in
.subckt follower vin tap0 tap1 hold ifollow vdd vss
Bout drive vss V = v(tap1,vss) > 0.35 ? (v(tap0,vss) > 0.35 ? 4/7 : 1/2) * v(vdd,vss) : (v(tap0,vss) > 0.35 ? 3/7 * v(vdd,vss) : v(vin,vss))
Rout drive hold 100
Rbias ifollow vss 10k
.ends follower
