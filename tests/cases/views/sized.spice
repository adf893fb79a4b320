* the sized netlist of two_stage that the view cases were written from (its sizing before the re-size for the input range)
.subckt two_stage inp inn out vdd vss ibias
XM1 mir inn tail vss sg13_lv_nmos w=13.68u l=1.74u ng=4
XM2 n1 inp tail vss sg13_lv_nmos w=13.68u l=1.74u ng=4
XM3 mir mir vdd vdd sg13_lv_pmos w=24.16u l=0.73u ng=4
XM4 n1 mir vdd vdd sg13_lv_pmos w=24.16u l=0.73u ng=4
XM5 tail ibias vss vss sg13_lv_nmos w=7.46u l=4u ng=1
XM6 out n1 vdd vdd sg13_lv_pmos w=134.1u l=0.4u ng=30
XM7 out ibias vss vss sg13_lv_nmos w=37.3u l=4u ng=5
XM8 ibias ibias vss vss sg13_lv_nmos w=7.46u l=4u ng=1
XRz n1 nz vss rppd w=1u l=26.17u b=0
XCc nz out cap_cmim w=18.2u l=18.2u
.ends two_stage
