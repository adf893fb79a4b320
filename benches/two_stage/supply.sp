* supply: supply current of the two_stage unity-gain buffer at 0.6 V, 2 pF load, operating point
* Prints idd_ua: all current from the 1.2 V source, the bias current included.
* Hand run, from the project root or this folder, with the kit's .spiceinit in the
* working folder and PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk:  ngspice -b benches/two_stage/supply.sp
* signoff drops the .lib lines and the cell below and supplies its own.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* path relative to this deck's folder: ngspice and signoff both resolve it there
.include ../../designs/two_stage/two_stage.spice

.param vdd=1.2

Vdd vdd 0 {vdd}
* bias current from designs/two_stage/bias.spice (uA, signed): into ibias from vdd when
* positive, out of ibias to ground when negative; either way the 1.2 V source carries it
.include ../../designs/two_stage/bias.spice
Ibias_in vdd ibias DC {max(ibias_ua, 0) * 1e-6}
Ibias_out ibias 0 DC {max(-ibias_ua, 0) * 1e-6}
Vinp inp 0 DC 0.6
* unity-gain buffer: inn wired to out
Xdut inp out out vdd 0 ibias two_stage
Cload out 0 2p

.control
op
* uA; i(vdd) is negative while the source delivers current
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc

.end
