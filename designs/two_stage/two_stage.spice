* two_stage: sized by cutline size from specs/two_stage.yaml, seed 1, 2000 trials, study two_stage-t2000-16311e8e54e1, trial 1627
.subckt two_stage inp inn out vdd vss ibias
XM1 mir inn tail vss sg13_lv_nmos w=17.14u l=1.97u ng=2
XM2 n1 inp tail vss sg13_lv_nmos w=17.14u l=1.97u ng=2
XM3 mir mir vdd vdd sg13_lv_pmos w=49.72u l=1.09u ng=11
XM4 n1 mir vdd vdd sg13_lv_pmos w=49.72u l=1.09u ng=11
XM5 tail ibias vss vss sg13_lv_nmos w=8.46u l=4.25u ng=1
XM6 out n1 vdd vdd sg13_lv_pmos w=134.52u l=0.33u ng=19
XM7 out ibias vss vss sg13_lv_nmos w=42.3u l=4.25u ng=5
XM8 ibias ibias vss vss sg13_lv_nmos w=8.46u l=4.25u ng=1
XRz n1 nz vss rppd w=1u l=34.19u b=0
XCc nz out cap_cmim w=20.92u l=20.92u
.ends two_stage
