* two_stage: sized by cutline size from specs/two_stage.yaml, seed 1, 1000 trials, study two_stage-t1000-162896c71a6d, trial 983
.subckt two_stage inp inn out vdd vss ibias
XM1 mir inn tail vss sg13_lv_nmos w=16.76u l=3.1u ng=4
XM2 n1 inp tail vss sg13_lv_nmos w=16.76u l=3.1u ng=4
XM3 mir mir vdd vdd sg13_lv_pmos w=14.63u l=1.07u ng=7
XM4 n1 mir vdd vdd sg13_lv_pmos w=14.63u l=1.07u ng=7
XM5 tail ibias vss vss sg13_lv_nmos w=3.86u l=2.03u ng=1
XM6 out n1 vdd vdd sg13_lv_pmos w=78.3u l=0.36u ng=10
XM7 out ibias vss vss sg13_lv_nmos w=15.44u l=2.03u ng=4
XM8 ibias ibias vss vss sg13_lv_nmos w=3.86u l=2.03u ng=1
XRz n1 nz vss rppd w=1u l=29.53u b=0
XCc nz out cap_cmim w=20.28u l=20.28u
.ends two_stage
