* phase-frequency detector
.subckt pfd ref fb m0 m1 up upb dn dnb near vdd vss

* input inverters
Nrefp refb ref vdd vdd pmos_slvt l=20n nfin=3   $ clocks the up flip-flop and the near timing
Nrefn refb ref vss vss nmos_slvt l=20n nfin=3   $ same as its pMOS, equal edges
Nfbp fbb fb vdd vdd pmos_slvt l=20n nfin=3   $ matched to the ref inverter
Nfbn fbb fb vss vss nmos_slvt l=20n nfin=3   $ matched to the ref inverter
Nfbloadp fbl fbb vdd vdd pmos_slvt l=20n nfin=1   $ copies the near gates on refb, so both paths match
Nfbloadn fbl fbb vss vss nmos_slvt l=20n nfin=2   $ copies the near gates on refb, so both paths match

* mode decode
Nm0p m0b m0 vdd vdd pmos_lvt l=20n nfin=1   $ static, minimum
Nm0n m0b m0 vss vss nmos_lvt l=20n nfin=1   $ static, minimum
Nm0ip endn m0b vdd vdd pmos_lvt l=20n nfin=1   $ static, minimum
Nm0in endn m0b vss vss nmos_lvt l=20n nfin=1   $ static, minimum
Nm1p m1b m1 vdd vdd pmos_lvt l=20n nfin=1   $ static, minimum
Nm1n m1b m1 vss vss nmos_lvt l=20n nfin=1   $ static, minimum

* Make enup = m1 xor m0 with a pass gate and an inverter powered from m0b and endn.
* The inverter is reverse biased while the pass gate conducts, so they never fight.
Nxpassn enup endn m1b vss nmos_lvt l=20n nfin=1   $ static, minimum
Nxpassp enup m0b m1b vdd pmos_lvt l=20n nfin=1   $ static, minimum
Nxinvp enup m1b m0b vdd pmos_lvt l=20n nfin=1   $ static, minimum
Nxinvn enup m1b endn vss nmos_lvt l=20n nfin=1   $ static, minimum

* up flip-flop
Narmu1 armu refb au1 vss nmos_slvt l=20n nfin=2   $ arms during ref low, 2 ns to do it
Narmu2 au1 rstb au2 vss nmos_slvt l=20n nfin=2   $ blocks arming during reset
Narmu3 au2 enup vss vss nmos_slvt l=20n nfin=2   $ blocks arming when disabled
Nrstu armu rstb vdd vdd pmos_slvt l=20n nfin=4   $ fast reset, part of the pulse width
Ndisu armu enup vdd vdd pmos_lvt l=20n nfin=1   $ static disable
Nsetu1 su armu vdd vdd pmos_slvt l=20n nfin=6   $ clock to up, stacked pair
Nsetu2 qu refb su vdd pmos_slvt l=20n nfin=6   $ clock to up, stacked pair
Nclru qu armu vss vss nmos_slvt l=20n nfin=3   $ reset to up

* dn flip-flop
Narmd1 armd fbb ad1 vss nmos_slvt l=20n nfin=2   $ same as the up flip-flop
Narmd2 ad1 rstb ad2 vss nmos_slvt l=20n nfin=2   $ same as the up flip-flop
Narmd3 ad2 endn vss vss nmos_slvt l=20n nfin=2   $ same as the up flip-flop
Nrstd armd rstb vdd vdd pmos_slvt l=20n nfin=4   $ same as the up flip-flop
Ndisd armd endn vdd vdd pmos_lvt l=20n nfin=1   $ same as the up flip-flop
Nsetd1 sd armd vdd vdd pmos_slvt l=20n nfin=6   $ same as the up flip-flop
Nsetd2 qd fbb sd vdd pmos_slvt l=20n nfin=6   $ same as the up flip-flop
Nclrd qd armd vss vss nmos_slvt l=20n nfin=3   $ same as the up flip-flop

* keepers, so the operating point converges with the inputs static
Nkequp qu upa vdd vdd pmos_lvt l=40n nfin=1   $ weak, loses to the set and reset paths
Nkequn qu upa vss vss nmos_lvt l=40n nfin=1   $ weak, loses to the set and reset paths
Nkeqdp qd dna vdd vdd pmos_lvt l=40n nfin=1   $ weak, loses to the set and reset paths
Nkeqdn qd dna vss vss nmos_lvt l=40n nfin=1   $ weak, loses to the set and reset paths

