* pump stand-in
.subckt pump up upb dn dnb d0 d1 d2 d3 d4 iref cp vdd vss
Bcode code vss V = (v(d0,vss)>0.35 ? 1 : 0) + (v(d1,vss)>0.35 ? 2 : 0) + (v(d2,vss)>0.35 ? 4 : 0)
+ + (v(d3,vss)>0.35 ? 8 : 0) + (v(d4,vss)>0.35 ? 16 : 0)
Bout vss cp I = 1.86e-6 * (2.82 + v(code)) * (v(up,vss) - v(dn,vss)) / 0.7
Rcode code vss 1meg
Riref iref vss 10k
.ends pump
