* loop_lc: open-loop AC of the two_stage buffer, L/C check of loop.sp

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* relative to this deck's folder
.include ../../designs/two_stage/two_stage.spice

.param vdd=1.2

Vdd vdd 0 {vdd}
* bias current, as in loop.sp
.include ../../designs/two_stage/bias.spice
* load, input common mode and slew step of the spec
.include ../../designs/two_stage/conditions.spice
Ibias_in vdd ibias DC {max(ibias_ua, 0) * 1e-6}
Ibias_out ibias 0 DC {max(-ibias_ua, 0) * 1e-6}
Vinp inp 0 DC {vcm_v}
Xdut inp inn out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}
* L/C loop break
* The 1 GH closes the loop at DC only, and inn is driven with 1 V AC through 1 F. Unlike in
* loop.sp, out is not loaded by the inn pin here.
Lfb out inn 1G
Cac inn drive 1
Vac drive 0 DC 0 AC 1

.control
ac dec 50 1 10g
* loop gain
let t = -v(out) / v(inn)
let tdb = db(t)
* unwrapped phase in deg, near 0 at DC for +A
let tph = cph(t) * 180 / pi
* figures by ngspice meas, at the last 0 dB crossing
meas ac lc_dc_gain_db find tdb at=1
meas ac lc_ugf_hz when tdb=0 cross=last
meas ac lc_ph_deg find tph at=lc_ugf_hz
let lc_ugf_mhz = lc_ugf_hz / 1e6
let lc_pm_deg = 180 + lc_ph_deg
print lc_ugf_mhz
print lc_pm_deg
.endc

.end
