* op: operating point of every two_stage device (schematic only, not signed off)

* For another corner, change these sections and .temp.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
* a run by hand gets 1.2 V, and the search sets each corner's own supply
.param vdd=1.2

* Run by hand from benches/two_stage/, because ngspice looks for ../../designs in the working folder
* before the deck's own folder, and from anywhere else it may read another design.
.include ../../designs/two_stage/two_stage.spice

vdd vdd 0 {vdd}
* bias current
* ibias_ua is signed, in uA. A positive value flows from vdd into ibias and a negative one
* from ibias to ground, and either way the 1.2 V source carries it.
.include ../../designs/two_stage/bias.spice
* load, input common mode and slew step of the spec
.include ../../designs/two_stage/conditions.spice
Ibias_in vdd ibias DC {max(ibias_ua, 0) * 1e-6}
Ibias_out ibias 0 DC {max(-ibias_ua, 0) * 1e-6}
vinp inp 0 DC {vcm_v}
xdut inp out out vdd 0 ibias two_stage
cl out 0 {cload_pf * 1e-12}

* the same buffer at both ends of the slew step, each with its own supply and bias
vdd_lo vdd_lo 0 {vdd}
Ibias_in_lo vdd_lo ibias_lo DC {max(ibias_ua, 0) * 1e-6}
Ibias_out_lo ibias_lo 0 DC {max(-ibias_ua, 0) * 1e-6}
vinp_lo inp_lo 0 DC {step_lo_v}
xlo inp_lo out_lo out_lo vdd_lo 0 ibias_lo two_stage
cl_lo out_lo 0 {cload_pf * 1e-12}
vdd_hi vdd_hi 0 {vdd}
Ibias_in_hi vdd_hi ibias_hi DC {max(ibias_ua, 0) * 1e-6}
Ibias_out_hi ibias_hi 0 DC {max(-ibias_ua, 0) * 1e-6}
vinp_hi inp_hi 0 DC {step_hi_v}
xhi inp_hi out_hi out_hi vdd_hi 0 ibias_hi two_stage
cl_hi out_hi 0 {cload_pf * 1e-12}

.control
op
* supply current and node voltages
let idd_ua = -i(vdd)*1e6
print idd_ua
let v_tail = v(xdut.tail)
let v_n1 = v(xdut.n1)
let v_mir = v(xdut.mir)
let v_ibias = v(ibias)
let v_out = v(out)
print v_tail v_n1 v_mir v_ibias v_out

* The device paths are the schematic's, so this deck cannot run on an extracted netlist.
let m1_id_ua = abs(@n.xdut.xm1.nsg13_lv_nmos[ids])*1e6
let m1_gm_us = @n.xdut.xm1.nsg13_lv_nmos[gm]*1e6
let m1_gds_us = @n.xdut.xm1.nsg13_lv_nmos[gds]*1e6
let m1_gm_id = @n.xdut.xm1.nsg13_lv_nmos[gm]/abs(@n.xdut.xm1.nsg13_lv_nmos[ids])
let m1_vgs_v = abs(@n.xdut.xm1.nsg13_lv_nmos[vgs])
let m1_vds_v = abs(@n.xdut.xm1.nsg13_lv_nmos[vds])
let m1_vdsat_v = abs(@n.xdut.xm1.nsg13_lv_nmos[vdss])
let m1_vth_v = abs(@n.xdut.xm1.nsg13_lv_nmos[vth])
let m1_cgg_ff = @n.xdut.xm1.nsg13_lv_nmos[cgg]*1e15
print m1_id_ua m1_gm_us m1_gds_us m1_gm_id m1_vgs_v m1_vds_v m1_vdsat_v m1_cgg_ff m1_vth_v

