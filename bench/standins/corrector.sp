* corrector stand-in
.subckt corrector in spine icorr vdd vss
Eout drive vss in vss 1
Rout drive spine 200
Rbias icorr vss 10k
.ends corrector
