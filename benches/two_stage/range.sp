* range: input range of the two_stage unity-gain buffer (schematic only, not signed off)

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* Run by hand from benches/two_stage/, because ngspice looks for ../../designs in the working folder
* before the deck's own folder, and from anywhere else it may read another design.
.include ../../designs/two_stage/two_stage.spice

* a run by hand gets 1.2 V, and the model's comparison sets each corner's own supply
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
* the common mode as a node, for the sweep's start index
Vcm cm 0 DC {vcm_v}
Xdut inp out out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}

.control
* The device paths are the schematic's, so this deck cannot run on an extracted netlist.
save all @n.xdut.xm5.nsg13_lv_nmos[vdss] @n.xdut.xm1.nsg13_lv_nmos[vdss]
dc vinp 0 1.2 2m
let vin = v(inp)
* k0 is the sweep's point nearest the common mode of the other benches
let idx = vector(length(vin))
let dist = abs(vin - v(cm))
let k0 = vecmax((dist le vecmin(dist)) * idx)
let last = length(vin) - 1

* low end: the tail leaves saturation, V(tail) = VDSsat of M5
let tail_margin = v(xdut.tail) - @n.xdut.xm5.nsg13_lv_nmos[vdss]
let k = k0
while k gt 0
  if tail_margin[k - 1] lt 0
    break
  end
  let k = k - 1
end
let vin_lo_v = vin[k]

* high end: M1 leaves saturation, V(mir) - V(tail) = VDSsat of M1
let m1_margin = v(xdut.mir) - v(xdut.tail) - @n.xdut.xm1.nsg13_lv_nmos[vdss]
let k = k0
while k lt last
  if m1_margin[k + 1] lt 0
    break
  end
  let k = k + 1
end
let vin_hi_v = vin[k]

* the same ends where the buffer's error has moved by 1 mV from its value at the common mode
let dev = abs(v(out) - vin - v(out)[k0] + vin[k0])
let k = k0
while k gt 0
  if dev[k - 1] gt 1e-3
    break
  end
  let k = k - 1
end
let track_lo_v = vin[k]
let k = k0
while k lt last
  if dev[k + 1] gt 1e-3
    break
  end
  let k = k + 1
end
let track_hi_v = vin[k]
print vin_lo_v vin_hi_v track_lo_v track_hi_v
.endc

.end
