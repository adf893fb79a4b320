* settle_half_gain: behavioural two_stage whose output moves half as far as its input
.subckt two_stage inp inn out vdd vss ibias
* out = 0.3 V + inp / 2, so it sits at 0.6 V at a common mode of 0.6 V
Vlift lift vss 0.3
Eo out lift inp vss 0.5
* bias current sink
Rbias ibias vss 10k
.ends two_stage
