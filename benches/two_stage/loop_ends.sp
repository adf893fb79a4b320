* loop_ends: loop gain of the two_stage unity-gain buffer at both ends of its input range, Tian probe

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* Run by hand from benches/two_stage/, because ngspice looks for ../../designs in the working folder
* before the deck's own folder, and from anywhere else it may read another design.
.include ../../designs/two_stage/two_stage.spice

* a run by hand gets 1.2 V, and signoff sets each corner's own supply
.param vdd=1.2

Vdd vdd 0 {vdd}
* bias current
* ibias_ua is signed, in uA. A positive value flows from vdd into ibias and a negative one
* from ibias to ground, and either way the 1.2 V source carries it.
.include ../../designs/two_stage/bias.spice
* load, input common mode and input range of the spec
.include ../../designs/two_stage/conditions.spice
Ibias_in vdd ibias DC {max(ibias_ua, 0) * 1e-6}
Ibias_out ibias 0 DC {max(-ibias_ua, 0) * 1e-6}
Vinp inp 0 DC {vcm_v}
Xdut inp inn out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}

* Tian probe in the feedback wire from out to inn, as in loop.sp
Vprb inn out DC 0 AC 1
Iprb 0 inn DC 0 AC 0

.csparam end_lo_v = {step_lo_v}
.csparam end_hi_v = {step_hi_v}

.control
* Each end is loop.sp's measurement with the input moved from vcm_v to that end, so the
* output and the tail follow it.
set end = lo
set worst = 1e9
foreach vin $&end_lo_v $&end_hi_v
  alter vinp dc = $vin

  * run 1, voltage injection
  alter vprb acmag=1
  alter iprb acmag=0
  ac dec 50 1 10g
  let va1 = v(out)
  set run1 = $curplot

  * run 2, current injection
  alter vprb acmag=0
  alter iprb acmag=1
  ac dec 50 1 10g
  let i2 = -i(vprb)
  let t = -(1 + {$run1}.va1 + i2) / (2 + {$run1}.va1 + i2)

  let f = real(frequency)
  let n = length(f)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  let turns = floor((tph[0] + 270) / 360)
  let tph = tph - 360 * turns
  let idx = vector(n - 1)

  * DC gain, read at 1 Hz
  let gain = tdb[0]
  echo "dc_gain_{$end}_db = $&gain"
  if gain lt $worst
    set worst = $&gain
  end

  * last 0 dB crossing
  let above = tdb ge 0
  let cross = above[0,n-2] ne above[1,n-1]
  let k = vecmax(cross * (idx + 1)) - 1
  if (k lt 0) or (tdb[n-1] ge 0)
    echo "ugf_{$end}_mhz = failed"
    echo "pm_{$end}_deg = failed"
  else
    let x = tdb[k] / (tdb[k] - tdb[k+1])
    let ugf = 10^(log10(f[k]) + x * (log10(f[k+1]) - log10(f[k]))) / 1e6
    let pm = 180 + tph[k] + x * (tph[k+1] - tph[k])
    echo "ugf_{$end}_mhz = $&ugf"
    echo "pm_{$end}_deg = $&pm"
  end
  set end = hi
end

* the lesser DC gain of the two ends
let dc_gain_db = $worst
print dc_gain_db
.endc

.end
