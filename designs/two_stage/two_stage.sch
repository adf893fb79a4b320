v {xschem version=3.4.7 file_version=1.2
* written by cutline views from designs/two_stage/two_stage.spice
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -400 0 1 {name=M3 w=68.28u l=0.73u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -400 0 0 {name=M4 w=68.28u l=0.73u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -200 0 0 {name=M1 w=32.8u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -200 0 1 {name=M2 w=32.8u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M5 w=15.7u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 0 0 1 {name=M8 w=7.85u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -400 0 0 {name=M6 w=344.28u l=0.4u ng=76 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M7 w=47.1u l=4u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 -240 0 0 {name=Rz w=1e-6 l=11.47e-6 b=0 m=1 body=vss model=rppd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 -140 0 0 {name=Cc w=25.77e-6 l=25.77e-6 m=1 model=cap_cmim spiceprefix=X}
N -200 -370 -200 -330 {}
N -200 -330 -200 -230 {}
N -200 -330 -100 -330 {}
N -100 -330 -100 -400 {}
N -160 -400 -100 -400 {}
N -100 -400 160 -400 {}
C {devices/lab_pin.sym} -100 -330 0 0 {name=l1 lab=mir}
N 200 -370 200 -300 {}
N 200 -300 200 -230 {}
N 200 -300 440 -300 {}
N 440 -300 560 -300 {}
N 560 -300 560 -400 {}
N 560 -400 600 -400 {}
N 440 -300 440 -270 {}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l2 lab=n1}
N 440 -210 440 -190 {}
N 440 -190 440 -170 {}
C {devices/lab_pin.sym} 440 -190 0 0 {name=l3 lab=nz}
N 640 -370 640 -260 {}
N 640 -260 640 -90 {}
N 640 -90 640 -30 {}
N 440 -110 440 -90 {}
N 440 -90 640 -90 {}
N 640 -260 720 -260 {}
C {devices/opin.sym} 720 -260 0 0 {name=p4 lab=out}
N -200 -170 -200 -120 {}
N -200 -120 0 -120 {}
N 0 -120 200 -120 {}
N 200 -120 200 -170 {}
N 0 -120 0 -30 {}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l5 lab=tail}
N -200 -30 -200 -60 {}
N -200 -60 -120 -60 {}
N -120 -60 -120 0 {}
N -160 0 -120 0 {}
N -120 0 -40 0 {}
N -320 -60 -200 -60 {}
C {devices/ipin.sym} -320 -60 0 0 {name=p6 lab=ibias}
N 560 0 600 0 {}
C {devices/lab_pin.sym} 560 0 0 0 {name=l7 lab=ibias}
N -320 -200 -240 -200 {}
C {devices/ipin.sym} -320 -200 0 0 {name=p8 lab=inn}
N 240 -200 320 -200 {}
C {devices/ipin.sym} 320 -200 2 0 {name=p9 lab=inp}
N -200 -400 -290 -400 {}
N -290 -400 -290 -460 {}
N -200 -430 -200 -460 {}
N 200 -400 290 -400 {}
N 290 -400 290 -460 {}
N 200 -430 200 -460 {}
N 640 -400 730 -400 {}
N 730 -400 730 -460 {}
N 640 -430 640 -460 {}
N -200 0 -290 0 {}
N -290 0 -290 60 {}
N -200 30 -200 60 {}
N 0 0 90 0 {}
N 90 0 90 60 {}
N 0 30 0 60 {}
N 640 0 730 0 {}
N 730 0 730 60 {}
N 640 30 640 60 {}
N -320 -460 -290 -460 {}
N -290 -460 -200 -460 {}
N -200 -460 200 -460 {}
N 200 -460 290 -460 {}
N 290 -460 640 -460 {}
N 640 -460 730 -460 {}
N -320 60 -290 60 {}
N -290 60 -200 60 {}
N -200 60 0 60 {}
N 0 60 90 60 {}
N 90 60 640 60 {}
N 640 60 730 60 {}
C {devices/iopin.sym} -320 -460 2 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -320 60 2 0 {name=p11 lab=vss}
N -200 -200 -110 -200 {}
C {devices/lab_pin.sym} -110 -200 2 0 {name=l12 lab=vss}
N 200 -200 110 -200 {}
C {devices/lab_pin.sym} 110 -200 0 0 {name=l13 lab=vss}
T {two_stage} -320 -540 0 0 0.4 0.4 {}
