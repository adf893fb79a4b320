* settle_second_order: behavioural two_stage, second order with a damping ratio of 0.5 and an offset of 5 mV
* The loop gain is wu/s/(1 + s/p2) with p2 = 4 zeta^2 wu, so the buffer's own response is
* wn^2/(s^2 + 2 zeta wn s + wn^2) with wn = 2 zeta wu.
.param fu=10meg zeta=0.5 vos=5m
.param wu={6.283185307179586 * fu} p2={4 * zeta * zeta * wu}
.subckt two_stage inp inn out vdd vss ibias
* integrator, unity gain at wu, with vos in series with its input
Bin vss n1 I = wu * 1p * (v(inp, inn) + vos)
C1 n1 vss 1p
* pole p2 at unity gain
G2 vss n2 n1 vss 1m
R2 n2 vss 1k
C2 n2 vss {1 / (p2 * 1k)}
Eo out vss n2 vss 1
* bias current sink
Rbias ibias vss 10k
.ends two_stage
