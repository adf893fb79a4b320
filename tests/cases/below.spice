* below: behavioural two_stage whose loop gain never reaches 0 dB (flat 0.5): ugf and pm must fail
* T(f) = a0 / (1 + jf/fo), fo = 1/(2 pi ro cl), cl = 2 pF in loop.sp. Ideal elements, test case only.
.param a0=0.5 ro=100
.subckt two_stage inp inn out vdd vss ibias
G1 vss n1 inp inn {a0/10k}
R1 n1 vss 10k
Eo no vss n1 vss 1
Ro no out {ro}
Rbias ibias vss 10k
.ends two_stage
