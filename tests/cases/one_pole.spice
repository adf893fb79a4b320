* one_pole: linear one-pole block, no slew limit and no -180 deg crossing
* T(f) = a0 / (1 + jf/fo) with a0 = gm ro and fo = 1/(2 pi ro cl), cl = 2 pF from the benches
.param a0=38 ro=380k
.subckt two_stage inp inn out vdd vss ibias
Gm out vss inn inp 100u
Ro out vss 380k
Rb ibias vss 10k
.ends two_stage
