* supply_110u_pbias: supply_110u.spice with the bias pin fed from vdd inside the cell
.subckt two_stage inp inn out vdd vss ibias
Rload vdd vss 12k
Eo out vss inp vss 1
* Fed like a PMOS diode, so a current leaving ibias is drawn from vdd.
Rbias vdd ibias 10k
.ends two_stage
