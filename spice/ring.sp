* ring oscillator
.subckt ring vctrl b0 b1 b2 b3 b4 out vdd vss

* band bit buffers
Ninvert0_p b0_n b0 vdd vdd pmos_lvt l=20n nfin=1 $ static bit, minimum
Ninvert0_n b0_n b0 vss vss nmos_lvt l=20n nfin=1 $ static bit, minimum
Ndrive0_p b0_buf b0_n vdd vdd pmos_lvt l=20n nfin=2 $ holds three switch gates against plate coupling
Ndrive0_n b0_buf b0_n vss vss nmos_lvt l=20n nfin=2 $ holds three switch gates against plate coupling
Ninvert1_p b1_n b1 vdd vdd pmos_lvt l=20n nfin=1 $ static bit, minimum
Ninvert1_n b1_n b1 vss vss nmos_lvt l=20n nfin=1 $ static bit, minimum
Ndrive1_p b1_buf b1_n vdd vdd pmos_lvt l=20n nfin=2 $ holds three switch gates against plate coupling
Ndrive1_n b1_buf b1_n vss vss nmos_lvt l=20n nfin=2 $ holds three switch gates against plate coupling
Ninvert2_p b2_n b2 vdd vdd pmos_lvt l=20n nfin=1 $ static bit, minimum
Ninvert2_n b2_n b2 vss vss nmos_lvt l=20n nfin=1 $ static bit, minimum
Ndrive2_p b2_buf b2_n vdd vdd pmos_lvt l=20n nfin=2 $ holds three switch gates against plate coupling
Ndrive2_n b2_buf b2_n vss vss nmos_lvt l=20n nfin=2 $ holds three switch gates against plate coupling
Ninvert3_p b3_n b3 vdd vdd pmos_lvt l=20n nfin=1 $ static bit, minimum
Ninvert3_n b3_n b3 vss vss nmos_lvt l=20n nfin=1 $ static bit, minimum
Ndrive3_p b3_buf b3_n vdd vdd pmos_lvt l=20n nfin=2 $ holds three switch gates against plate coupling
Ndrive3_n b3_buf b3_n vss vss nmos_lvt l=20n nfin=2 $ holds three switch gates against plate coupling
Ninvert4_p b4_n b4 vdd vdd pmos_lvt l=20n nfin=1 $ static bit, minimum
Ninvert4_n b4_n b4 vss vss nmos_lvt l=20n nfin=1 $ static bit, minimum
Ndrive4_p b4_buf b4_n vdd vdd pmos_lvt l=20n nfin=2 $ holds three switch gates against plate coupling
Ndrive4_n b4_buf b4_n vss vss nmos_lvt l=20n nfin=2 $ holds three switch gates against plate coupling
Cw_b0_n b0_n vss {wire_cap}
Cw_b1_n b1_n vss {wire_cap}
Cw_b2_n b2_n vss {wire_cap}
Cw_b3_n b3_n vss {wire_cap}
Cw_b4_n b4_n vss {wire_cap}
Cw_b0_buf b0_buf vss {wire_cap}
Cw_b1_buf b1_buf vss {wire_cap}
Cw_b2_buf b2_buf vss {wire_cap}
Cw_b3_buf b3_buf vss {wire_cap}
Cw_b4_buf b4_buf vss {wire_cap}

