# Benches of two_stage

Every bench is a plain ngspice deck under benches/two_stage/ that instances the block, feeds it
from {vdd} and a bias current from an ideal source, and prints "name = number". The load, the
input common mode, the input range, the slew bench's output step and the bias current come from
conditions.spice and bias.spice beside the netlist, written from the spec, so the same decks
serve every cell of the topology (signoff-files copies them for an own spec). None of the decks
probes a device inside the block, so signoff runs them on the extracted netlist at every judged
corner. Two benches must read device currents or voltages, and those are Python commands that
find each finger of the extracted netlist by its nets and write their own decks: slew.py and
headroom.py. A figure that a run cannot make is printed as "failed", never as a number.

| bench | set-up | prints |
|---|---|---|
| loop | unity-gain buffer, Tian probe in the feedback wire, 1 Hz to 10 GHz | dc_gain_db, ugf_mhz, pm_deg, gm_db, gm_bound |
| supply | operating point | idd_ua |
| offset | unity-gain buffer, 40 mismatch samples | vos_mv |
| psrr | unity-gain buffer; AC on the input, on Vdd, and on a source in series with the block's vss pin | psrr_1k_db, psrr_vss_1k_db, psrr_100k_db, psrr_vss_100k_db |
| cmrr | unity-gain buffer with one AC source in series with both inputs, and a second run with AC on the input alone | cmrr_1k_db |
| slew (command) | inverting gain of -1 set by two equal capacitors, non-inverting input at vcm_v, output stepped from slew_lo_v to slew_hi_v at 2 us and back at 4 us | sr_rise_vus, sr_fall_vus, sr_vus (the slower edge), each edge's window, fractions and overshoot, the network's values and load |
| settle | unity-gain buffer, 10 mV up from vcm_v at 100 ns and back at 1100 ns | ts_rise_ns, ts_fall_ns, ts_ns (the slower edge), to 0.1 % of the step |
| noise | .noise of the unity-gain buffer, referred to its input | en_1k_nv, en_1meg_nv |
| swing | one DC sweep of two instances: an inverting gain of -1 (100 MOhm each) and a unity-gain buffer | vout_lo_v, vout_hi_v, vin_lo_v, vin_hi_v, swing_gain_error_pct |
| headroom (command) | VDS - VDSsat of every finger of the extracted netlist at vcm_v, step_lo_v and step_hi_v | room_mv |

### Slew

A slew rate is the output's rate while the input pair is switched fully, so the bench drives
the block hard enough to switch it and reads the rate only where it is switched. The spec's step of
150 mV does not do that. The design review of the architecture (DR23) measured the committed
design at that step, as an inverting gain of -1 from 0.6 V to 0.75 V, with 0.67 to 0.78 of the
pair's current on one side at mid-edge, and a 10-90 % rate of such a step scales with the step
(a linear block with no slew limit read 2.7 V/us on the follower bench before this one). The bench is an inverting gain of -1 around vcm_v
with an output step across most of the swing, slew_lo_v to slew_hi_v (0.3 V and 0.9 V in the
project's specs, a quarter and three quarters of the supply when a spec leaves it out). The
step puts half of itself, 0.3 V, across the pair at the start of each edge.

The gain is set by two equal capacitors, from the drive to inn and from out to inn, with
1 GOhm across the feedback one so that the loop has a DC path. Their value is the larger of
cload/2 and ten times the inn side's gate capacitance (the sum of cgg over its fingers at the
operating point), and at most 2 cload. Their series pair loads out with about half their value,
and Cload gives that back, so out carries the spec's load. A resistive network cannot do this:
100 kOhm draws 3 uA from out at the ends of the step, which is most of a small output stage's
current, and 1 MOhm with the pair's gate capacitance puts a pole in the loop that overshot by
250 mV. The 1 GOhm resistor draws 0.3 nA at most.

The deck saves the drain current of every finger gated by inp or inn. At each time point the
conducting side's share of the pair's current is max(I_inp, I_inn)/(I_inp + I_inn). An edge is
read between 10 % and 90 % of its swing, up to its first pass of 90 %, and its rate is the
output's change over the longest run of points there where the share is at least 0.95, divided
by that run's time. The run must cover a tenth of the swing, or the edge prints "failed" with the
greatest share it reached. An edge also fails when the output did not reach its level within
10 % or still moved by more than 1 % of the step in the last quarter of its hold. Up to 0.05 of
the tail current flows on the other side inside the window, so the net current into Cc is 0.9 to
1.0 of the tail current, and a block of known current reads about 3 % under I/C
(tests/test_slew_bench.py). A block without a MOS pair on inp and inn prints "failed" for every
rate, because it has no tail to switch.

### Swing and input range

