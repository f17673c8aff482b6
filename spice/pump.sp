* charge pump
.subckt pump up upb dn dnb frac d0 d1 d2 d3 d4 iref cp vdd vss

* reference and current DAC
Nref iref iref vss vss nmos_lvt l=40n nfin=57   $ 0.18 uA a fin at 10 uA, unit of 5 fins is half of Iu
Nbase rp iref vss vss nmos_lvt l=40n nfin=13   $ 2.8 units less the gain from its higher drain voltage
Ninv0p db0 d0 vdd vdd pmos_lvt l=20n nfin=1   $ static bit, minimum
Ninv0n db0 d0 vss vss nmos_lvt l=20n nfin=1   $ static bit, minimum
Ninv1p db1 d1 vdd vdd pmos_lvt l=20n nfin=1   $ static bit, minimum
Ninv1n db1 d1 vss vss nmos_lvt l=20n nfin=1   $ static bit, minimum
Ninv2p db2 d2 vdd vdd pmos_lvt l=20n nfin=1   $ static bit, minimum
Ninv2n db2 d2 vss vss nmos_lvt l=20n nfin=1   $ static bit, minimum
Ninv3p db3 d3 vdd vdd pmos_lvt l=20n nfin=1   $ static bit, minimum
Ninv3n db3 d3 vss vss nmos_lvt l=20n nfin=1   $ static bit, minimum
Ninv4p db4 d4 vdd vdd pmos_lvt l=20n nfin=1   $ static bit, minimum
Ninv4n db4 d4 vss vss nmos_lvt l=20n nfin=1   $ static bit, minimum
Nbit0 dac0 iref vss vss nmos_lvt l=40n nfin=5   $ one unit
Nbit1 dac1 iref vss vss nmos_lvt l=40n nfin=10   $ two units
Nbit2 dac2 iref vss vss nmos_lvt l=40n nfin=20   $ four units
Nbit3 dac3 iref vss vss nmos_lvt l=40n nfin=40   $ eight units
Nbit4 dac4 iref vss vss nmos_lvt l=40n nfin=80   $ sixteen units
Nsel0 dac0 db0 rp vdd pmos_slvt l=20n nfin=1   $ drop small beside the 0.4 V drain
Nsel1 dac1 db1 rp vdd pmos_slvt l=20n nfin=2   $ scaled with the bit current
Nsel2 dac2 db2 rp vdd pmos_slvt l=20n nfin=4   $ scaled with the bit current
Nsel3 dac3 db3 rp vdd pmos_slvt l=20n nfin=8   $ scaled with the bit current
Nsel4 dac4 db4 rp vdd pmos_slvt l=20n nfin=16   $ scaled with the bit current

* pMOS mirror with self-biased cascodes
Npref xpr rp vdd vdd pmos_rvt l=40n nfin=384   $ half the up source at equal density, size set by matching
Npcasr rp rp xpr vdd pmos_slvt l=20n nfin=96   $ a quarter of its source, holds xpr 0.09 V below vdd
Npup xpu rp vdd vdd pmos_rvt l=40n nfin=784   $ twice the reference and 2%, centres the mismatch over cp
Npcasu yp rp xpu vdd pmos_slvt l=20n nfin=196   $ a quarter of its source, small load on yp
Npcopy xpc rp vdd vdd pmos_rvt l=40n nfin=384   $ same as the reference, feeds the down mirror
Npcasc rn rp xpc vdd pmos_slvt l=20n nfin=96   $ same as the reference cascode

* nMOS mirror with self-biased cascodes
Nnref xnr rn vss vss nmos_rvt l=40n nfin=384   $ half the down source at equal density
Nncasr rn rn xnr vss nmos_slvt l=20n nfin=96   $ a quarter of its source, holds xnr near 0.1 V
Nndn xnd rn vss vss nmos_rvt l=40n nfin=768   $ twice the reference
Nncasd yn rn xnd vss nmos_slvt l=20n nfin=192   $ a quarter of its source, small load on yn

* offset sink for fractional mode
* It mirrors the down source from rn at a fifth of its fins, so it follows the
* DAC code and the corner as ICP does and the lead stays near 0.2 x 4 ns. It
* never stops: with frac low its current goes to vdd through the dummy switch,
* so that a change of mode leaves rn and the dump follower undisturbed.
Nsink xns rn vss vss nmos_rvt l=40n nfin=154   $ a fifth of the down source at equal density
Nscas ys rn xns vss nmos_slvt l=20n nfin=38   $ a quarter of its source, as the down cascode
Nsinkon cp frac ys vss nmos_slvt l=20n nfin=3   $ down switch density or lower, so the sink holds its share at 0.25 V
Nsinkoff vdd fracb ys vss nmos_slvt l=20n nfin=3   $ same as the output switch
Nfracinvp fracb frac vdd vdd pmos_lvt l=20n nfin=1   $ static mode bit, minimum
Nfracinvn fracb frac vss vss nmos_lvt l=20n nfin=1   $ static mode bit, minimum

* steering switches, the dump side is the dummy switch
Nupon cp upb yp vdd pmos_slvt l=20n nfin=16   $ up current 2% low at 0.45 V on cp, slow corner
Nupoff dump up yp vdd pmos_slvt l=20n nfin=16   $ same as the output switch
Ndnon cp dn yn vss nmos_slvt l=20n nfin=12   $ down current 1% low at 0.25 V on cp, slow corner
Ndnoff dump dnb yn vss nmos_slvt l=20n nfin=12   $ same as the output switch

* dump follower
Ntail tail iref vss vss nmos_lvt l=40n nfin=108   $ 19 uA, its gain holds dump within 25 mV of cp against the idle up and down difference at code 31
Ninp fold cp tail vss nmos_slvt l=40n nfin=128   $ works down to 0.25 V on cp at the tail density, offset 0.9 mV sigma
Ninn dump dump tail vss nmos_slvt l=40n nfin=128   $ matched to the other input
Nloadd fold fold vdd vdd pmos_lvt l=40n nfin=64   $ holds fold near 0.4 V, so the inputs see similar drains
Nloado dump fold vdd vdd pmos_lvt l=40n nfin=64   $ mirror of the load
Cdump dump vss {50f*cap_scale}   $ holds dump through the pump pulses

* wire loads
Cw_rp rp vss {wire_cap}
Cw_rn rn vss {wire_cap}
Cw_xpr xpr vss {wire_cap}
Cw_xpu xpu vss {wire_cap}
Cw_xpc xpc vss {wire_cap}
Cw_xnr xnr vss {wire_cap}
Cw_xnd xnd vss {wire_cap}
Cw_yp yp vss {wire_cap}
Cw_yn yn vss {wire_cap}
Cw_xns xns vss {wire_cap}
Cw_ys ys vss {wire_cap}
Cw_fracb fracb vss {wire_cap}
Cw_dump dump vss {wire_cap}
Cw_fold fold vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_db0 db0 vss {wire_cap}
Cw_db1 db1 vss {wire_cap}
Cw_db2 db2 vss {wire_cap}
Cw_db3 db3 vss {wire_cap}
Cw_db4 db4 vss {wire_cap}
Cw_dac0 dac0 vss {wire_cap}
Cw_dac1 dac1 vss {wire_cap}
Cw_dac2 dac2 vss {wire_cap}
Cw_dac3 dac3 vss {wire_cap}
Cw_dac4 dac4 vss {wire_cap}
.ends
