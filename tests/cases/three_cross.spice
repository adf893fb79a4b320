* three_cross: behavioural two_stage whose loop gain crosses 0 dB three times
.param a0=1000 fp1=1k fz1=2meg fz2=5meg fp2=50meg fp3=100meg fp4=200meg ro=100
.param twopi=6.283185307179586
* T(f) = a0 (1 + jf/fz1) (1 + jf/fz2) / ((1 + jf/fp1) (1 + jf/fp2) (1 + jf/fp3) (1 + jf/fp4) (1 + jf/fo))
* with fo = 1/(2 pi ro cl) and cl = 2 pF from loop.sp. It falls through 0 dB near 1.2 MHz onto a
* -6 dB shelf, rises through it near 8.6 MHz and falls again near 260 MHz, the crossing that counts.
.subckt two_stage inp inn out vdd vss ibias
* lag stage, gain a0, pole fp1 and zero fz1 from rb1 || (ra1 + 1/(s ca1))
G1 vss n1 inp inn {a0/1meg}
Rb1 n1 vss 1meg
Ra1 n1 na {1meg/(fz1/fp1 - 1)}
Ca1 na vss {(fz1/fp1 - 1)/(twopi*1meg*fz1)}
* lead stage, zero fz2 and pole fp2
* Its DC gain of fz2/fp2 is made up by stage 3.
E2 m2 vss n1 vss 1
Rz2 m2 n2 {1k*(fp2/fz2 - 1)}
Cz2 m2 n2 {1/(twopi*1k*(fp2/fz2 - 1)*fz2)}
Rg2 n2 vss 1k
* stages 3 and 4, gain fp2/fz2 and 1, poles fp3 and fp4
G3 vss n3 n2 vss {fp2/fz2/10k}
R3 n3 vss 10k
C3 n3 vss {1/(twopi*10k*fp3)}
G4 vss n4 n3 vss {1/10k}
R4 n4 vss 10k
C4 n4 vss {1/(twopi*10k*fp4)}
* ideal buffer behind ro
Eo no vss n4 vss 1
Ro no out {ro}
* bias current sink
Rbias ibias vss 10k
.ends two_stage
