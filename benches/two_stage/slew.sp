* slew: large step up and down on the two_stage unity-gain buffer, 10 % to 90 % of the output's swing

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* Keep this path relative to the deck's folder, where ngspice and signoff both resolve it.
.include ../../designs/two_stage/two_stage.spice

* a deck run on its own gets 1.2 V, and signoff and the second check set each corner's own supply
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
* up at 100 ns, down at 2000 ns, 1 ns edges
Vinp inp 0 DC {step_lo_v} PULSE({step_lo_v} {step_hi_v} 100n 1n 1n 999n 2200n)
Xdut inp out out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}

.control
tran 0.1n 2200n 0 0.2n

* levels before each edge and at the end of each hold
meas tran in_lo find v(inp) at=99n
meas tran in_hi find v(inp) at=1099n
meas tran out_start find v(out) at=99n
meas tran hi_late find v(out) at=699n
meas tran hi_end find v(out) at=1099n
meas tran lo_late find v(out) at=1799n
meas tran lo_end find v(out) at=2199n
let step = in_hi - in_lo
let rise_swing = hi_end - out_start
let fall_swing = hi_end - lo_end

* An edge counts only when the output followed the input step to within 10 % and moved less
* than 1 % of the step in the last 400 ns of its hold. Otherwise its 10 % and 90 % levels
* would be those of a clamped or unfinished swing.
let rise_ok = (step gt 0) and (abs(rise_swing / step - 1) lt 0.1) and (abs(hi_end - hi_late) lt 0.01 * step)
let fall_ok = (step gt 0) and (abs(fall_swing / step - 1) lt 0.1) and (abs(lo_end - lo_late) lt 0.01 * step)

* rising edge
if rise_ok
  let r10 = out_start + 0.1 * rise_swing
  let r90 = out_start + 0.9 * rise_swing
  meas tran t_r10 when v(out)=$&r10 rise=1 from=100n to=1099n
  meas tran t_r90 when v(out)=$&r90 rise=1 from=100n to=1099n
  meas tran hi_peak max v(out) from=100n to=1099n
  let sr_rise_vus = 0.8 * rise_swing / (t_r90 - t_r10) / 1e6
  let rise_overshoot_mv = (hi_peak - hi_end) * 1e3
  print sr_rise_vus rise_overshoot_mv
else
  echo "sr_rise_vus = failed"
  echo "rise_overshoot_mv = failed"
end

* falling edge
if fall_ok
  let f90 = lo_end + 0.9 * fall_swing
  let f10 = lo_end + 0.1 * fall_swing
  meas tran t_f90 when v(out)=$&f90 fall=1 from=1100n to=2199n
  meas tran t_f10 when v(out)=$&f10 fall=1 from=1100n to=2199n
  meas tran lo_dip min v(out) from=1100n to=2199n
  let sr_fall_vus = 0.8 * fall_swing / (t_f10 - t_f90) / 1e6
  let fall_undershoot_mv = (lo_end - lo_dip) * 1e3
  print sr_fall_vus fall_undershoot_mv
else
  echo "sr_fall_vus = failed"
  echo "fall_undershoot_mv = failed"
end

* the slower edge
if rise_ok and fall_ok
  let sr_vus = sr_rise_vus
  if sr_fall_vus lt sr_rise_vus
    let sr_vus = sr_fall_vus
  end
  print sr_vus
else
  echo "sr_vus = failed"
end
.endc

.end
