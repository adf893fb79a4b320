** XM5, the tail, left out
.subckt two_stage inp inn out vdd vss ibias
*.PININFO out:O ibias:I inn:I inp:I vdd:B vss:B
XM3 net1 net1 vdd vdd sg13_lv_pmos w=24.16u l=0.73u ng=4 m=1
XM4 net2 net1 vdd vdd sg13_lv_pmos w=24.16u l=0.73u ng=4 m=1
XM1 net1 inn net3 vss sg13_lv_nmos w=13.68u l=1.74u ng=4 m=1
XM2 net2 inp net3 vss sg13_lv_nmos w=13.68u l=1.74u ng=4 m=1
XM8 ibias ibias vss vss sg13_lv_nmos w=7.46u l=4u ng=1 m=1
XM6 out net2 vdd vdd sg13_lv_pmos w=134.1u l=0.4u ng=30 m=1
XM7 out ibias vss vss sg13_lv_nmos w=37.3u l=4u ng=5 m=1
XRz net2 net4 vss rppd w=1e-6 l=26.17e-6 m=1 b=0
XCc net4 out cap_cmim w=18.2e-6 l=18.2e-6 m=1
.ends
