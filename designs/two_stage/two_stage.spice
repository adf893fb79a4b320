* two_stage: sized by cutline size from specs/two_stage.yaml, seed 3, 1 trials, study two_stage-t1-9b60d5aa252c, trial 0
.subckt two_stage inp inn out vdd vss ibias
XM1 mir inn tail vss sg13_lv_nmos w=32.8u l=2u ng=8
XM2 n1 inp tail vss sg13_lv_nmos w=32.8u l=2u ng=8
XM3 mir mir vdd vdd sg13_lv_pmos w=68.28u l=0.73u ng=12
XM4 n1 mir vdd vdd sg13_lv_pmos w=68.28u l=0.73u ng=12
XM5 tail ibias vss vss sg13_lv_nmos w=15.7u l=4u ng=2
XM6 out n1 vdd vdd sg13_lv_pmos w=344.28u l=0.4u ng=76
XM7 out ibias vss vss sg13_lv_nmos w=47.1u l=4u ng=6
XM8 ibias ibias vss vss sg13_lv_nmos w=7.85u l=4u ng=1
XRz n1 nz vss rppd w=1u l=11.47u b=0
XCc nz out cap_cmim w=25.77u l=25.77u
.ends two_stage
