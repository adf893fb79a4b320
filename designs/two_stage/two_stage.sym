v {xschem version=3.4.7 file_version=1.2
* written by cutline views from designs/two_stage/two_stage.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
L 4 -100 -30 -80 -30 {}
T {inp} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
L 4 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 100 0 80 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
T {vss} 0 43 0 0 0.2 0.2 {hcenter=true}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
L 4 -100 40 -80 40 {}
T {ibias} -75 34 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -75 0 0 0.2 0.2 {}