* stage 1, out to node1
* Each footer has a bleed nMOS beside it that keeps part of the fall current
* fixed. This starves the ring lightly and keeps ln f straight in vctrl.
* The stages are alike, so a bench presets node1 to start the ring.
Nrise1 node1 out vdd vdd pmos_lvt l=40n nfin=240 $ quick rise, so the footer sets most of the period up to 0.45 V
Nfall1 node1 out foot1 vss nmos_lvt l=40n nfin=360 $ six times the footer, so the footer sets the fall
Nfoot1 foot1 vctrl vss vss nmos_slvt l=40n nfin=60 $ 1.6:1 to 1.8:1 tuning over 0.25 to 0.45 V beside the bleed
Nbleed1 foot1 vdd vss vss nmos_lvt l=40n nfin=18 $ fixed share of the fall current, straightens the low end
Cfixed1 node1 vss {20f*cap_scale} $ with the device load, puts code 0 near 10 GHz at 0.45 V
Cband1_0 node1 plate1_0 {4.3f*cap_scale} $ unit, adjacent codes step by 5.8% at most, at the slow corner
Cband1_1 node1 plate1_1 {8.6f*cap_scale} $ 2 units
Cband1_2 node1 plate1_2 {17.2f*cap_scale} $ 4 units
Cband1_3 node1 plate1_3 {34.4f*cap_scale} $ 8 units
Cband1_4 node1 plate1_4 {68.8f*cap_scale} $ 16 units
Nswitch1_0 plate1_0 b0_buf vss vss nmos_lvt l=20n nfin=8 $ 0.68 kohm, 3 ps with its capacitor
Nswitch1_1 plate1_1 b1_buf vss vss nmos_lvt l=20n nfin=16 $ 0.34 kohm, 3 ps with its capacitor
Nswitch1_2 plate1_2 b2_buf vss vss nmos_lvt l=20n nfin=32 $ 170 ohm, 3 ps with its capacitor
Nswitch1_3 plate1_3 b3_buf vss vss nmos_lvt l=20n nfin=64 $ 85 ohm, 3 ps with its capacitor
Nswitch1_4 plate1_4 b4_buf vss vss nmos_lvt l=20n nfin=128 $ 42 ohm, 3 ps with its capacitor
* At -40 C the off switches leak too little to define their plates, and the
* operating point can fail. 10 Mohm to vss defines them and leaves the band
* frequencies within 0.02%.
Rplate1_0 plate1_0 vss {10meg*res_scale}
Rplate1_1 plate1_1 vss {10meg*res_scale}
Rplate1_2 plate1_2 vss {10meg*res_scale}
Rplate1_3 plate1_3 vss {10meg*res_scale}
Rplate1_4 plate1_4 vss {10meg*res_scale}
Ndummy1_p dummy1 node1 vdd vdd pmos_lvt l=20n nfin=2 $ copy of the buffer input stage
Ndummy1_n dummy1 node1 vss vss nmos_lvt l=20n nfin=2 $ copy of the buffer input stage
Cw_node1 node1 vss {wire_cap}
Cw_foot1 foot1 vss {wire_cap}
Cw_plate1_0 plate1_0 vss {wire_cap}
Cw_plate1_1 plate1_1 vss {wire_cap}
Cw_plate1_2 plate1_2 vss {wire_cap}
Cw_plate1_3 plate1_3 vss {wire_cap}
Cw_plate1_4 plate1_4 vss {wire_cap}
Cw_dummy1 dummy1 vss {wire_cap}

* stage 2, node1 to node2
Nrise2 node2 node1 vdd vdd pmos_lvt l=40n nfin=240 $ quick rise, so the footer sets most of the period up to 0.45 V
Nfall2 node2 node1 foot2 vss nmos_lvt l=40n nfin=360 $ six times the footer, so the footer sets the fall
Nfoot2 foot2 vctrl vss vss nmos_slvt l=40n nfin=60 $ 1.6:1 to 1.8:1 tuning over 0.25 to 0.45 V beside the bleed
Nbleed2 foot2 vdd vss vss nmos_lvt l=40n nfin=18 $ fixed share of the fall current, straightens the low end
Cfixed2 node2 vss {20f*cap_scale} $ with the device load, puts code 0 near 10 GHz at 0.45 V
Cband2_0 node2 plate2_0 {4.3f*cap_scale} $ unit, adjacent codes step by 5.8% at most, at the slow corner
Cband2_1 node2 plate2_1 {8.6f*cap_scale} $ 2 units
Cband2_2 node2 plate2_2 {17.2f*cap_scale} $ 4 units
Cband2_3 node2 plate2_3 {34.4f*cap_scale} $ 8 units
Cband2_4 node2 plate2_4 {68.8f*cap_scale} $ 16 units
Nswitch2_0 plate2_0 b0_buf vss vss nmos_lvt l=20n nfin=8 $ 0.68 kohm, 3 ps with its capacitor
Nswitch2_1 plate2_1 b1_buf vss vss nmos_lvt l=20n nfin=16 $ 0.34 kohm, 3 ps with its capacitor
Nswitch2_2 plate2_2 b2_buf vss vss nmos_lvt l=20n nfin=32 $ 170 ohm, 3 ps with its capacitor
Nswitch2_3 plate2_3 b3_buf vss vss nmos_lvt l=20n nfin=64 $ 85 ohm, 3 ps with its capacitor
Nswitch2_4 plate2_4 b4_buf vss vss nmos_lvt l=20n nfin=128 $ 42 ohm, 3 ps with its capacitor
Rplate2_0 plate2_0 vss {10meg*res_scale}
Rplate2_1 plate2_1 vss {10meg*res_scale}
Rplate2_2 plate2_2 vss {10meg*res_scale}
Rplate2_3 plate2_3 vss {10meg*res_scale}
Rplate2_4 plate2_4 vss {10meg*res_scale}
Ndummy2_p dummy2 node2 vdd vdd pmos_lvt l=20n nfin=2 $ copy of the buffer input stage
Ndummy2_n dummy2 node2 vss vss nmos_lvt l=20n nfin=2 $ copy of the buffer input stage
Cw_node2 node2 vss {wire_cap}
Cw_foot2 foot2 vss {wire_cap}
Cw_plate2_0 plate2_0 vss {wire_cap}
Cw_plate2_1 plate2_1 vss {wire_cap}
Cw_plate2_2 plate2_2 vss {wire_cap}
Cw_plate2_3 plate2_3 vss {wire_cap}
Cw_plate2_4 plate2_4 vss {wire_cap}
Cw_dummy2 dummy2 vss {wire_cap}

