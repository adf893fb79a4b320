* two_stage: Miller two-stage op-amp with nulling resistor, hand-sized (doc/two_stage-hand.md)
.subckt two_stage inp inn out vdd vss ibias
* input pair and mirror load
XM1 mir inn tail vss sg13_lv_nmos w=20u l=4u ng=4
XM2 n1 inp tail vss sg13_lv_nmos w=20u l=4u ng=4
XM3 mir mir vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XM4 n1 mir vdd vdd sg13_lv_pmos w=10u l=1u ng=2
* tail, 2 x M8
XM5 tail ibias vss vss sg13_lv_nmos w=14u l=4u ng=2
* second stage; M6 is short to keep n1 light, M7 is 10 x M8
XM6 out n1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20
XM7 out ibias vss vss sg13_lv_nmos w=70u l=4u ng=10
* bias diode
XM8 ibias ibias vss vss sg13_lv_nmos w=7u l=4u ng=1
* compensation; the cmim PLUS plate (TopMetal1) is on nz, MINUS (Metal5) on out
XRz n1 nz vss rppd w=1u l=20u b=0
XCc nz out cap_cmim w=22u l=22u
.ends two_stage
