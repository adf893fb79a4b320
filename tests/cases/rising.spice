* rising: behavioural two_stage whose loop gain rises through 0 dB and stays above it
* T(f) = a0 (1 + jf/fz1) / (1 + jf/fp1) (1 + jf/fo) with fo = 1/(2 pi ro cl) and cl = 2 pF from loop.sp
* The 1 milliohm ro puts fo far above the 10 GHz end of the sweep.
.param a0=0.5 fz1=10meg fp1=100meg ro=1m
.param twopi=6.283185307179586
.subckt two_stage inp inn out vdd vss ibias
* lead stage, gain a0 at DC, zero fz1 and pole fp1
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
