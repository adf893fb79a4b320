* settle: 0.1 % settling time of the two_stage unity-gain buffer after a small step up and down

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* Run by hand from benches/two_stage/, because ngspice looks for ../../designs in the working folder
* before the deck's own folder, and from anywhere else it may read another design.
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
* 10 mV up from vcm_v at 100 ns and back at 1100 ns, 0.1 ns edges
Vinp inp 0 DC {vcm_v} PULSE({vcm_v} {vcm_v + 10m} 100n 0.1n 0.1n 999.9n 2100n)
Xdut inp out out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}

* The band is 10 uV on a 0.6 V node, so the relative tolerance is 1e-6 (0.6 uV), the node
* tolerance 1 nV and the current tolerance 10 fA, and no time step exceeds 0.1 ns.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
tran 0.01n 2100n 0 0.1n

let t = time
let n = length(t)
let idx = vector(n)
meas tran in_lo find v(inp) at=99n
meas tran in_hi find v(inp) at=1099n
meas tran out_start find v(out) at=99n
meas tran hi_end find v(out) at=1099n
meas tran lo_end find v(out) at=2099n
let step = in_hi - in_lo
let band = 1e-3 * step

* Each hold is 1 us, fifteen times the slowest judged corner's settling on the schematic (66 ns
* at ss_125_1v08). A time counts only when the output moved within 10 % of the step and then stayed
* in the band for the last 500 ns of its hold, so that the value there is its final one.
let rise_ok = 0
let fall_ok = 0
* times count from the middle of the input edge
foreach edge rise fall
  strcmp not_rise $edge rise
  if $not_rise = 0
    let t_edge = 100.05e-9
    let t_end = 1099e-9
    let final = hi_end
    let swing = hi_end - out_start
  else
    let t_edge = 1100.05e-9
    let t_end = 2099e-9
    let final = lo_end
    let swing = hi_end - lo_end
  end

  * last sample outside the band, then the crossing into it between that sample and the next
  let inside_window = (t ge t_edge) and (t le t_end)
  let outside = (abs(v(out) - final) gt band) and inside_window
  let k = vecmax(outside * (idx + 1)) - 1
  let ok = (step gt 0) and (abs(swing / step - 1) lt 0.1) and (k ge 0)
  if ok
    let ok = t[k] lt t_end - 500e-9
  end
  if ok
    let e0 = abs(v(out)[k] - final)
    let e1 = abs(v(out)[k+1] - final)
    let x = (e0 - band) / (e0 - e1)
    let ts_{$edge}_ns = (t[k] + x * (t[k+1] - t[k]) - t_edge) * 1e9
    let {$edge}_ok = 1
    print ts_{$edge}_ns
  else
    echo "ts_{$edge}_ns = failed"
  end
end

* the slower edge
if rise_ok and fall_ok
  let ts_ns = ts_rise_ns
  if ts_fall_ns gt ts_rise_ns
    let ts_ns = ts_fall_ns
  end
  print ts_ns
else
  echo "ts_ns = failed"
end
.endc

.end
