* psrr: supply rejection of the two_stage unity-gain buffer, vdd and vss rails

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
Vinp inp 0 DC {vcm_v} AC 1
* unity-gain buffer, inn on out
* Only the block's vss pin sits on Vss, so that run 3 moves that rail alone. The bias sink,
* the load and the other sources stay on ground.
Vss vss 0 DC 0
Xdut inp out out vdd vss ibias two_stage
Cload out 0 {cload_pf * 1e-12}

.control
* run 1, signal on inp
ac dec 1 1k 100k
let signal = mag(v(out))
set run1 = $curplot

* run 2, vdd
alter vinp acmag=0
alter vdd acmag=1
ac dec 1 1k 100k
let leak = mag(v(out))
set run2 = $curplot

* run 3, vss
alter vdd acmag=0
alter vss acmag=1
ac dec 1 1k 100k
let leak_vss = mag(v(out))

* PSRR is the closed-loop signal gain over the rail-to-output gain, each run with 1 V AC.
* A ratio beyond 200 dB either way is rounding in the AC solve, not a figure, so it prints
* failed, and so does a zero gain.
let f = real(frequency)
let a = {$run1}.signal
let d = {$run2}.leak
let s = leak_vss
let least = 1e-10
if (abs(f[0] / 1e3 - 1) gt 1e-6) or (abs(f[2] / 1e5 - 1) gt 1e-6)
  echo "psrr_1k_db = failed"
  echo "psrr_vss_1k_db = failed"
  echo "psrr_100k_db = failed"
  echo "psrr_vss_100k_db = failed"
else
  if (d[0] le least * a[0]) or (a[0] le least * d[0])
    echo "psrr_1k_db = failed"
  else
    let psrr_1k_db = db(a[0] / d[0])
    print psrr_1k_db
  end
  if (s[0] le least * a[0]) or (a[0] le least * s[0])
    echo "psrr_vss_1k_db = failed"
  else
    let psrr_vss_1k_db = db(a[0] / s[0])
    print psrr_vss_1k_db
  end
  if (d[2] le least * a[2]) or (a[2] le least * d[2])
    echo "psrr_100k_db = failed"
  else
    let psrr_100k_db = db(a[2] / d[2])
    print psrr_100k_db
  end
  if (s[2] le least * a[2]) or (a[2] le least * s[2])
    echo "psrr_vss_100k_db = failed"
  else
    let psrr_vss_100k_db = db(a[2] / s[2])
    print psrr_vss_100k_db
  end
end
.endc

.end
