* top_decade: behavioural two_stage whose phase reaches -180 deg at 5 GHz, in the sweep's top decade
* T(f) = a0 / ((1 + jf/fp1) (1 + jf/fp2) (1 + jf/fo)) with fo = 1/(2 pi ro cl) and cl = 2 pF from loop.sp
.param a0=1000 fp1=10k fp2=31.4g ro=100
.param twopi=6.283185307179586
.subckt two_stage inp inn out vdd vss ibias
* stage 1, gain a0 and pole fp1
G1 vss n1 inp inn {a0/1meg}
R1 n1 vss 1meg
C1 n1 vss {1/(twopi*1meg*fp1)}
* stage 2, gain 1 and pole fp2
G2 vss n2 n1 vss {1/10k}
R2 n2 vss 10k
C2 n2 vss {1/(twopi*10k*fp2)}
* ideal buffer behind ro
Eo no vss n2 vss 1
Ro no out {ro}
* bias current sink
Rbias ibias vss 10k
.ends two_stage
