* supply_110u_pbias: as supply_110u.spice, but the bias pin is fed from vdd inside the cell
* (as a PMOS diode would be), so a current leaving ibias is drawn from vdd. Ideal elements.
.subckt two_stage inp inn out vdd vss ibias
Rload vdd vss 12k
Eo out vss inp vss 1
Rbias vdd ibias 10k
.ends two_stage
