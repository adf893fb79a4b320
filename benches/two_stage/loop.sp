* loop: loop gain of the two_stage unity-gain buffer, Tian probe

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
Xdut inp inn out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}

* Tian probe in the feedback wire from out to inn
* The wire has no DC break. Vprb puts 1 V AC in series in run 1, and Iprb drives 1 A AC
* into inn in run 2.
Vprb inn out DC 0 AC 1
Iprb 0 inn DC 0 AC 0

.control
* run 1, voltage injection
ac dec 50 1 10g
let va1 = v(out)
set run1 = $curplot

* run 2, current injection
alter vprb acmag=0
alter iprb acmag=1
ac dec 50 1 10g

* Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2) takes Tv = -v(out)/v(inn) from run 1 and
* Ti = i(out side)/i(inn side) from run 2. With v(inn) = v(out) + 1 and the branch currents
* i2 (out to inn in Vprb) and 1 + i2 (into inn) it reduces to T = -(1 + va1 + i2)/(2 + va1 + i2).
let i2 = -i(vprb)
let t = -(1 + {$run1}.va1 + i2) / (2 + {$run1}.va1 + i2)

let f = real(frequency)
let n = length(f)
let tdb = db(t)
* cph() starts from the principal phase, which can put a loop with -A at DC (positive
* feedback) near +180 deg. We shift the unwrapped phase by whole turns so that its 1 Hz
* value lies in -270..90 deg, where +A starts near 0 and -A near -180.
let tph = cph(t) * 180 / pi
let turns = floor((tph[0] + 270) / 360)
let tph = tph - 360 * turns
let idx = vector(n - 1)

* DC gain, read at 1 Hz
let dc_gain_db = tdb[0]
print dc_gain_db

* last 0 dB crossing
* It lies between points k and k+1. With no crossing, or a gain still above 0 dB at the
* end of the sweep, ugf and pm print failed.
let above = tdb ge 0
let cross = above[0,n-2] ne above[1,n-1]
let k = vecmax(cross * (idx + 1)) - 1
if (k lt 0) or (tdb[n-1] ge 0)
  echo "ugf_mhz = failed"
  echo "pm_deg = failed"
else
  let x = tdb[k] / (tdb[k] - tdb[k+1])
  let ugf_mhz = 10^(log10(f[k]) + x * (log10(f[k+1]) - log10(f[k]))) / 1e6
  let pm_deg = 180 + tph[k] + x * (tph[k+1] - tph[k])
  print ugf_mhz
  print pm_deg
end

* gain margin at the first -180 deg
* A phase that never reaches -180 deg within the sweep leaves a margin of at least the loop's
* attenuation at 10 GHz. That bound is printed as gm_db, with gm_bound = 1.
let lag = tph lt -180
let pcross = lag[0,n-2] ne lag[1,n-1]
let kg = vecmin(pcross * idx + (1 - pcross) * n)
if kg ge n - 1
  let gm_db = -tdb[n-1]
  let gm_bound = 1
else
  let y = (tph[kg] + 180) / (tph[kg] - tph[kg+1])
  let gm_db = -(tdb[kg] + y * (tdb[kg+1] - tdb[kg]))
  let gm_bound = 0
end
print gm_db
print gm_bound
.endc

.end
