* buffer stand-in
.subckt buffer in div dcc vdd vss
Ediv div vss in vss 1
Edcc dcc vss in vss 1
.ends buffer
