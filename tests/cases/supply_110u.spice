* supply_110u: behavioural two_stage drawing 100 uA from vdd (1.2 V / 12 kohm); the bench adds 10 uA bias
* Ideal elements, test case only. Expected idd_ua = 110.
.subckt two_stage inp inn out vdd vss ibias
Rload vdd vss 12k
* ideal follower so that the bench's buffer has an operating point
Eo out vss inp vss 1
Rbias ibias vss 10k
.ends two_stage
