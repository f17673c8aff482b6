* output buffer
.subckt buffer in div dcc vdd vss

* shared taper
Ninput_p stage1 in vdd vdd pmos_lvt l=20n nfin=2 $ small, 4 fins of gate on the ring node
Ninput_n stage1 in vss vss nmos_lvt l=20n nfin=2 $ small, 4 fins of gate on the ring node
Nsplit_p stage2 stage1 vdd vdd pmos_lvt l=20n nfin=4 $ drives both branch inputs, taper of 2
Nsplit_n stage2 stage1 vss vss nmos_lvt l=20n nfin=3 $ drives both branch inputs, taper of 2
Cw_stage1 stage1 vss {wire_cap}
Cw_stage2 stage2 vss {wire_cap}

* prescaler branch
Ndivider_p div stage2 vdd vdd pmos_lvt l=20n nfin=4 $ edges of a few ps into the prescaler clock
Ndivider_n div stage2 vss vss nmos_lvt l=20n nfin=3 $ edges of a few ps into the prescaler clock

* corrector branch
Ncorrector_p dcc stage2 vdd vdd pmos_lvt l=20n nfin=4 $ edges of a few ps into the corrector input
Ncorrector_n dcc stage2 vss vss nmos_lvt l=20n nfin=3 $ edges of a few ps into the corrector input
.ends buffer
