* below: behavioural two_stage whose loop gain stays under 0 dB
* T(f) = a0 / (1 + jf/fo) with fo = 1/(2 pi ro cl) and cl = 2 pF from loop.sp
.param a0=0.5 ro=100
.subckt two_stage inp inn out vdd vss ibias
G1 vss n1 inp inn {a0/10k}
R1 n1 vss 10k
Eo no vss n1 vss 1
Ro no out {ro}
Rbias ibias vss 10k
.ends two_stage
