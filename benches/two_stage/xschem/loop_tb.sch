v {xschem version=3.4.7 file_version=1.2
* written by cutline views-loop-draw from benches/two_stage/loop.sp
}
G {}
K {}
V {}
S {}
E {}
T {loop gain of the block as a unity-gain buffer at tt_27} -680 -190 0 0 0.4 0.4 {}
C {../../../designs/two_stage/two_stage.sym} 0 0 0 0 {name=Xdut}
N -100 -30 -140 -30 {}
C {devices/lab_pin.sym} -140 -30 0 0 {name=l1 lab=inp}
N -100 40 -140 40 {}
C {devices/lab_pin.sym} -140 40 0 0 {name=l2 lab=ibias}
N 0 -80 0 -100 {}
N 0 -100 -30 -100 {}
C {devices/lab_pin.sym} -30 -100 0 0 {name=l3 lab=vdd}
N 0 80 0 110 {}
C {devices/gnd.sym} 0 110 0 0 {name=l4 lab=0}
C {devices/capa.sym} 260 30 0 0 {name=Cload value="\{cload_pf * 1e-12\}" m=1}
N 100 0 180 0 {}
N 180 0 260 0 {}
C {devices/lab_pin.sym} 260 0 2 0 {name=l5 lab=out}
N 260 60 260 80 {}
C {devices/gnd.sym} 260 80 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 60 180 3 0 {name=Vprb value="DC 0 AC 1"}
N 90 180 180 180 {}
N 180 180 180 0 {}
C {devices/isource.sym} -60 210 2 0 {name=Iprb value="DC 0 AC 0"}
N 30 180 -60 180 {}
N -60 180 -200 180 {}
N -200 180 -200 0 {}
N -200 0 -100 0 {}
C {devices/lab_pin.sym} -200 0 0 0 {name=l7 lab=inn}
N -60 240 -60 260 {}
C {devices/gnd.sym} -60 260 0 0 {name=l8 lab=0}
T {Tian probe in the feedback wire} -190 280 0 0 0.3 0.3 {}
C {devices/vsource.sym} -680 -20 0 0 {name=Vdd value=\{vdd\}}
N -680 -50 -680 -70 {}
N -680 -70 -710 -70 {}
C {devices/lab_pin.sym} -710 -70 0 0 {name=l9 lab=vdd}
N -680 10 -680 30 {}
C {devices/gnd.sym} -680 30 0 0 {name=l10 lab=0}
C {devices/isource.sym} -540 -50 0 0 {name=Ibias_in value="DC \{max(ibias_ua, 0) * 1e-6\}"}
C {devices/isource.sym} -540 40 0 0 {name=Ibias_out value="DC \{max(-ibias_ua, 0) * 1e-6\}"}
N -540 -80 -540 -100 {}
N -540 -100 -570 -100 {}
C {devices/lab_pin.sym} -570 -100 0 0 {name=l11 lab=vdd}
N -540 -20 -540 -5 {}
N -540 -5 -540 10 {}
N -540 -5 -500 -5 {}
C {devices/lab_pin.sym} -500 -5 2 0 {name=l12 lab=ibias}
N -540 70 -540 90 {}
C {devices/gnd.sym} -540 90 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -300 10 0 0 {name=Vinp value="DC \{vcm_v\}"}
N -300 -20 -300 -40 {}
N -300 -40 -330 -40 {}
C {devices/lab_pin.sym} -330 -40 0 0 {name=l14 lab=inp}
N -300 40 -300 60 {}
C {devices/gnd.sym} -300 60 0 0 {name=l15 lab=0}
C {devices/code_shown.sym} -680 340 0 0 {name=setup only_toplevel=true format="tcleval(@value )" value=".lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include [file normalize [file join [xschem get current_dirname] ../../../designs/two_stage/bias.spice]]
.include [file normalize [file join [xschem get current_dirname] ../../../designs/two_stage/conditions.spice]]"}
C {devices/code_shown.sym} 440 340 0 0 {name=measure only_toplevel=true value=".control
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
let t = -(1 + \{$run1\}.va1 + i2) / (2 + \{$run1\}.va1 + i2)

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
  echo \\"ugf_mhz = failed\\"
  echo \\"pm_deg = failed\\"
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
.endc"}
