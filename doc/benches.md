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
| loop_ends | loop's deck with the input moved to step_lo_v and then to step_hi_v | dc_gain_lo_db, dc_gain_hi_db, ugf_lo_mhz, ugf_hi_mhz, pm_lo_deg, pm_hi_deg, dc_gain_db (the lesser end) |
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

### Gain over the input range

The loop bench reads the gain with the inputs at vcm_v, and the buffer's output sits there too. A
user's input moves across the range that the design centre's headroom holds (step_lo_v to
step_hi_v), and the tail and the output move with it, so loop_ends runs the loop's measurement
at both ends and signoff holds the lesser DC gain to the dc_gain row's limit (row dc_gain_ends).
Its tests read a behavioural block whose output resistance depends on its input, once falling
and once rising, and compare each end with loop.sp run with vcm_v at that end.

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

Run: `make signoff` (`signoff run signoff/two_stage.toml`) at commit 36044cf on the design sized
again for its gain at the top of the input range (trial 0 of two_stage-t1-9b60d5aa252c), extracted
netlist, the 7 corners of the specification and the 28 crossings. Every figure below was printed
at all 35 corners, none failed, and the run ended SIGNOFF PASS two_stage (spec 556 s on this
8-core machine, faults 7 of 7). The worst corner is the lowest for a figure that should be high
and the highest for one that should be low.

| figure | limit | worst | where | tt_27 | corners past the limit |
|---|---|---|---|---|---|
| psrr_1k_db | at least 60 dB | 70.20 dB | ss_m40_1v08 | 83.73 dB | 0 of 35 |
| psrr_vss_1k_db | none | 71.15 dB | ss_125_1v08 | 76.46 dB | |
| cmrr_1k_db | none | 59.30 dB | ff_125_1v08 | 64.68 dB | |
| sr_vus (slower edge) | at least 10 V/us | 16.09 V/us | ss_125 | 18.16 V/us | 0 of 35 |
| sr_rise_vus | none | 16.09 V/us | ss_125 | 18.16 V/us | |
| sr_fall_vus | none | 21.98 V/us | ss_125_1v08 | 23.41 V/us | |
| ts_ns | none | 52.20 ns | ff_125_1v08 | 31.96 ns | |
| en_1meg_nv | at most 30 nV/rtHz | 24.61 nV/rtHz | ss_125_1v32 | 17.98 nV/rtHz | 0 of 35 |
| en_1k_nv | none | 229.4 nV/rtHz | ss_125_1v08 | 178.3 nV/rtHz | |
| vout_lo_v | none | 0.191 V | ff_125_1v08 | 0.127 V | |
| vout_hi_v | none | 0.966 V | ff_125_1v08 | 1.116 V | |
| vin_lo_v | none | 0.254 V | ss_m40_1v08 | 0.025 V | |
| vin_hi_v | none | 0.906 V | ss_125_1v08 | 1.088 V | |
| gm_db (design centre) | at least 10 dB | 11.39 dB | ff_wcs_m40 | 14.11 dB | 0 of 35 |
| dc_gain_db of loop_ends | at least 60 dB | 60.69 dB | ff_125_1v08 | 64.55 dB | 0 of 35 |

The input range of 0.6 V to 0.75 V that the design centre holds lies inside the measured range
at every corner: its low end is at most 0.254 V and its high end at least 0.906 V. The slew
rate meets its 10 V/us at every corner, and the rising edge is the slower one at all 35. The
gain margin is read at a -180 deg crossing at every corner (gm_bound 0). Supply rejection and
the noise at 1 MHz meet their stretch limits at every corner. Against the design before the
re-size (signoff run at e60c782) the common-mode rejection fell from 74.39 dB to 59.30 dB at its
worst and the settling time rose from 40.84 ns to 52.20 ns. Neither has a limit. The tail now
carries 24.4 uA from an M5 of the same 4 um length, which halves its output resistance; that
cause of the CMRR loss is reasoned, not measured.

### Slew windows

The slew bench prints, for each edge, the window it read, the share of the pair's current at
mid-edge and the output's overshoot past its final level. On the extracted netlist of two_stage as
it was before its re-size for the input range (signoff run at e60c782):

| corner | edge | rate | window | output in the window | share at mid-edge | overshoot |
|---|---|---|---|---|---|---|
| tt_27 | rising | 19.54 V/us | 13.5 ns | 0.364 V to 0.628 V | 0.968 | 0.57 mV |
| tt_27 | falling | 21.50 V/us | 12.0 ns | 0.836 V to 0.578 V | 0.965 | 0.59 mV |
| ss_125 | rising | 17.94 V/us | 9.5 ns | 0.366 V to 0.536 V | 0.910 | 0.55 mV |
| ss_125 | falling | 20.08 V/us | 8.0 ns | 0.831 V to 0.671 V | 0.915 | 0.56 mV |
| ff_m40 | rising | 21.46 V/us | 15.0 ns | 0.370 V to 0.692 V | 0.990 | 0.57 mV |
| ff_m40 | falling | 22.95 V/us | 14.0 ns | 0.841 V to 0.519 V | 0.990 | 14.2 mV |