let m2_id_ua = abs(@n.xdut.xm2.nsg13_lv_nmos[ids])*1e6
let m2_gm_us = @n.xdut.xm2.nsg13_lv_nmos[gm]*1e6
let m2_gds_us = @n.xdut.xm2.nsg13_lv_nmos[gds]*1e6
let m2_gm_id = @n.xdut.xm2.nsg13_lv_nmos[gm]/abs(@n.xdut.xm2.nsg13_lv_nmos[ids])
let m2_vgs_v = abs(@n.xdut.xm2.nsg13_lv_nmos[vgs])
let m2_vds_v = abs(@n.xdut.xm2.nsg13_lv_nmos[vds])
let m2_vdsat_v = abs(@n.xdut.xm2.nsg13_lv_nmos[vdss])
let m2_vth_v = abs(@n.xdut.xm2.nsg13_lv_nmos[vth])
let m2_cgg_ff = @n.xdut.xm2.nsg13_lv_nmos[cgg]*1e15
print m2_id_ua m2_gm_us m2_gds_us m2_gm_id m2_vgs_v m2_vds_v m2_vdsat_v m2_cgg_ff m2_vth_v

let m3_id_ua = abs(@n.xdut.xm3.nsg13_lv_pmos[ids])*1e6
let m3_gm_us = @n.xdut.xm3.nsg13_lv_pmos[gm]*1e6
let m3_gds_us = @n.xdut.xm3.nsg13_lv_pmos[gds]*1e6
let m3_gm_id = @n.xdut.xm3.nsg13_lv_pmos[gm]/abs(@n.xdut.xm3.nsg13_lv_pmos[ids])
let m3_vgs_v = abs(@n.xdut.xm3.nsg13_lv_pmos[vgs])
let m3_vds_v = abs(@n.xdut.xm3.nsg13_lv_pmos[vds])
let m3_vdsat_v = abs(@n.xdut.xm3.nsg13_lv_pmos[vdss])
let m3_vth_v = abs(@n.xdut.xm3.nsg13_lv_pmos[vth])
let m3_cgg_ff = @n.xdut.xm3.nsg13_lv_pmos[cgg]*1e15
print m3_id_ua m3_gm_us m3_gds_us m3_gm_id m3_vgs_v m3_vds_v m3_vdsat_v m3_cgg_ff m3_vth_v

let m4_id_ua = abs(@n.xdut.xm4.nsg13_lv_pmos[ids])*1e6
let m4_gm_us = @n.xdut.xm4.nsg13_lv_pmos[gm]*1e6
let m4_gds_us = @n.xdut.xm4.nsg13_lv_pmos[gds]*1e6
let m4_gm_id = @n.xdut.xm4.nsg13_lv_pmos[gm]/abs(@n.xdut.xm4.nsg13_lv_pmos[ids])
let m4_vgs_v = abs(@n.xdut.xm4.nsg13_lv_pmos[vgs])
let m4_vds_v = abs(@n.xdut.xm4.nsg13_lv_pmos[vds])
let m4_vdsat_v = abs(@n.xdut.xm4.nsg13_lv_pmos[vdss])
let m4_vth_v = abs(@n.xdut.xm4.nsg13_lv_pmos[vth])
let m4_cgg_ff = @n.xdut.xm4.nsg13_lv_pmos[cgg]*1e15
print m4_id_ua m4_gm_us m4_gds_us m4_gm_id m4_vgs_v m4_vds_v m4_vdsat_v m4_cgg_ff m4_vth_v

let m5_id_ua = abs(@n.xdut.xm5.nsg13_lv_nmos[ids])*1e6
let m5_gm_us = @n.xdut.xm5.nsg13_lv_nmos[gm]*1e6
let m5_gds_us = @n.xdut.xm5.nsg13_lv_nmos[gds]*1e6
let m5_gm_id = @n.xdut.xm5.nsg13_lv_nmos[gm]/abs(@n.xdut.xm5.nsg13_lv_nmos[ids])
let m5_vgs_v = abs(@n.xdut.xm5.nsg13_lv_nmos[vgs])
let m5_vds_v = abs(@n.xdut.xm5.nsg13_lv_nmos[vds])
let m5_vdsat_v = abs(@n.xdut.xm5.nsg13_lv_nmos[vdss])
let m5_vth_v = abs(@n.xdut.xm5.nsg13_lv_nmos[vth])
let m5_cgg_ff = @n.xdut.xm5.nsg13_lv_nmos[cgg]*1e15
print m5_id_ua m5_gm_us m5_gds_us m5_gm_id m5_vgs_v m5_vds_v m5_vdsat_v m5_cgg_ff m5_vth_v

