* ends_rising: one-pole block whose output resistance rises with its input
* T = gm R(vin) with R = 316.2 kOhm at 0.6 V and 1 MOhm at 0.75 V, so 30 dB and 40 dB
.param gm=100u r_lo=316.2k r_hi=1meg
.subckt two_stage inp inn out vdd vss ibias
Gm out vss inn inp 100u
Bro out vss I = v(out, vss) / (316.2k + (v(inp, vss) - 0.6) / 0.15 * (1meg - 316.2k))
Rb ibias vss 10k
.ends two_stage