The network is 1 pF each (ten times the inn side's 0.10 pF of gate capacitance at tt_27), and its
resistor draws at most 0.31 nA from out. The share at mid-edge is 0.908 at its lowest
(ss_bcs_125), so the window ends before mid-edge at the hot slow corners and covers 0.16 V to
0.17 V of the step there.

The blocks of the project's own specs and two_stage before its re-size, at their worst corners
(`make signoff SPEC=...` at commit e60c782, extracted, 35 corners each; the formulas from `cutline bench-checks`' slew check at the
same corner on the schematic):

| block | edge | before (10-90 % of the follower step) | now | where | window | I5/Cc | I7/(CL + Cc) | overshoot, at most | load on out |
|---|---|---|---|---|---|---|---|---|---|
| two_stage | rising | 10.08 V/us, ss_125_1v08 | 17.47 V/us | ss_m40_1v08 | 18.0 ns | 19.86 V/us | 21.91 V/us | 0.66 mV | 1 pF, 0.31 nA |
| two_stage | falling | 10.61 V/us, ss_125_1v08 | 19.82 V/us | ss_125_1v08 | 8.0 ns | 20.72 V/us | 24.57 V/us | 14.7 mV | |
| buf_5p | rising | 3.17 V/us (sr_vus), ss_125_1v08 | 9.493 V/us | ss_m40_1v08 | 31.5 ns | 9.45 V/us | 6.95 V/us | 0.21 mV | 2.5 pF, 0.37 nA |
| buf_5p | falling | | 7.322 V/us | ss_m40_1v32 | 41.5 ns | 9.47 V/us | 8.09 V/us | 145.9 mV | |
| amp_lp | rising | 2.20 V/us (sr_vus), ss_125_1v08 | 3.457 V/us | ss_125_1v08 | 38.5 ns | 6.79 V/us | 20.0 V/us | 28.0 mV | 0.70 pF, 0.33 nA |
| amp_lp | falling | | 4.892 V/us | ss_125_1v08 | 29.0 ns | 6.79 V/us | 22.06 V/us | 13.5 mV | |

buf_5p's falling edge is M7's: it reads 0.91 of I7/(CL + Cc), and the loop's recovery from it
undershoots by up to 146 mV (ss_bcs_m40). The old figures of buf_5p and amp_lp are the slower
edge only.

The same benches run on the blocks of the project's own specs, whose sign-off files
signoff-files writes. Run: `make signoff SPEC=specs/NAME.yaml` at commit e60c782, extracted, 35
corners each, every figure printed at every corner; both ended SIGNOFF PASS. tests/test_own_cell.py
runs every written bench of buf_5p and fails on a figure that is not printed.

| figure | buf_5p: limit, worst, where | amp_lp: limit, worst, where |
|---|---|---|
| psrr_1k_db | at least 60 dB: 65.05 dB, ff_125_1v08 | no row in its spec |
| sr_vus | at least 5 V/us: 7.322 V/us, ss_m40_1v32 (the falling edge) | at least 1 V/us: 3.457 V/us, ss_125_1v08 (the rising edge) |
| en_1meg_nv | at most 30 nV/rtHz: 42.72, ss_125_1v32 (18 of 35 over) | at most 60 nV/rtHz: 106.4, ss_125_1v32 (28 of 35 over) |
| cmrr_1k_db | 54.59 dB to 65.32 dB | 57.03 dB to 67.16 dB |
| ts_ns | 74.3 ns to 137.8 ns | 149.2 ns to 303.0 ns |
| vout_lo_v, vout_hi_v | 0.093 V to 0.190 V, 0.958 V to 1.246 V | 0.075 V to 0.159 V, 0.976 V to 1.258 V |
| vin_lo_v, vin_hi_v | 0.024 V to 0.237 V, 0.824 V to 1.193 V | 0.023 V to 0.206 V, 0.843 V to 1.201 V |

With the 100 kOhm network the swing of both blocks read 0.100 V to 0.205 V at its low end (signoff
run at 2c3fea8); the 100 MOhm network no longer loads their outputs, and the low end now reaches
0.075 V to 0.093 V at the best corners.

## Second checks

Each kind of figure was compared once, at tt_27 on the schematic of the committed design, with a
second simulation or a hand calculation (`make bench-checks`, which runs `cutline bench-checks`;
run at commit e60c782 on the design sized from nothing, and for the slew rows on buf_5p and amp_lp
too). The ratio is bench over second; for the rejections it is the ratio of the
linear rejections, and for the high end of the swing it is the ratio of the headrooms to vdd.

| kind | bench | second | ratio | second figure |
|---|---|---|---|---|
| psrr (vdd) | 62.782 dB | 62.782 dB | 1.000 | open-loop Adm/Avdd at 1 kHz, loop closed at DC through 1 GH, inputs driven through 1 F |
| psrr (vss) | 91.976 dB | 91.976 dB | 1.000 | open-loop Adm/Avss, the same deck |
| cmrr | 84.824 dB | 84.824 dB | 1.000 | open-loop Adm/Acm, the same deck |
| slew, rising | 19.64 V/us | 22.76 V/us | 0.863 | I5/Cc (11.4 uA over 0.50 pF) |
| slew, falling | 21.76 V/us | 22.76 V/us | 0.956 | the smaller of I5/Cc and I7/(CL + Cc) (64.1 uA over 2.5 pF, 25.62 V/us) |
| slew, buf_5p rising | 10.94 V/us | 10.87 V/us | 1.006 | I5/Cc (8.27 uA over 0.76 pF) |
| slew, buf_5p falling | 7.524 V/us | 8.189 V/us | 0.919 | I7/(CL + Cc) (47.2 uA over 5.76 pF), under I5/Cc |
| slew, amp_lp rising | 4.579 V/us | 7.452 V/us | 0.614 | I5/Cc (1.42 uA over 0.19 pF) |
| slew, amp_lp falling | 5.912 V/us | 7.451 V/us | 0.793 | I5/Cc, under I7/(CL + Cc) (23.1 V/us) |
| settling | 29.77 ns | 25.72 ns | 1.157 | step response summed from the poles and zeros of the stability study's linearised deck, the zeros from the nodal matrix (tests:settle_doublet) |
| swing, low | 0.137 V | 0.196 V | 0.700 | VDSsat of XM7 in the buffer at vcm |
| swing, high | 1.101 V | 1.075 V | 0.792 | vdd - VDSsat of XM6, headroom 0.099 V against 0.125 V |
| noise at 1 MHz | 25.92 nV/rtHz | 19.80 nV/rtHz | 1.309 | sqrt(16kT/(3 gm1) (1 + gm3/gm1)) from the .op's gm |

The PSRR bench reads |Adm + Acm/2| / |Avdd|, where the open loop gives |Adm| / |Avdd|, hence the
small difference between them. The settling check needs the zeros as well as the poles, because
the slowest pole is nearly cancelled by a zero. On the design sized from nothing they lie 0.5 %
apart, ngspice's zero search gave up, and the zeros from the nodal matrix leave the check at 1.16
(tests:settle_doublet). The noise exceeds the thermal formula by 31 %; on the design before it,
part of the excess was flicker noise still present at 1 MHz.

The slew rows are taken on the schematics of the three blocks. The operating point for the formulas is the inverting gain of -1 held
at DC at each end of the output step (benches/two_stage/check/slew_op.sp). The rising edge is
bounded by I5/Cc, because M6 has no limit. The falling edge is bounded by I5/Cc as well unless M7
cannot sink I5 (1 + CL/Cc), and then by I7/(CL + Cc). buf_5p is such a block, and its two edges
read their own formulas to 1.006 and 0.919, so a swapped edge would read 0.69 and 1.46 and fail.
On two_stage I7/(CL + Cc) lies only 1.13 times above I5/Cc, so both edges are bounded by I5/Cc
and the check cannot tell them apart there (tests:slew_edges). amp_lp reads 0.61 of I5/Cc on its
rising edge, because Cc takes only part of the switched current (doc/model-fidelity.md, "Slew
rate"). The tests hold two_stage's edges between 0.8 and 1.05 of their limit, which catches a
factor of 2 either way.

## What the benches leave out

The rejections are taken without mismatch, so cmrr_1k_db shows only the design's built-in
imbalance, and the bias current source is ideal, so nothing reaches the output through it. The
PSRR bench reads magnitudes, so a buffer with its inputs swapped still reads about 60 dB (a listed
miss; loop.sp's phase margin catches that fault). The input range by the gain criterion starts at
0.027 V at tt_27, while range.sp (schematic only) finds the tail leaving saturation at 0.458 V:
with the tail in triode the buffer's DC gain stays within 1 % of 1 down to about 30 mV, so the
figure says where the buffer still tracks at DC, not where its devices keep their headroom (a
listed miss in tests/test_benchcheck_swing_noise.py).
