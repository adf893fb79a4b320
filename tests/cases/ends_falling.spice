* ends_falling: one-pole block whose output resistance falls as its input rises
* T = gm R(vin) with R = 1 MOhm at 0.6 V and 316.2 kOhm at 0.75 V, so 40 dB and 30 dB
.param gm=100u r_lo=1meg r_hi=316.2k
.subckt two_stage inp inn out vdd vss ibias
Gm out vss inn inp 100u
Bro out vss I = v(out, vss) / (1meg + (v(inp, vss) - 0.6) / 0.15 * (316.2k - 1meg))
Rb ibias vss 10k
.ends two_stage
