* off_grid: two_stage with XM5 off the 10 nm finger grid
.subckt two_stage inp inn out vdd vss ibias
* Every size but that of XM5 is as in designs/two_stage/two_stage.spice (doc/two_stage-hand.md).
* input pair and mirror load, 10 uA a side
XM1 mir inn tail vss sg13_lv_nmos w=20u l=4u ng=4
XM2 n1 inp tail vss sg13_lv_nmos w=20u l=4u ng=4
XM3 mir mir vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XM4 n1 mir vdd vdd sg13_lv_pmos w=10u l=1u ng=2
* tail, 2 x M8 = 20 uA
* XM5 has w=1.165u over 4 fingers, a finger of 291.25 nm, and the layout must refuse it.
XM5 tail ibias vss vss sg13_lv_nmos w=1.165u l=4u ng=4
* second stage, M7 10 x M8 = 100 uA
* M6 has a short L to keep the n1 node light.
XM6 out n1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20
XM7 out ibias vss vss sg13_lv_nmos w=70u l=4u ng=10
* bias diode, 10 uA from the ibias pin
XM8 ibias ibias vss vss sg13_lv_nmos w=7u l=4u ng=1
* compensation
* The cmim PLUS plate (TopMetal1) is on nz and MINUS (Metal5) on out.
XRz n1 nz vss rppd w=1u l=20u b=0
XCc nz out cap_cmim w=22u l=22u
.ends two_stage
