* filter stand-in, ideal switches
.subckt filter cp vctrl c1node hold wide preset trim vdd vss params: r=2.9k c1=48p c2=4.3p r3=5k c3=0.8p r2a=5.8k
Rmain cp series {r*res_scale}
R2a series c1node {r2a*res_scale}
Swide2a series c1node lock vss switch
C1a c1node vss {c1/9*cap_scale}
C1b c1held vss {c1*8/9*cap_scale}
S1lock c1held c1node lock vss switch
S1hold c1held hold wide vss switch
C2a cp vss {c2/9*cap_scale}
C2b c2held vss {c2*8/9*cap_scale}
S2lock c2held cp lock vss switch
S2hold c2held hold wide vss switch
R3 cp vctrl {r3*res_scale}
S3short cp vctrl wide vss switch
C3 c3held vss {c3*cap_scale}
S3lock c3held vctrl lock vss switch
S3hold c3held hold wide vss switch
Block lock vss V = v(vdd,vss) - v(wide,vss)
.model switch sw(vt=0.35 vh=0.01 ron=10 roff=1e12)
.ends filter