The swing and the input range end where the incremental gain of the circuit, d v(out) / d
v(sweep) on a 1 mV sweep, first departs by more than 1 % from its ideal value of 1, walking out
from the common mode. A side that never leaves that band reads the end of the sweep, which is a
rail. When the common mode itself lies outside the band, both ends print "failed": a linear
block of gain 38 reads an inverting gain of 0.95, and the old bench printed its common mode as
both ends. The inverting instance uses 100 MOhm resistors, which put 5 nS on out, 0.12 % of the
least open-loop output conductance of the project's blocks (gds6 + gds7 at tt_27: 4.3 uS on
amp_lp, 18 uS on buf_5p, 21 uS on two_stage). The 100 kOhm network before it loaded a peer's
uA-level output to an inverting gain of 0.318.

### Gain margin

The gain margin is read at the first -180 deg crossing of the loop's phase. A loop whose phase
never reaches -180 deg within the sweep has a margin of at least its attenuation at 10 GHz, and
loop.sp prints that bound as gm_db with gm_bound = 1 (0 for a margin read at a crossing). The
search and signoff read the bound as the figure, so a one-pole block no longer fails its gain
margin row. Settling and the rest are read as before: settling from the middle of the input edge
until the output stays within 0.1 % of the step (10 uV) of its final value, with reltol 1e-6 and
a 0.1 ns largest time step.

### Where a deck runs

ngspice resolves a relative .include against the working folder before the deck's own folder,
so a deck run from another folder may read another design's files. Each deck says that it runs
by hand from its own folder. The project's commands never run a deck with a relative path: the
search, the stability study and the second checks write each deck with absolute paths to the
design's files (a deck that still reads a file by a relative path is refused), and the two
command benches include absolute paths. A test places a one-pole decoy at ../../designs above a
run folder and reads the committed design's gain.

The specification gives limits for three of these figures, as stretch rows: psrr_1k (60 dB),
slew_rate (10 V/us) and noise_1m (30 nV/rtHz). The others have no limit there, so they are
printed at every corner as stretch rows of the project's own without a bound (psrr_vss_1k,
cmrr_1k, slew_rise, slew_fall, settling, noise_1k, swing_low, swing_high, input_low, input_high
in signoff/two_stage.toml). Neither kind gates the sign-off.

## Figures at every corner after extraction

Run: `signoff run signoff/two_stage.toml` at commit 08aa83a on the committed design (trial 1627 of
two_stage-t2000-16311e8e54e1), extracted netlist, the 7 corners of the specification and the 28
crossings. Every figure below was printed at all 35 corners, none voided. The worst corner is the
lowest for a figure that should be high and the highest for one that should be low. A second full
run on the same benches, after changes to tests and documents only, printed the same figures
and ended SIGNOFF PASS two_stage (spec 191 s on this 8-core machine against 24 s before these
benches, faults 5 of 5).

| figure | limit | worst | where | tt_27 | corners past the limit |
|---|---|---|---|---|---|
| psrr_1k_db | at least 60 dB | 54.59 dB | ss_125_1v08 | 57.79 dB | 32 of 35 |
| psrr_vss_1k_db | none | 75.30 dB | ff_125_1v08 | 79.71 dB | |
| cmrr_1k_db | none | 59.63 dB | ss_125_1v08 | 62.42 dB | |
| sr_vus (slower edge) | at least 10 V/us | 7.08 V/us | ss_125_1v08 | 10.94 V/us | 18 of 35 |
| sr_rise_vus | none | 7.08 V/us | ss_125_1v08 | 10.94 V/us | |
| sr_fall_vus | none | 10.63 V/us | ss_125_1v32 | 15.08 V/us | |
| ts_ns | none | 66.54 ns | ss_125 | 48.47 ns | |
| en_1meg_nv | at most 30 nV/rtHz | 32.56 nV/rtHz | ss_125_1v32 | 23.73 nV/rtHz | 17 of 35 |
| en_1k_nv | none | 241.7 nV/rtHz | ss_125_1v08 | 188.5 nV/rtHz | |
| vout_lo_v | none | 0.211 V | ss_125_1v08 | 0.143 V | |
| vout_hi_v | none | 0.946 V | ss_125_1v08 | 1.099 V | |
| vin_lo_v | none | 0.215 V | ss_m40_1v08 | 0.026 V | |
| vin_hi_v | none | 0.805 V | ss_125_1v08 | 0.975 V | |

The slew step of 0.6 V to 0.75 V lies inside the input range at every corner: the range's low
end is at most 0.215 V and its high end at least 0.805 V. The committed design misses all three
stretch rows. The supply rejection is 56.5 to 58.6 dB at the
seven corners of the specification and passes 60 dB only at three cold 1.32 V crossings. The
rising edge is the slower one at every corner, and it falls under 10 V/us at the hot corners.
The noise at 1 MHz is 31.4 to 32.6 nV/rtHz at every 125 C corner. The search sizes for the
binding rows and the design centre only, so these stand in signoff/pending with their figures.

The same benches run on the blocks of the project's own specs, whose sign-off files
signoff-files writes. Run: `signoff run build/signoff/NAME.toml --only spec` at commit 2c3fea8,
extracted, 35 corners each, every figure printed at every corner. The full `make signoff` of both,
run before the swing bench's second instance was renamed for an own cell, ended SIGNOFF PASS with
the four swing rows "not measured", because a stretch row gates nothing; tests/test_own_cell.py
now runs every written bench of buf_5p and fails on a figure that is not printed.

