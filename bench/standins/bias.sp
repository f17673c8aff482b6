* bias stand-in
.subckt bias ipump ifollow icorr vdd vss
Ipump vdd ipump 10u
Ifollow vdd ifollow 10u
Icorr vdd icorr 10u
.ends bias
