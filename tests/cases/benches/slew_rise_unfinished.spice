* slew_rise_unfinished: behavioural two_stage that slews up at 0.05 V/us and down at 14 V/us
* A transconductance gm into cint, clamped at rise_vus x cint and fall_vus x cint, slews the output
* at exactly those rates until the error falls under the clamp over gm (under 2 mV here).
.param rise_vus=0.05 fall_vus=14
.param cint=1p gm=10m
.subckt two_stage inp inn out vdd vss ibias
Bin vss n I = max(min(gm * v(inp, inn), rise_vus * cint * 1e6), -fall_vus * cint * 1e6)
Cint n vss {cint}
Eo out vss n vss 1
* bias current sink
Rbias ibias vss 10k
.ends two_stage
