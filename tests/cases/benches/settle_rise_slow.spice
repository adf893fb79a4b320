* settle_rise_slow: behavioural two_stage, first order with a time constant of 20 ns up and 10 ns down
* The transconductance into cint is cint/tau_rise_ns while inp is above inn and cint/tau_fall_ns
* while it is below, so each step settles as one exponential.
.param tau_rise_ns=20 tau_fall_ns=10 cint=1p
.subckt two_stage inp inn out vdd vss ibias
* The fall part holds for every error, because a zero slope at zero error leaves the operating
* point a singular matrix.
Bin vss n I = cint / (tau_fall_ns * 1n) * v(inp, inn) + (cint / (tau_rise_ns * 1n) - cint / (tau_fall_ns * 1n)) * max(v(inp, inn), 0)
Cint n vss {cint}
Eo out vss n vss 1
* bias current sink
Rbias ibias vss 10k
.ends two_stage
