* cmrr: common-mode rejection of the two_stage unity-gain buffer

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
Xdut inp inn out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}

* feedback wire from out to inn
* Vfb adds the same 1 V AC to inn that Vinp puts on inp, so in run 1 both inputs move
* together on top of the buffer's own feedback.
Vfb inn out DC 0 AC 1

.control
* run 1, common mode on both inputs
ac dec 1 1k 10k
let common = v(out)
set run1 = $curplot

* run 2, signal on inp alone
alter vfb acmag=0
ac dec 1 1k 10k
let signal = v(out)

* With out = Adm (inp - inn) + Acm (inp + inn) / 2 and D = 1 + Adm - Acm/2, run 1 gives
* Acm/D and run 2 gives (Adm + Acm/2)/D. Their ratio less 1/2 is exactly Adm/Acm, where
* run 1 alone would read D/Acm, high by a factor of about 1 + 1/Adm.
let f = real(frequency)
let r1 = {$run1}.common
let r2 = signal
if abs(f[0] / 1e3 - 1) gt 1e-6
  echo "cmrr_1k_db = failed"
else
  * a common-mode gain under 1e-10 of the signal's is rounding in the AC solve
  if mag(r1[0]) le 1e-10 * mag(r2[0])
    echo "cmrr_1k_db = failed"
  else
    let rejection = mag(r2[0] / r1[0] - 0.5)
    if (rejection le 1e-10) or (rejection ge 1e10)
      echo "cmrr_1k_db = failed"
    else
      let cmrr_1k_db = db(rejection)
      print cmrr_1k_db
    end
  end
end
.endc

.end
