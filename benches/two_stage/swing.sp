* swing: output swing and input range of the two_stage, inverting gain of -1 and unity-gain buffer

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
Vinp inp 0 DC {vcm_v}
Xdut inp inn out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}

* two instances of the cell, swept together by Vsweep
* The inverting amplifier (Xdut) is driven with 2 vcm - v(sweep), so its ideal output is
* v(sweep) itself, and the buffer (Xbuf) takes v(sweep) on its input.
Vsweep sweep 0 DC {vcm_v}
Vtwice twice 0 DC {2 * vcm_v}
Einv drive twice sweep 0 -1

* inverting gain of -1
* 100 MOhm each puts 5 nS on out, 0.12 % of the least open-loop output conductance of the
* project's blocks (gds6 + gds7 at tt_27: 4.3 uS on amp_lp, 18 uS on buf_5p, 21 uS on two_stage).
* A DC sweep has no pole to fear from so large a network. At 1 GOhm the operating point at
* ss_m40_1v08 needed ngspice's transient fallback.
Rin drive inn 100meg
Rfb out inn 100meg

* unity-gain buffer
* Xbuf gets bias sources of its own, because two bias diodes on one ibias node would share
* its current.
Ibias_in_buf vdd ibias_buf DC {max(ibias_ua, 0) * 1e-6}
Ibias_out_buf ibias_buf 0 DC {max(-ibias_ua, 0) * 1e-6}
Xbuf sweep out_buf out_buf vdd 0 ibias_buf two_stage

.control
* supply, for the sweep's end
op
let top = v(vdd)
dc vsweep 0 $&top 1m

* gain band, 1 % off the ideal gain of 1
let swing_gain_error_pct = 1
print swing_gain_error_pct
let band = swing_gain_error_pct / 100

* common-mode point
let vin = v(sweep)
let last = length(vin) - 1
let idx = vector(length(vin))
let dist = abs(vin - v(twice) / 2)
let k0 = vecmax((dist le vecmin(dist)) * idx)

* incremental gains
* deriv() fits a parabola through every three neighbouring points and differentiates it
* against the plot's scale (the swept source). Inside the sweep that is a central difference
* over 2 mV, and at the first and last points a one-sided one. Dividing by the slope of
* v(sweep) keeps the gain right whichever vector is the scale.
let gain_out = deriv(v(out)) / deriv(vin)
let gain_buf = deriv(v(out_buf)) / deriv(vin)

* Each end walks out from the common mode and stops at the last point inside the band. The
* walk never reads past the vector, and a side that stays inside up to the sweep's end, which
* is a rail, reads that end. When the common mode itself lies outside the band, the band is
* never entered and both ends print failed.

* output swing
let dev = abs(gain_out - 1)
if dev[k0] gt band
  echo "vout_lo_v = failed"
  echo "vout_hi_v = failed"
else
  let k = k0
  while k gt 0
    if dev[k - 1] gt band
      break
    end
    let k = k - 1
  end
  let vout_lo_v = v(out)[k]
  let k = k0
  while k lt last
    if dev[k + 1] gt band
      break
    end
    let k = k + 1
  end
  let vout_hi_v = v(out)[k]
  print vout_lo_v vout_hi_v
end

* input range
let dev = abs(gain_buf - 1)
if dev[k0] gt band
  echo "vin_lo_v = failed"
  echo "vin_hi_v = failed"
else
  let k = k0
  while k gt 0
    if dev[k - 1] gt band
      break
    end
    let k = k - 1
  end
  let vin_lo_v = vin[k]
  let k = k0
  while k lt last
    if dev[k + 1] gt band
      break
    end
    let k = k + 1
  end
  let vin_hi_v = vin[k]
  print vin_lo_v vin_hi_v
end
.endc

.end