let m6_id_ua = abs(@n.xdut.xm6.nsg13_lv_pmos[ids])*1e6
let m6_gm_us = @n.xdut.xm6.nsg13_lv_pmos[gm]*1e6
let m6_gds_us = @n.xdut.xm6.nsg13_lv_pmos[gds]*1e6
let m6_gm_id = @n.xdut.xm6.nsg13_lv_pmos[gm]/abs(@n.xdut.xm6.nsg13_lv_pmos[ids])
let m6_vgs_v = abs(@n.xdut.xm6.nsg13_lv_pmos[vgs])
let m6_vds_v = abs(@n.xdut.xm6.nsg13_lv_pmos[vds])
let m6_vdsat_v = abs(@n.xdut.xm6.nsg13_lv_pmos[vdss])
let m6_vth_v = abs(@n.xdut.xm6.nsg13_lv_pmos[vth])
let m6_cgg_ff = @n.xdut.xm6.nsg13_lv_pmos[cgg]*1e15
print m6_id_ua m6_gm_us m6_gds_us m6_gm_id m6_vgs_v m6_vds_v m6_vdsat_v m6_cgg_ff m6_vth_v

let m7_id_ua = abs(@n.xdut.xm7.nsg13_lv_nmos[ids])*1e6
let m7_gm_us = @n.xdut.xm7.nsg13_lv_nmos[gm]*1e6
let m7_gds_us = @n.xdut.xm7.nsg13_lv_nmos[gds]*1e6
let m7_gm_id = @n.xdut.xm7.nsg13_lv_nmos[gm]/abs(@n.xdut.xm7.nsg13_lv_nmos[ids])
let m7_vgs_v = abs(@n.xdut.xm7.nsg13_lv_nmos[vgs])
let m7_vds_v = abs(@n.xdut.xm7.nsg13_lv_nmos[vds])
let m7_vdsat_v = abs(@n.xdut.xm7.nsg13_lv_nmos[vdss])
let m7_vth_v = abs(@n.xdut.xm7.nsg13_lv_nmos[vth])
let m7_cgg_ff = @n.xdut.xm7.nsg13_lv_nmos[cgg]*1e15
print m7_id_ua m7_gm_us m7_gds_us m7_gm_id m7_vgs_v m7_vds_v m7_vdsat_v m7_cgg_ff m7_vth_v

let m8_id_ua = abs(@n.xdut.xm8.nsg13_lv_nmos[ids])*1e6
let m8_gm_us = @n.xdut.xm8.nsg13_lv_nmos[gm]*1e6
let m8_gds_us = @n.xdut.xm8.nsg13_lv_nmos[gds]*1e6
let m8_gm_id = @n.xdut.xm8.nsg13_lv_nmos[gm]/abs(@n.xdut.xm8.nsg13_lv_nmos[ids])
let m8_vgs_v = abs(@n.xdut.xm8.nsg13_lv_nmos[vgs])
let m8_vds_v = abs(@n.xdut.xm8.nsg13_lv_nmos[vds])
let m8_vdsat_v = abs(@n.xdut.xm8.nsg13_lv_nmos[vdss])
let m8_vth_v = abs(@n.xdut.xm8.nsg13_lv_nmos[vth])
let m8_cgg_ff = @n.xdut.xm8.nsg13_lv_nmos[cgg]*1e15
print m8_id_ua m8_gm_us m8_gds_us m8_gm_id m8_vgs_v m8_vds_v m8_vdsat_v m8_cgg_ff m8_vth_v

