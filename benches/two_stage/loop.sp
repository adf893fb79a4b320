* loop: loop gain of the two_stage unity-gain buffer at 0.6 V, 2 pF load, Tian probe
* Prints dc_gain_db (dB at 1 Hz), ugf_mhz (last 0 dB crossing), pm_deg, gm_db (may fail).
* Hand run, from the project root or this folder, with the kit's .spiceinit in the
* working folder and PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk:  ngspice -b benches/two_stage/loop.sp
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
Xdut inp inn out vdd 0 ibias two_stage
Cload out 0 2p

* Tian probe on the feedback wire out -> inn (no DC break):
* Vprb in series, v(inn) - v(out) = 1 V AC in run 1; Iprb shunt, 1 A AC into inn in run 2.
Vprb inn out DC 0 AC 1
Iprb 0 inn DC 0 AC 0

.control
* run 1: voltage injection
ac dec 50 1 10g
let va1 = v(out)
set run1 = $curplot
* run 2: current injection, switched with alter
alter vprb acmag=0
alter iprb acmag=1
ac dec 50 1 10g
* Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(out)/v(inn) in run 1 and
* Ti = i(out side)/i(inn side) in run 2, reduced with v(inn) = v(out) + 1 and
* the branch currents i2 (out -> inn in Vprb) and 1 + i2 (into inn):
*   T = -(1 + va1 + i2) / (2 + va1 + i2)
let i2 = -i(vprb)
let t = -(1 + {$run1}.va1 + i2) / (2 + {$run1}.va1 + i2)

let f = real(frequency)
let n = length(f)
let tdb = db(t)
* phase in deg, unwrapped, shifted by whole turns so that its 1 Hz value lies in
* -270..90 deg: +A at DC starts near 0, -A (positive feedback) near -180
let tph = cph(t) * 180 / pi
let turns = floor((tph[0] + 270) / 360)
let tph = tph - 360 * turns
let idx = vector(n - 1)

let dc_gain_db = tdb[0]
print dc_gain_db

* last 0 dB crossing, in (k, k+1); none, or above 0 dB at the sweep's end, fails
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

* gain margin at the first -180 deg crossing of the phase
let lag = tph lt -180
let pcross = lag[0,n-2] ne lag[1,n-1]
let kg = vecmin(pcross * idx + (1 - pcross) * n)
if kg ge n - 1
  echo "gm_db = failed"
else
  let y = (tph[kg] + 180) / (tph[kg] - tph[kg+1])
  let gm_db = -(tdb[kg] + y * (tdb[kg+1] - tdb[kg]))
  print gm_db
end
.endc

.end
