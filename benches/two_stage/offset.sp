* offset: input offset of the two_stage unity-gain buffer

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* Run by hand from benches/two_stage/, because ngspice looks for ../../designs in the working folder
* before the deck's own folder, and from anywhere else it may read another design.
.include ../../designs/two_stage/two_stage.spice

* a run by hand gets 1.2 V, and signoff and the search set each corner's own supply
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
Vinp inp 0 DC {vcm_v}
* unity-gain buffer, inn on out
Xdut inp out out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}

.control
op
* signed, in mV
* The mismatch samples are drawn by signoff.
let vos_mv = (v(out) - v(inp)) * 1e3
print vos_mv
.endc

.end
