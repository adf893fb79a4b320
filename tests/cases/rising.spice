* rising: behavioural two_stage whose loop gain rises through 0 dB and stays above it to 10 GHz:
* its only crossing is upward, so ugf and pm must fail.
* T(f) = a0 (1 + jf/fz1) / (1 + jf/fp1) (1 + jf/fo), fo = 1/(2 pi ro cl), cl = 2 pF in loop.sp.
* Ideal elements, test case only. Hz, ohm.
.param a0=0.5 fz1=10meg fp1=100meg ro=1m
.param twopi=6.283185307179586
.subckt two_stage inp inn out vdd vss ibias
* stage 1, lead: gain a0 at DC, zero fz1, pole fp1
G1 vss n1 inp inn {a0*fp1/fz1/10k}
R1 n1 vss 10k
E2 m2 vss n1 vss 1
Rz2 m2 n2 {1k*(fp1/fz1 - 1)}
Cz2 m2 n2 {1/(twopi*1k*(fp1/fz1 - 1)*fz1)}
Rg2 n2 vss 1k
Eo no vss n2 vss 1
Ro no out {ro}
Rbias ibias vss 10k
.ends two_stage
