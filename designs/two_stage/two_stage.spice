* two_stage: sized by cutline size from specs/two_stage.yaml, seed 1, 300 trials, study two_stage-t300-5df26a7a08c5, trial 257
.subckt two_stage inp inn out vdd vss ibias
XM1 mir inn tail vss sg13_lv_nmos w=13.68u l=2.86u ng=4
XM2 n1 inp tail vss sg13_lv_nmos w=13.68u l=2.86u ng=4
XM3 mir mir vdd vdd sg13_lv_pmos w=14.2u l=0.84u ng=5
XM4 n1 mir vdd vdd sg13_lv_pmos w=14.2u l=0.84u ng=5
XM5 tail ibias vss vss sg13_lv_nmos w=12.39u l=2.64u ng=3
XM6 out n1 vdd vdd sg13_lv_pmos w=116.96u l=0.58u ng=16
XM7 out ibias vss vss sg13_lv_nmos w=33.04u l=2.64u ng=8
XM8 ibias ibias vss vss sg13_lv_nmos w=4.13u l=2.64u ng=1
XRz n1 nz vss rppd w=1u l=22.21u b=0
XCc nz out cap_cmim w=22.9u l=22.9u
.ends two_stage
