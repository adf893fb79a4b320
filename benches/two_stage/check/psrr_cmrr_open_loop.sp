* psrr_cmrr_open_loop: open-loop gains of the two_stage buffer at 1 kHz, second check of psrr and cmrr

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* relative to this deck's folder
* Run by hand from benches/two_stage/check/, because ngspice looks for ../../../designs in the working folder
* before the deck's own folder, and from anywhere else it may read another design.
.include ../../../designs/two_stage/two_stage.spice

.param vdd=1.2

Vdd vdd 0 {vdd}
* bias current, as in psrr.sp
.include ../../../designs/two_stage/bias.spice
* load, input common mode and slew step of the spec
.include ../../../designs/two_stage/conditions.spice
Ibias_in vdd ibias DC {max(ibias_ua, 0) * 1e-6}
Ibias_out ibias 0 DC {max(-ibias_ua, 0) * 1e-6}
Vinp inp 0 DC {vcm_v} AC 0.5
Vss vss 0 DC 0
Xdut inp inn out vdd vss ibias two_stage
Cload out 0 {cload_pf * 1e-12}

* L/C loop break
* The 1 GH closes the loop at DC only, so the operating point is the buffer's, and inn is
* driven through 1 F. At 1 kHz that is 6.3 Tohm against 0.16 mohm.
Lfb out inn 1G
Cac inn drive 1
Vdrive drive 0 DC 0 AC 0.5 180

.control
* run 1, differential, inp +0.5 V and inn -0.5 V
ac dec 1 1k 10k
let d1 = v(inp) - v(inn)
let c1 = (v(inp) + v(inn)) / 2
let o1 = v(out)
set run1 = $curplot

* run 2, common mode, both inputs +0.5 V
alter vdrive acphase=0
ac dec 1 1k 10k
let d2 = v(inp) - v(inn)
let c2 = (v(inp) + v(inn)) / 2
let o2 = v(out)
set run2 = $curplot

* run 3, vdd
alter vinp acmag=0
alter vdrive acmag=0
alter vdd acmag=1
ac dec 1 1k 10k
let d3 = v(inp) - v(inn)
let c3 = (v(inp) + v(inn)) / 2
let o3 = v(out)
set run3 = $curplot

* run 4, vss
alter vdd acmag=0
alter vss acmag=1
ac dec 1 1k 10k
let d4 = v(inp) - v(inn)
let c4 = (v(inp) + v(inn)) / 2
let o4 = v(out)

* out = Adm d + Acm c + Avdd v(vdd) + Avss v(vss), where runs 3 and 4 hold their rail at
* exactly 1 V AC
* Runs 1 and 2 are solved together for Adm and Acm, so the small common mode left in run 1
* and the difference left in run 2 do not enter the gains.
let d1 = {$run1}.d1
let c1 = {$run1}.c1
let o1 = {$run1}.o1
let d2 = {$run2}.d2
let c2 = {$run2}.c2
let o2 = {$run2}.o2
let det = d1 * c2 - d2 * c1
let adm = (o1 * c2 - o2 * c1) / det
let acm = (d1 * o2 - d2 * o1) / det
let avdd = {$run3}.o3 - adm * {$run3}.d3 - acm * {$run3}.c3
let avss = o4 - adm * d4 - acm * c4

* gains in V/V
let f = real(frequency)
if abs(f[0] / 1e3 - 1) gt 1e-6
  echo "adm_1k = failed"
  echo "acm_1k = failed"
  echo "avdd_1k = failed"
  echo "avss_1k = failed"
else
  let adm_1k = mag(adm[0])
  let acm_1k = mag(acm[0])
  let avdd_1k = mag(avdd[0])
  let avss_1k = mag(avss[0])
  print adm_1k acm_1k avdd_1k avss_1k
end
.endc

.end
