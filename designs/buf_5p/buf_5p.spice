* buf_5p: sized by cutline size from specs/buf_5p.yaml, seed 1, 3000 trials, study buf_5p-t3000-958ed4435c2e, trial 2360
.subckt buf_5p inp inn out vdd vss ibias
XM1 mir inn tail vss sg13_lv_nmos w=9.6u l=2.38u ng=2
XM2 n1 inp tail vss sg13_lv_nmos w=9.6u l=2.38u ng=2
XM3 mir mir vdd vdd sg13_lv_pmos w=17.01u l=1.21u ng=3
XM4 n1 mir vdd vdd sg13_lv_pmos w=17.01u l=1.21u ng=3
XM5 tail ibias vss vss sg13_lv_nmos w=3.98u l=2.89u ng=1
XM6 out n1 vdd vdd sg13_lv_pmos w=101.52u l=0.31u ng=18
XM7 out ibias vss vss sg13_lv_nmos w=19.9u l=2.89u ng=5
XM8 ibias ibias vss vss sg13_lv_nmos w=3.98u l=2.89u ng=1
XRz n1 nz vss rppd w=1u l=56.12u b=0
XCc nz out cap_cmim w=22.46u l=22.46u
.ends buf_5p
