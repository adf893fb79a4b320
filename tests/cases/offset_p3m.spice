* offset_p3m: behavioural two_stage with an input offset of 3mV
* In the bench's buffer out - inp = (a0 vos - vinp) / (1 + a0).
.param a0=1e5 vos=3m
.subckt two_stage inp inn out vdd vss ibias
Vos ni inp {vos}
Eo out vss ni inn {a0}
Rbias ibias vss 10k
.ends two_stage
