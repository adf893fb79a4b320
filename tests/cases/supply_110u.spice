* supply_110u: behavioural two_stage drawing 100 uA, 110 uA with the design's bias current
.subckt two_stage inp inn out vdd vss ibias
* 1.2 V / 12 kohm = 100 uA
Rload vdd vss 12k
* An ideal follower gives the bench's buffer an operating point.
Eo out vss inp vss 1
Rbias ibias vss 10k
.ends two_stage