| figure | buf_5p: limit, worst, where | amp_lp: limit, worst, where |
|---|---|---|
| psrr_1k_db | at least 60 dB: 65.05 dB, ff_125_1v08 | no row in its spec |
| sr_vus | at least 5 V/us: 3.17 V/us, ss_125_1v08 (23 of 35 under) | at least 1 V/us: 2.20 V/us, ss_125_1v08 |
| en_1meg_nv | at most 30 nV/rtHz: 42.72, ss_125_1v32 (18 of 35 over) | at most 60 nV/rtHz: 106.4, ss_125_1v32 (28 of 35 over) |
| cmrr_1k_db | 54.59 dB to 65.32 dB | 57.03 dB to 67.16 dB |
| ts_ns | 74.3 ns to 137.8 ns | 149.2 ns to 303.0 ns |
| vout_lo_v, vout_hi_v | 0.100 V to 0.205 V, 0.951 V to 1.242 V | 0.100 V to 0.203 V, 0.962 V to 1.250 V |
| vin_lo_v, vin_hi_v | 0.024 V to 0.237 V, 0.824 V to 1.193 V | 0.023 V to 0.206 V, 0.843 V to 1.201 V |

## Second checks

Each kind of figure was compared once, at tt_27 on the schematic of the committed design, with a
second simulation or a hand calculation (`make bench-checks`, which runs `cutline bench-checks`;
run at commit 08aa83a). The ratio is bench over second; for the rejections it is the ratio of the
linear rejections, and for the high end of the swing it is the ratio of the headrooms to vdd.

| kind | bench | second | ratio | second figure |
|---|---|---|---|---|
| psrr (vdd) | 57.770 dB | 57.773 dB | 1.000 | open-loop Adm/Avdd at 1 kHz, loop closed at DC through 1 GH, inputs driven through 1 F |
| psrr (vss) | 79.372 dB | 79.376 dB | 1.000 | open-loop Adm/Avss, the same deck |
| cmrr | 62.321 dB | 62.321 dB | 1.000 | open-loop Adm/Acm, the same deck |
| slew, rising | 10.73 V/us | 20.01 V/us | 0.536 | I5/Cc (13.2 uA over 0.66 pF) |
| slew, falling | 15.13 V/us | 27.05 V/us | 0.559 | I7/(CL + Cc) (72 uA over 2.66 pF) |
| settling | 47.84 ns | 47.84 ns | 1.000 | step response summed from the poles and zeros of the stability study's linearised deck |
| swing, low | 0.142 V | 0.201 V | 0.706 | VDSsat of XM7 in the buffer at vcm |
| swing, high | 1.100 V | 1.074 V | 0.800 | vdd - VDSsat of XM6, headroom 0.100 V against 0.126 V |
| noise at 1 MHz | 23.69 nV/rtHz | 18.66 nV/rtHz | 1.269 | sqrt(16kT/(3 gm1) (1 + gm3/gm1)) from the .op's gm |

The PSRR bench reads |Adm + Acm/2| / |Avdd|, where the open loop gives |Adm| / |Avdd|, hence the
0.003 dB between them. The settling check needs the zeros as well as the poles: the slowest pole
(-7.28e7 rad/s) is nearly cancelled by a zero at -7.26e7 rad/s, and ln(1000)/sigma of that pole
alone would give 95 ns. The noise exceeds the thermal formula by 27 %, part of which is flicker
noise still present at 1 MHz (the white floor is about 23.2 nV/rtHz at 3 MHz).

The slew check does not tell the two edges apart. The spec's step of 150 mV switches the pair
fully only early in each edge, and the current in Cc peaks at 8 to 9 uA against 13.5 uA in the
tail, so both edges read about half of their formula. I7/(CL + Cc) is also above I5/Cc here, so
the falling edge is limited by I5/Cc as well; its figure lies nearer I5/Cc (ratio 0.733) than its
own formula. With a step of 0.4 V to 0.95 V the edges read 18.6 and 18.1 V/us, both near I5/Cc.
The tests hold each edge between 0.4 and 1.0 of I5/Cc at tt_27, which catches a factor of 2
either way but not a swapped edge (a listed miss, tests/test_benchcheck_slew_settle.py).

## What the benches leave out

The rejections are taken without mismatch, so cmrr_1k_db shows only the design's built-in
imbalance, and the bias current source is ideal, so nothing reaches the output through it. The
PSRR bench reads magnitudes, so a buffer with its inputs swapped still reads about 60 dB (a listed
miss; loop.sp's phase margin catches that fault). The input range by the gain criterion starts at
0.026 V at tt_27, while range.sp (schematic only) finds the tail leaving saturation at 0.458 V:
with the tail in triode the buffer's DC gain stays within 1 % of 1 down to about 30 mV, so the
figure says where the buffer still tracks at DC, not where its devices keep their headroom (a
listed miss in tests/test_benchcheck_swing_noise.py).
