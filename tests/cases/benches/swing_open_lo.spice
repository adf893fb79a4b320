* swing_open_lo: behavioural two_stage, output and input never leave the band at the low end
.param gain=1e5 curve=0.1 rail_curve=0.05 vout_lo=-0.2 vout_hi=0.95 vin_lo=-0.2 vin_hi=0.8505
.subckt two_stage inp inn out vdd vss ibias
* An input-referred error grows as curve (1/V) times the square of the distance of inp past
* vin_lo..vin_hi, and as rail_curve times the square of the distance of out past
* vout_lo..vout_hi. The incremental gain then falls steadily with that distance, so it
* leaves the 1 % band 25 to 50 mV past a limit, between two points of the 1 mV sweep grid.
Bamp out vss V = {gain} * (v(inp, inn)
+ - {curve} * (pwr(max(v(inp, vss) - {vin_hi}, 0), 2) - pwr(max({vin_lo} - v(inp, vss), 0), 2))
+ - {rail_curve} * (pwr(max(v(out, vss) - {vout_hi}, 0), 2) - pwr(max({vout_lo} - v(out, vss), 0), 2)))
* bias current sink
Rbias ibias vss 10k
.ends two_stage
