* amp_lp: sized by cutline size from specs/amp_lp.yaml, seed 1, 3000 trials, study amp_lp-t3000-81d90ac05f30, trial 2983
.subckt amp_lp inp inn out vdd vss ibias
XM1 mir inn tail vss sg13_lv_nmos w=2.76u l=4.75u ng=2
XM2 n1 inp tail vss sg13_lv_nmos w=2.76u l=4.75u ng=2
XM3 mir mir vdd vdd sg13_lv_pmos w=9.82u l=3.69u ng=2
XM4 n1 mir vdd vdd sg13_lv_pmos w=9.82u l=3.69u ng=2
XM5 tail ibias vss vss sg13_lv_nmos w=1.39u l=5.04u ng=1
XM6 out n1 vdd vdd sg13_lv_pmos w=66.82u l=0.62u ng=13
XM7 out ibias vss vss sg13_lv_nmos w=13.9u l=5.04u ng=10
XM8 ibias ibias vss vss sg13_lv_nmos w=1.39u l=5.04u ng=1
XRz n1 nz vss rppd w=1u l=218.14u b=0
XCc nz out cap_cmim w=11.2u l=11.2u
.ends amp_lp
