* noise: input-referred noise of the two_stage unity-gain buffer

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* Run by hand from benches/two_stage/, because ngspice looks for ../../designs in the working folder
* before the deck's own folder, and from anywhere else it may read another design.
.include ../../designs/two_stage/two_stage.spice

* a deck run on its own gets 1.2 V, and signoff, the model comparison and the second check set each corner's own supply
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
Xdut inp out out vdd 0 ibias two_stage
Cload out 0 {cload_pf * 1e-12}

.control
* inoise is the output noise over the gain from Vinp: the buffer's own input noise
noise v(out) vinp dec 20 10 100meg
setplot noise1
let f = real(frequency)
let idx = vector(length(f))

* The figures are read at the sweep's points nearest 1 kHz and 1 MHz. Where the sweep holds no
* point within 1 ppm of one of them, that figure prints failed, never a nearby value.
let d1k = abs(f / 1e3 - 1)
let k = vecmax((d1k le vecmin(d1k)) * idx)
if d1k[k] gt 1e-6
  echo "en_1k_nv = failed"
else
  let en_1k_nv = inoise_spectrum[k] * 1e9
  print en_1k_nv
end
let d1meg = abs(f / 1e6 - 1)
let k = vecmax((d1meg le vecmin(d1meg)) * idx)
if d1meg[k] gt 1e-6
  echo "en_1meg_nv = failed"
else
  let en_1meg_nv = inoise_spectrum[k] * 1e9
  print en_1meg_nv
end
.endc

.end
