* two_stage bias current, read by every bench (.include beside the netlist's).
* ibias_ua: the current at pin ibias in uA, signed: positive flows INTO the pin (M8 is an NMOS
* diode to vss, as in this design); negative flows OUT of it (a PMOS diode to vdd).
* Hand-sized (docs/two_stage-hand.md); written with the netlist, never apart from it.
.param ibias_ua=10
