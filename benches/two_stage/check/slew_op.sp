* slew_op: tail, sink and compensation of the two_stage at both ends of the slew bench's output step (schematic)

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* Run by hand from benches/two_stage/check/, because ngspice looks for ../../../designs in the working folder
* before the deck's own folder, and from anywhere else it may read another design.
.include ../../../designs/two_stage/two_stage.spice

* a deck run on its own gets 1.2 V, and the check sets its corner's own supply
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

* The slew bench's inverting gain of -1 held at DC at each end of its output step, slew_lo_v
* where the rising edge starts and slew_hi_v where the falling one does. 1 GOhm each sets the gain
* at DC, as the bench's capacitors do in its edges.
Vinp inp 0 DC {vcm_v}
Vdrive drive 0 DC {2 * vcm_v - slew_lo_v}
Rin drive inn 1g
Rfb out inn 1g
Xdut inp inn out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}
Vdd_hi vdd_hi 0 {vdd}
Ibias_in_hi vdd_hi ibias_hi DC {max(ibias_ua, 0) * 1e-6}
Ibias_out_hi ibias_hi 0 DC {max(-ibias_ua, 0) * 1e-6}
Vdrive_hi drive_hi 0 DC {2 * vcm_v - slew_hi_v}
Rin_hi drive_hi inn_hi 1g
Rfb_hi out_hi inn_hi 1g
Xhi inp inn_hi out_hi vdd_hi 0 ibias_hi two_stage
Cload_hi out_hi 0 {cload_pf * 1e-12}

.control
op
* The device paths are the schematic's, so this deck cannot run on an extracted netlist.
let lo_i5_a = abs(@n.xdut.xm5.nsg13_lv_nmos[ids])
let lo_i7_a = abs(@n.xdut.xm7.nsg13_lv_nmos[ids])
let hi_i5_a = abs(@n.xhi.xm5.nsg13_lv_nmos[ids])
let hi_i7_a = abs(@n.xhi.xm7.nsg13_lv_nmos[ids])
let cc_f = @c.xdut.xcc.c1[capacitance]
let rz_ohm = @n.xdut.xrz.nr1[r_ac]
let cl_f = @cload[capacitance]
let lo_out_v = v(out)
let hi_out_v = v(out_hi)
print lo_i5_a lo_i7_a hi_i5_a hi_i7_a cc_f rz_ohm cl_f lo_out_v hi_out_v
.endc

.end
