* pz: poles of the two_stage unity-gain buffer, with the small-signal values of every device

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* Run by hand from benches/two_stage/, because ngspice looks for ../../designs in the working folder
* before the deck's own folder, and from anywhere else it may read another design.
.include ../../designs/two_stage/two_stage.spice

* a deck run on its own gets 1.2 V, and the study sets its corner's own supply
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
Vinp inp 0 DC {vcm_v} AC 1
Xdut inp out out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}

.control
* ten digits, so that the linearised deck is written exactly
set numdgt=10
op
let v_out = v(out)
print v_out

* small-signal values, named device_quantity
* The device paths are the schematic's, so this deck cannot run on an extracted netlist.
foreach dev xm1 xm2 xm5 xm7 xm8
  foreach q gm gmb gds cdd cdg cds cdb cgd cgg cgs cgb csd csg css csb cbd cbg cbs cbb cgsol cgdol cjs cjd
    let {$dev}_{$q} = @n.xdut.{$dev}.nsg13_lv_nmos[{$q}]
    print {$dev}_{$q}
  end
end
foreach dev xm3 xm4 xm6
  foreach q gm gmb gds cdd cdg cds cdb cgd cgg cgs cgb csd csg css csb cbd cbg cbs cbb cgsol cgdol cjs cjd
    let {$dev}_{$q} = @n.xdut.{$dev}.nsg13_lv_pmos[{$q}]
    print {$dev}_{$q}
  end
end
let rz_ohm = @n.xdut.xrz.nr1[r_ac]
let cc_f = @c.xdut.xcc.c1[capacitance]
print rz_ohm cc_f

* closed-loop response at one point a decade, for the linearised deck to match
ac dec 1 1e5 1e9
let h_re = real(v(out))
let h_im = imag(v(out))
foreach k 0 1 2 3 4
  let ac_re_{$k} = h_re[$k]
  let ac_im_{$k} = h_im[$k]
  print ac_re_{$k} ac_im_{$k}
end

* ngspice gives up on this circuit after some poles ("Pole-zero iteration limit reached"), so
* the study reads this list beside the complete one of the linearised deck.
pz inp 0 out 0 vol pol
* A search that finds no pole makes no pz plot, and one that gives up before its first pole
* leaves pz1 empty. print all would then print ngspice's constants, so pz1 gets a vector of
* its own first.
strcmp not_pz $curplot pz1
if $not_pz = 0
  let pz_plot = 1
  print all
else
  echo pz made no pole list
end
.endc

.end