* reset gate and delay
Nandp1 rsta qu vdd vdd pmos_slvt l=20n nfin=2   $ light load on qu
Nandp2 rsta qd vdd vdd pmos_slvt l=20n nfin=2   $ light load on qd
Nandn1 rsta qu ra1 vss nmos_slvt l=20n nfin=3   $ stacked, so wider
Nandn2 ra1 qd vss vss nmos_slvt l=20n nfin=3   $ stacked, so wider
Ndel1p rstm rsta vdd vdd pmos_slvt l=20n nfin=1   $ weak, with the next gate sets most of the delay
Ndel1n rstm rsta vss vss nmos_slvt l=20n nfin=1   $ weak, with the next gate sets most of the delay
Ndel2p rstb rstm vdd vdd pmos_slvt l=20n nfin=10   $ its gate load sets pulses of 21 to 35 ps over corners
Ndel2n rstb rstm vss vss nmos_slvt l=20n nfin=10   $ its gate load sets pulses of 21 to 35 ps over corners

* up and upb drivers
Nupap upa qu vdd vdd pmos_slvt l=20n nfin=4   $ predriver, fanout 4
Nupan upa qu vss vss nmos_slvt l=20n nfin=4   $ predriver, fanout 4
Nupp up upa vdd vdd pmos_slvt l=20n nfin=4   $ weak rise pulls the crossing down toward mid supply
Nupn up upa vss vss nmos_slvt l=20n nfin=12   $ drives the pump switch and the aligner
Nupbp upb qu vdd vdd pmos_slvt l=20n nfin=2   $ one stage, so weaker than the two-stage up path
Nupbn upb qu vss vss nmos_slvt l=20n nfin=4   $ one stage, so weaker than the two-stage up path

* dn and dnb drivers
Ndnap dna qd vdd vdd pmos_slvt l=20n nfin=4   $ same as the up side
Ndnan dna qd vss vss nmos_slvt l=20n nfin=4   $ same as the up side
Ndnp dn dna vdd vdd pmos_slvt l=20n nfin=4   $ same as the up side
Ndnn dn dna vss vss nmos_slvt l=20n nfin=12   $ same as the up side
Ndnbp dnb qd vdd vdd pmos_slvt l=20n nfin=2   $ same as the up side
Ndnbn dnb qd vss vss nmos_slvt l=20n nfin=4   $ same as the up side

* Cross-couple each output pair, so true and complement cross together near mid supply.
* The pump then sees the up and down pairs switch as mirror images.
Nalua upb up vdd vdd pmos_slvt l=20n nfin=4   $ weak enough to follow the drivers
Nalub upb up vss vss nmos_slvt l=20n nfin=8   $ twice the pMOS, crossing below the inverter threshold
Naluc up upb vdd vdd pmos_slvt l=20n nfin=4   $ weak enough to follow the drivers
Nalud up upb vss vss nmos_slvt l=20n nfin=8   $ twice the pMOS, crossing below the inverter threshold
Nalda dnb dn vdd vdd pmos_slvt l=20n nfin=4   $ weak enough to follow the drivers
Naldb dnb dn vss vss nmos_slvt l=20n nfin=8   $ twice the pMOS, crossing below the inverter threshold
Naldc dn dnb vdd vdd pmos_slvt l=20n nfin=4   $ weak enough to follow the drivers
Naldd dn dnb vss vss nmos_slvt l=20n nfin=8   $ twice the pMOS, crossing below the inverter threshold

* near sampling clock, 100 ps after ref
Nrd1p refm refb vdd vdd pmos_slvt l=20n nfin=1   $ weak, with its gate load gives most of the 100 ps
Nrd1n refm refb vss vss nmos_slvt l=20n nfin=1   $ weak, with its gate load gives most of the 100 ps
Nrd2p refs refm vdd vdd pmos_slvt l=20n nfin=84   $ its gate is the delay load, low corner spread
Nrd2n refs refm vss vss nmos_slvt l=20n nfin=8   $ squares the slow edge
Nrd3p refd refs vdd vdd pmos_slvt l=20n nfin=2   $ drives the sampling stages
Nrd3n refd refs vss vss nmos_slvt l=20n nfin=2   $ drives the sampling stages

