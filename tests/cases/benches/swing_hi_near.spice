* swing_hi_near: behavioural two_stage, output clipped nearer vdd than ground, input range nearer ground than vdd
.param gain=1e5 curve=0.2 rail_curve=0.1 vout_lo=0.15 vout_hi=1.14 vin_lo=0.2505 vin_hi=0.7005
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
