* two_stage.spice without its tail source M5
.subckt two_stage inp inn out vdd vss ibias
X0 mir__a0 inn__l0 tail__a0 vss__l0 sg13_lv_nmos w=8.38u l=3.1u
X1 mir inn__l0 tail__a1 vss__l1 sg13_lv_nmos w=8.38u l=3.1u
X2 n1__a0 inp tail__a0 vss__l0 sg13_lv_nmos w=8.38u l=3.1u
X3 n1 inp tail__a1 vss__l1 sg13_lv_nmos
+ w=8.38u l=3.1u
X4 mir mir vdd__l0 vdd__l1 sg13_lv_pmos w=14.63u l=1.07u
X5 n1 mir vdd__l0 vdd__l1 sg13_lv_pmos w=14.63u l=1.07u
X7 out__l0 n1 vdd__l0 vdd__l1 sg13_lv_pmos w=39.15u l=0.36u
X8 out__l1 n1 vdd__l0 vdd__l1 sg13_lv_pmos w=39.15u l=0.36u
X9 out ibias__l0 vss__l2 vss__l2 sg13_lv_nmos w=15.44u l=2.03u
X10 ibias ibias__l0 vss__l2 vss__l2 sg13_lv_nmos w=3.86u l=2.03u
X11 vss__l3 vss__l4 vss__l3 vss__l0 sg13_lv_nmos w=8.38u l=3.1u
X12 n1 nz vss rppd w=1u l=29.53u b=0
X13 nz out cap_cmim w=20.28u l=20.28u
R0 mir mir__a0 2
R1 inn inn__l0 2
R2 tail tail__a0 2
R3 tail tail__a1 2
R4 n1 n1__a0 2
R5 vdd vdd__l0 1
R6 vdd vdd__l1 1
R7 vss vss__l0 1
R8 vss vss__l1 1
R9 vss vss__l2 1
R10 vss vss__l3 1
R11 vss vss__l4 1
R12 ibias ibias__l0 1
R13 out out__l0 1
R14 out out__l1 1
C0 out 0 5f
.ends two_stage