* dn delayed by 100 ps, held from the ref edge
Ndd1p dns dnb vdd vdd pmos_slvt l=20n nfin=1   $ weak, with its gate load gives most of the 100 ps
Ndd1n dns dnb vss vss nmos_slvt l=20n nfin=1   $ weak, with its gate load gives most of the 100 ps
Ndd2p dnsb dns vdd vdd pmos_slvt l=20n nfin=84   $ its gate is the delay load, low corner spread
Ndd2n dnsb dns vss vss nmos_slvt l=20n nfin=8   $ squares the slow edge
Ndd3p dnd dnsb vdd vdd pmos_slvt l=20n nfin=1   $ restores the dn polarity
Ndd3n dnd dnsb vss vss nmos_slvt l=20n nfin=1   $ restores the dn polarity
Nhold early refb dnd vss nmos_slvt l=20n nfin=1   $ samples while ref is low, a weak high is enough

* near register, nor of up, dn and early clocked by refd
Nsa1 na1 refd vdd vdd pmos_slvt l=20n nfin=3   $ stacked four high
Nsa2 na2 up na1 vdd pmos_slvt l=20n nfin=3   $ stacked four high
Nsa3 na3 dn na2 vdd pmos_slvt l=20n nfin=3   $ stacked four high
Nsa4 nx early na3 vdd pmos_slvt l=20n nfin=3   $ stacked four high
Nsb1 nx up vss vss nmos_lvt l=20n nfin=1   $ pull-down of the nor
Nsb2 nx dn vss vss nmos_lvt l=20n nfin=1   $ pull-down of the nor
Nsb3 nx early vss vss nmos_lvt l=20n nfin=1   $ pull-down of the nor
Nsc1 nz refd vdd vdd pmos_lvt l=20n nfin=1   $ precharge
Nkeepz nz near vdd vdd pmos_lvt l=40n nfin=1   $ weak, holds nz high for 2 ns at 125 C while near is low
Nsc2 nz nx nb1 vss nmos_lvt l=20n nfin=2   $ evaluate
Nsc3 nb1 refd vss vss nmos_lvt l=20n nfin=2   $ evaluate
Nsd1 near nz vdd vdd pmos_lvt l=20n nfin=2   $ output stage
Nsd2 near nz nb2 vss nmos_lvt l=20n nfin=2   $ output stage
Nsd3 nb2 refd vss vss nmos_lvt l=20n nfin=2   $ clocked device kept off the output
Nnkap nearb near vdd vdd pmos_lvt l=20n nfin=1   $ keeper sense, minimum
Nnkan nearb near vss vss nmos_lvt l=20n nfin=1   $ keeper sense, minimum
Nnkbp near nearb vdd vdd pmos_lvt l=40n nfin=1   $ weak, loses to the output stage
Nnkbn near nearb vss vss nmos_lvt l=40n nfin=1   $ weak, loses to the output stage

* wire loads
Cw_refb refb vss {wire_cap}
Cw_fbb fbb vss {wire_cap}
Cw_fbl fbl vss {wire_cap}
Cw_m0b m0b vss {wire_cap}
Cw_endn endn vss {wire_cap}
Cw_m1b m1b vss {wire_cap}
Cw_enup enup vss {wire_cap}
Cw_armu armu vss {wire_cap}
Cw_au1 au1 vss {wire_cap}
Cw_au2 au2 vss {wire_cap}
Cw_su su vss {wire_cap}
Cw_qu qu vss {wire_cap}
Cw_armd armd vss {wire_cap}
Cw_ad1 ad1 vss {wire_cap}
Cw_ad2 ad2 vss {wire_cap}
Cw_sd sd vss {wire_cap}
Cw_qd qd vss {wire_cap}
Cw_rsta rsta vss {wire_cap}
Cw_ra1 ra1 vss {wire_cap}
Cw_rstm rstm vss {wire_cap}
Cw_rstb rstb vss {wire_cap}
Cw_upa upa vss {wire_cap}
Cw_dna dna vss {wire_cap}
Cw_refm refm vss {wire_cap}
Cw_refs refs vss {wire_cap}
Cw_refd refd vss {wire_cap}
Cw_dns dns vss {wire_cap}
Cw_dnsb dnsb vss {wire_cap}
Cw_dnd dnd vss {wire_cap}
Cw_early early vss {wire_cap}
Cw_na1 na1 vss {wire_cap}
Cw_na2 na2 vss {wire_cap}
Cw_na3 na3 vss {wire_cap}
Cw_nx nx vss {wire_cap}
Cw_nz nz vss {wire_cap}
Cw_nb1 nb1 vss {wire_cap}
Cw_nb2 nb2 vss {wire_cap}
Cw_nearb nearb vss {wire_cap}
.ends
