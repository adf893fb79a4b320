* positive: behavioural two_stage with swapped inputs, a positive-feedback loop
* T(f) = -a0 / ((1 + jf/fp1) (1 + jf/fp2) (1 + jf/fo)) with fo = 1/(2 pi ro cl) and cl = 2 pF from loop.sp
.param a0=1000 fp1=10k fp2=15.43meg ro=100
.param twopi=6.283185307179586
.subckt two_stage inp inn out vdd vss ibias
* The inputs are swapped, so the phase starts at -180 deg.
G1 vss n1 inn inp {a0/1meg}
R1 n1 vss 1meg
C1 n1 vss {1/(twopi*1meg*fp1)}
G2 vss n2 n1 vss {1/10k}
R2 n2 vss 10k
C2 n2 vss {1/(twopi*10k*fp2)}
Eo no vss n2 vss 1
Ro no out {ro}
Rbias ibias vss 10k
.ends two_stage
