* noise_30p3: behavioural two_stage, white input noise sqrt(4kTR) of 30.3 nV/rtHz at 27 C, above the 30 nV/rtHz limit
.param rnoise=55386
.subckt two_stage inp inn out vdd vss ibias
* noisy resistor on the input, carrying no current
Rnoise inp in_noisy {rnoise}
* ideal amplifier
Eamp out vss in_noisy inn 1e6
* bias current sink
Rbias ibias vss 10k
.ends two_stage
