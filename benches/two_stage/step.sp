* step: small step on the two_stage unity-gain buffer, the output's swing early and late

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* Run by hand from benches/two_stage/, because ngspice looks for ../../designs in the working folder
* before the deck's own folder, and from anywhere else it may read another design.
.include ../../designs/two_stage/two_stage.spice

* a run by hand gets 1.2 V, and the study sets its corner's own supply
.param vdd=1.2

Vdd vdd 0 {vdd}
* bias current
* ibias_ua is signed, in uA. A positive value flows from vdd into ibias and a negative one
* from ibias to ground, and either way the 1.2 V source carries it.
.include ../../designs/two_stage/bias.spice
* load, input common mode and slew step of the spec
.include ../../designs/two_stage/conditions.spice
Ibias_in vdd ibias DC {max(ibias_ua, 0) * 1e-6}
Ibias_out ibias 0 DC {max(-ibias_ua, 0) * 1e-6}
* 1 mV keeps a stable buffer linear, so its ringing decays at the rate of its poles
Vinp inp 0 DC {vcm_v} PULSE({vcm_v} {vcm_v + 1m} 20n 1n 1n 1 2)
Xdut inp out out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}

.control
tran 1n 4000n 0 1n
* peak-to-peak of v(out) in a window after the step and in the last one
meas tran early_max max v(out) from=20n to=1020n
meas tran early_min min v(out) from=20n to=1020n
meas tran late_max max v(out) from=3000n to=4000n
meas tran late_min min v(out) from=3000n to=4000n
let early_pp = early_max - early_min
let late_pp = late_max - late_min
let v_final = v(out)[length(v(out)) - 1]
print early_pp late_pp v_final
.endc

.end
