* two_stage: Miller-compensated two-stage op-amp with nulling resistor (IHP SG13G2, 1.2 V)
* Hand-sized: docs/two_stage-hand.md. Single source of sizes for the layout and sign-off.
* Widths: w = ng fingers x finger width, each finger on the 10 nm grid.
* NMOS input pair, PMOS mirror load, PMOS second stage, NMOS tail and sink mirrored from ibias.
* Ports: inp inn out vdd vss ibias (ibias: 10 uA bias current fed into the pin).
.subckt two_stage inp inn out vdd vss ibias
* first stage: M1 (gate inn) drives the mirror diode, M2 (gate inp) drives n1; 10 uA each
XM1 mir inn tail vss sg13_lv_nmos w=20u l=4u ng=4
XM2 n1 inp tail vss sg13_lv_nmos w=20u l=4u ng=4
XM3 mir mir vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XM4 n1 mir vdd vdd sg13_lv_pmos w=10u l=1u ng=2
* tail: 2 x M8 = 20 uA
XM5 tail ibias vss vss sg13_lv_nmos w=14u l=4u ng=2
* second stage: M6 common source (short L keeps the n1 node light), M7 sink 10 x M8 = 100 uA
XM6 out n1 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20
XM7 out ibias vss vss sg13_lv_nmos w=70u l=4u ng=10
* bias diode, 10 uA from the ibias pin
XM8 ibias ibias vss vss sg13_lv_nmos w=7u l=4u ng=1
* compensation: Rz (5.24 kohm) from n1 to nz; Cc (0.726 pF) PLUS (TopMetal1) on nz, MINUS (Metal5) on out
XRz n1 nz vss rppd w=1u l=20u b=0
XCc nz out cap_cmim w=22u l=22u
.ends two_stage
