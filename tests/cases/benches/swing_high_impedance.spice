* swing_high_impedance: linear one-pole block of gain 380 behind 380 kOhm, never clipped
* With nothing on out the inverting gain of -1 is off by 2/380 = 0.53 %, inside the 1 % band over
* the whole sweep. A 100 kOhm network puts 200 kOhm on out, the gain falls to 131 and the error
* to 1.5 %, outside the band.
.param gm=1m ro=380k
.subckt two_stage inp inn out vdd vss ibias
Gm out vss inn inp {gm}
Ro out vss {ro}
Rb ibias vss 10k
.ends two_stage