* headroom VDS - VDSsat of every device but the bias diode, at the common mode (cm) and
* both step ends (lo, hi)
let m1_room_cm_mv = (abs(@n.xdut.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm1.nsg13_lv_nmos[vdss]))*1e3
let m1_room_lo_mv = (abs(@n.xlo.xm1.nsg13_lv_nmos[vds]) - abs(@n.xlo.xm1.nsg13_lv_nmos[vdss]))*1e3
let m1_room_hi_mv = (abs(@n.xhi.xm1.nsg13_lv_nmos[vds]) - abs(@n.xhi.xm1.nsg13_lv_nmos[vdss]))*1e3
print m1_room_cm_mv m1_room_lo_mv m1_room_hi_mv
let m2_room_cm_mv = (abs(@n.xdut.xm2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm2.nsg13_lv_nmos[vdss]))*1e3
let m2_room_lo_mv = (abs(@n.xlo.xm2.nsg13_lv_nmos[vds]) - abs(@n.xlo.xm2.nsg13_lv_nmos[vdss]))*1e3
let m2_room_hi_mv = (abs(@n.xhi.xm2.nsg13_lv_nmos[vds]) - abs(@n.xhi.xm2.nsg13_lv_nmos[vdss]))*1e3
print m2_room_cm_mv m2_room_lo_mv m2_room_hi_mv
let m3_room_cm_mv = (abs(@n.xdut.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm3.nsg13_lv_pmos[vdss]))*1e3
let m3_room_lo_mv = (abs(@n.xlo.xm3.nsg13_lv_pmos[vds]) - abs(@n.xlo.xm3.nsg13_lv_pmos[vdss]))*1e3
let m3_room_hi_mv = (abs(@n.xhi.xm3.nsg13_lv_pmos[vds]) - abs(@n.xhi.xm3.nsg13_lv_pmos[vdss]))*1e3
print m3_room_cm_mv m3_room_lo_mv m3_room_hi_mv
let m4_room_cm_mv = (abs(@n.xdut.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm4.nsg13_lv_pmos[vdss]))*1e3
let m4_room_lo_mv = (abs(@n.xlo.xm4.nsg13_lv_pmos[vds]) - abs(@n.xlo.xm4.nsg13_lv_pmos[vdss]))*1e3
let m4_room_hi_mv = (abs(@n.xhi.xm4.nsg13_lv_pmos[vds]) - abs(@n.xhi.xm4.nsg13_lv_pmos[vdss]))*1e3
print m4_room_cm_mv m4_room_lo_mv m4_room_hi_mv
let m5_room_cm_mv = (abs(@n.xdut.xm5.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm5.nsg13_lv_nmos[vdss]))*1e3
let m5_room_lo_mv = (abs(@n.xlo.xm5.nsg13_lv_nmos[vds]) - abs(@n.xlo.xm5.nsg13_lv_nmos[vdss]))*1e3
let m5_room_hi_mv = (abs(@n.xhi.xm5.nsg13_lv_nmos[vds]) - abs(@n.xhi.xm5.nsg13_lv_nmos[vdss]))*1e3
print m5_room_cm_mv m5_room_lo_mv m5_room_hi_mv
let m6_room_cm_mv = (abs(@n.xdut.xm6.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm6.nsg13_lv_pmos[vdss]))*1e3
let m6_room_lo_mv = (abs(@n.xlo.xm6.nsg13_lv_pmos[vds]) - abs(@n.xlo.xm6.nsg13_lv_pmos[vdss]))*1e3
let m6_room_hi_mv = (abs(@n.xhi.xm6.nsg13_lv_pmos[vds]) - abs(@n.xhi.xm6.nsg13_lv_pmos[vdss]))*1e3
print m6_room_cm_mv m6_room_lo_mv m6_room_hi_mv
let m7_room_cm_mv = (abs(@n.xdut.xm7.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm7.nsg13_lv_nmos[vdss]))*1e3
let m7_room_lo_mv = (abs(@n.xlo.xm7.nsg13_lv_nmos[vds]) - abs(@n.xlo.xm7.nsg13_lv_nmos[vdss]))*1e3
let m7_room_hi_mv = (abs(@n.xhi.xm7.nsg13_lv_nmos[vds]) - abs(@n.xhi.xm7.nsg13_lv_nmos[vdss]))*1e3
print m7_room_cm_mv m7_room_lo_mv m7_room_hi_mv
.endc
.end