* stage 3, node2 to out
* The buffer input stage on out is the third load, matching the dummies above.
Nrise3 out node2 vdd vdd pmos_lvt l=40n nfin=240 $ quick rise, so the footer sets most of the period up to 0.45 V
Nfall3 out node2 foot3 vss nmos_lvt l=40n nfin=360 $ six times the footer, so the footer sets the fall
Nfoot3 foot3 vctrl vss vss nmos_slvt l=40n nfin=60 $ 1.6:1 to 1.8:1 tuning over 0.25 to 0.45 V beside the bleed
Nbleed3 foot3 vdd vss vss nmos_lvt l=40n nfin=18 $ fixed share of the fall current, straightens the low end
Cfixed3 out vss {20f*cap_scale} $ with the device load, puts code 0 near 10 GHz at 0.45 V
Cband3_0 out plate3_0 {4.3f*cap_scale} $ unit, adjacent codes step by 5.8% at most, at the slow corner
Cband3_1 out plate3_1 {8.6f*cap_scale} $ 2 units
Cband3_2 out plate3_2 {17.2f*cap_scale} $ 4 units
Cband3_3 out plate3_3 {34.4f*cap_scale} $ 8 units
Cband3_4 out plate3_4 {68.8f*cap_scale} $ 16 units
Nswitch3_0 plate3_0 b0_buf vss vss nmos_lvt l=20n nfin=8 $ 0.68 kohm, 3 ps with its capacitor
Nswitch3_1 plate3_1 b1_buf vss vss nmos_lvt l=20n nfin=16 $ 0.34 kohm, 3 ps with its capacitor
Nswitch3_2 plate3_2 b2_buf vss vss nmos_lvt l=20n nfin=32 $ 170 ohm, 3 ps with its capacitor
Nswitch3_3 plate3_3 b3_buf vss vss nmos_lvt l=20n nfin=64 $ 85 ohm, 3 ps with its capacitor
Nswitch3_4 plate3_4 b4_buf vss vss nmos_lvt l=20n nfin=128 $ 42 ohm, 3 ps with its capacitor
Rplate3_0 plate3_0 vss {10meg*res_scale}
Rplate3_1 plate3_1 vss {10meg*res_scale}
Rplate3_2 plate3_2 vss {10meg*res_scale}
Rplate3_3 plate3_3 vss {10meg*res_scale}
Rplate3_4 plate3_4 vss {10meg*res_scale}
Cw_foot3 foot3 vss {wire_cap}
Cw_plate3_0 plate3_0 vss {wire_cap}
Cw_plate3_1 plate3_1 vss {wire_cap}
Cw_plate3_2 plate3_2 vss {wire_cap}
Cw_plate3_3 plate3_3 vss {wire_cap}
Cw_plate3_4 plate3_4 vss {wire_cap}
.ends ring
