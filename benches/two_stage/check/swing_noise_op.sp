* swing_noise_op: operating point of the two_stage unity-gain buffer for the swing and noise second check

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* Run by hand from benches/two_stage/check/, because ngspice looks for ../../../designs in the working folder
* before the deck's own folder, and from anywhere else it may read another design.
.include ../../../designs/two_stage/two_stage.spice

* a deck run on its own gets 1.2 V, and the second check sets its corner's own supply
.param vdd=1.2

Vdd vdd 0 {vdd}
* bias current
* ibias_ua is signed, in uA. A positive value flows from vdd into ibias and a negative one
* from ibias to ground, and either way the 1.2 V source carries it.
.include ../../../designs/two_stage/bias.spice
* load, input common mode and slew step of the spec
.include ../../../designs/two_stage/conditions.spice
Ibias_in vdd ibias DC {max(ibias_ua, 0) * 1e-6}
Ibias_out ibias 0 DC {max(-ibias_ua, 0) * 1e-6}
Vinp inp 0 DC {vcm_v}
Xdut inp out out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}

.control
set numdgt=10
op
* The device paths are the schematic's, so this deck cannot run on an extracted netlist.
let supply_v = v(vdd)
let out_v = v(out)
let m6_vdsat_v = abs(@n.xdut.xm6.nsg13_lv_pmos[vdss])
let m7_vdsat_v = abs(@n.xdut.xm7.nsg13_lv_nmos[vdss])
print supply_v out_v m6_vdsat_v m7_vdsat_v
let m1_gm_s = @n.xdut.xm1.nsg13_lv_nmos[gm]
let m2_gm_s = @n.xdut.xm2.nsg13_lv_nmos[gm]
let m3_gm_s = @n.xdut.xm3.nsg13_lv_pmos[gm]
let m4_gm_s = @n.xdut.xm4.nsg13_lv_pmos[gm]
print m1_gm_s m2_gm_s m3_gm_s m4_gm_s
.endc

.end
