# Model fidelity

The design-equation models turn design variables into sizes and predict every figure at every
corner. Their predictions never reach a datasheet; this page puts them beside ngspice so that
their error is known before the search leans on them.

## How the models work

For a fixed sizing the model re-solves each device at every corner from that corner's table: the
bias diode M8 sets VGS for the tail M5 and the sink M7, the tail current splits over the pair,
the mirror diode M3 and the second stage M6 are solved at their currents, and every VDS follows
from the node voltages at the input common mode. Each device then carries its own gm, gmb, gds,
the whole of PSP's intrinsic charge matrix (each -dQi/dVj of gate, drain and body, so the charge
to the body is kept apart from the charge to the source), its overlaps and both junctions. These
go into a quasi-static nodal matrix of the unity-gain buffer (nodes mir, n1, nz, out, tail and
ibias, driven at inn), which gives the loop gain from 1 Hz to 10 GHz. DC gain, UGF (the last
0 dB crossing), phase margin and gain margin are read from it as the loop bench reads them, and
the same matrix with inn on out gives the closed-loop poles and zeros.

The tables hold one 5 um finger, while a sized device has ng fingers of its own width. The
overlaps and junctions do not scale with width alone: the kit's subcircuit shares a drain
between two fingers and PSP adds an edge term per finger, so on a 19-finger M6 the overlaps come
to 0.70 and the drain junction to 0.58 of the one-finger value per width. `make tables` fits
each of Cgsol, Cgdol, Cjd and Cjs as a linear function of W, finger width, ng and 1, for odd and
even finger counts apart, from one ngspice deck per device (build/tables/geometry.json; the fit
holds to 4e-10 of each value), and the model scales the table's values by it. The intrinsic
charges are interpolated between the tables as fractions of Cgg, which goes in log, because each
grows about as L squared.

Note that the transcapacitance matters here. The 4 um input pair has an fT of about 49 MHz,
close to the 32 MHz UGF, and a matrix without Cdg read 89.6 deg of phase margin at tt_27 where the
loop bench reads 69.2 deg (design review, M1).

The other figures come from the usual equations with the corner's device values:

| figure | equation |
|---|---|
| supply current | I8 + I5 + I7, each from its table at its own VDS |
| systematic offset | (VSG3 - VSG6) / A1, with A1 = gm1 / (gds2 + gds4) |
| random offset | Pelgrom on the pair and the mirror (A_VT and A_beta of doc/tables.md), the mirror referred by gm3 / gm1 |
| offset row | abs(systematic) + 3 sigma |
| input noise | 2 (S_M1 + S_M3) / gm1^2, thermal and flicker from the tables |
| slew rate | min(I5 / Cc, I7 / (CL + Cc)) |
| input range | VGS1 + VDSsat5 (the tail stays saturated) to VDD - VSG3 + VGS1 - VDSsat1 (M1 stays saturated) |
| output swing | VDSsat7 to VDD - VDSsat6 |

The folded cascode's model works the same way, with its own nodes (the folding nodes, the
cascode sources and the mirror gate) in the matrix.

Rz and Cc at each corner come from build/tables/passives.json (rppd and cmim at every resistor
and capacitor corner and temperature). The model holds, at every corner and at vcm and both
ends of the slew step, the tail's VDS at VDSsat + 50 mV or more and every signal device in
saturation; each broken constraint is reported with its corner and device, and a lookup
outside the tables is reported the same way.

## How the comparison is made

`make fidelity` runs `cutline model SPEC ... --simulate FOLDER` for each sizing. The netlist is
written into build/fidelity/ and ngspice runs the loop, supply and offset benches of
benches/two_stage/ (those that signoff runs) and the schematic-only range and noise decks at the
seven corners, with the corner's sections and temperature. The offset is the mean + 3 sigma of
40 samples on the mos_*_mismatch sections with seeds 1 to 40. At tt_27 these give mean
1.04 mV and sigma 0.90 mV on the hand sizing, the figures that `signoff sim` gave on the
same schematic (doc/two_stage-hand.md). The simulated input range is where the tail (low end) or
M1 (high end) leaves saturation, read from the device paths over a DC sweep of the input.

Each cell below reads model / ngspice (error). The error is the difference for dB, degrees and
volts, and the ratio for the rest. The tables are the fidelity.md files that `make fidelity`
wrote at commit 9ae3508 on this machine (8 cores, JOBS=2); the figures of commit 9ecaf2b,
before the mend of the next section, come from the same command on that commit with 9ae3508's
src/cutline/models/fidelity.py (which adds the gain margin) and are quoted where they differ.

## The loop at -40 C, element by element

Over the trials of the search's studies the loop bench read UGF 5 to 8 MHz over the model at
-40 C and gain margin about 3 dB under it, with DC gain and supply current in agreement
(doc/search.md). `cutline elements` (`make elements`) finds where. It runs pz.sp at a corner,
which prints every device's gm, gmb, gds, charge matrix, overlaps and junctions at ngspice's
operating point, and puts each beside the model's value for the same sizing. It then reads the
model's loop with one group of elements at a time taken from ngspice, runs the loop bench, and
puts the model's closed-loop poles and zeros beside .pz of the buffer linearised at that
operating point (the stability study's deck). The Routh model's node sums are compared the same
way. build/elements/elements.md holds the whole report.

On the committed design at commit 9ecaf2b, model over ngspice:

| element (range over tt_27, ss_m40, ff_m40) | XM1, XM2 (ng 2) | XM3, XM4 (ng 11) | XM6 (ng 19) | XM7 (ng 5) | XM5, XM8 (ng 1) |
|---|---|---|---|---|---|
| gm, gds, Cgg, Cdg | 0.99 to 1.03 | 0.99 to 1.04 | 0.99 to 1.02 | 1.00 to 1.10 | 0.99 to 1.09 |
| Cgsol, Cgdol | 1.19 to 1.21 | 1.21 to 1.24 | 1.22 to 1.26 | 1.36 to 1.40 | 1.00 to 1.02 |
| Cjd | 1.80 to 1.81 | 1.72 to 1.74 | 1.80 to 1.82 | 1.57 to 1.59 | 1.00 to 1.03 |

Cc matched ngspice exactly and Rz within 1 %. Every
multi-finger device carried the overlaps and junction of one 5 um finger per width, and the
ratio does not depend on the corner. Taking every element from ngspice still left the model's
gain margin 3 dB high, so the rest lay in how the elements were stamped. The model took each
device as three-terminal: the gate's and drain's charge to the body was read as charge to the
source. That holds wherever the source is on a rail, but the pair's source is the tail, which
moves with out while the body stays on vss, and the pair's Cgb is 17 % of its Cgg.

The mends, one after another, on the committed design: the model's UGF (MHz), phase margin
(deg) and gain margin (dB), with the old stamp and one-finger capacitances run by a script kept
out of the repository on today's table lookup.

| corner (bench UGF, PM, GM) | before | + overlaps by finger | + junctions by finger | + charge to the body (today's model) |
|---|---|---|---|---|
| tt_27 (35.28 MHz, 75.19 deg, 14.78 dB) | 32.66, 74.93, 18.23 | 34.19, 76.27, 17.90 | 34.44, 76.89, 17.89 | 35.06, 75.81, 14.85 |
| ss_m40 (57.47, 63.42, 11.63) | 50.99, 67.75, 14.88 | 54.71, 67.32, 14.42 | 55.37, 67.82, 14.42 | 57.03, 64.67, 11.69 |
| ff_m40 (48.88, 65.95, 13.47) | 44.84, 66.82, 16.61 | 47.34, 67.79, 16.23 | 47.72, 68.33, 16.23 | 48.66, 66.78, 13.54 |
| ff_wcs_m40 (60.31, 59.07, 11.36) | 54.06, 63.56, 14.39 | 58.10, 62.82, 13.92 | 58.71, 63.21, 13.93 | 60.24, 60.12, 11.43 |

So the overlaps carried about 60 % of the UGF error and the junctions 10 %, and the charge to
the body about a quarter, with the whole of the gain margin error (3 dB) and most of the phase
margin error (3 to 4 deg at ss_m40 and ff_wcs_m40). The error grew at -40 C because there the
Rz zero sits near the crossover and the loop gain stays close to 0 dB past it (doc/two_stage-hand.md),
so a fixed error in the high-frequency gain moves the crossing furthest. A last piece came from
the hand sizing, whose pair (L 4 um) lies between the 3 and 5 um tables: interpolated in linear
scale, its Cgs read 5 % high and Cgb 43 % low, and phase margin 2.3 deg low at ss_m40. Taken as
fractions of Cgg, both are within 1 %.

At ff_m40 each of the model's closed-loop poles and zeros, in rad/s, lies within 1.5 % in
magnitude of its counterpart in .pz of the linearised deck (`make elements` at commit 62f8de0):

| source | poles | zeros |
|---|---|---|
| model | -8.76e7, -1.73e8, -4.33e8, -1.99e8 +- 5.14e8j, -1.86e9 | -8.74e7, -2.30e8, -6.87e8, -1.75e9, 1.12e9 +- 1.95e9j |
| .pz, linearised deck | -8.85e7, -1.73e8, -4.33e8, -1.95e8 +- 5.09e8j, -1.87e9 | -8.83e7, -2.29e8, -6.86e8, -1.76e9, 1.10e9 +- 1.94e9j |

Over the five sizings of `make fidelity` at the seven corners, model minus ngspice, at commit
9ecaf2b and now:

| sizing | UGF error (%) | phase margin error (deg) | gain margin error (dB) |
|---|---|---|---|
| committed design | -11.4 to -4.7, now -0.8 to -0.0 | -1.32 to +4.14, now +0.32 to +1.25 | +3.03 to +3.60, now +0.02 to +0.07 |
| hand sizing | -6.0 to -2.1, now +0.4 to +1.4 | -1.15 to +0.24, now -0.13 to +0.18 | +0.40 to +0.61, now -0.02 to +0.01 |
| two_stage_small | -2.4 to -1.8, now +0.2 to +1.0 | -1.05 to -0.76, now +0.06 to +0.12 | +0.85 to +1.14, now +0.02 to +0.04 |
| PMOS pair | -6.5 to -2.8, now -3.8 to -0.1 | -1.35 to -0.29, now +0.05 to +1.13 | +0.01 to +0.24, now +0.06 to +0.34 |
| folded cascode | -3.3 to -0.1, now -2.5 to +0.5 | -6.23 to -4.07, now -1.30 to +0.49 | +1.81 to +2.48, now -0.06 to +1.09 |

The learned offsets of the search (bench minus model, doc/search.md) measure the same thing over
many sizings. Two studies of the default spec, seed 1 and 2000 trials each, begun at the
committed design, one on the code of commit 9ecaf2b and one on that of commit 62f8de0, ended
with these offsets at -40 C, each the mean of bench minus model over every simulated trial at
every corner at -40 C the benches ran (1873 figures before, 1953 after), then the range of the
corners' own means and of single figures:

| figure | before (two_stage-t2000-e01920c28dfb) | after (two_stage-t2000-4ed48dca0692) |
|---|---|---|
| UGF (MHz) | +4.91 (corners +3.61 to +6.02, single +2.31 to +9.10) | +0.01 (corners -0.07 to +0.13, single -0.83 to +1.40) |
| phase margin (deg) | -1.06 (corners -2.39 to +0.22, single -6.30 to +1.25) | -0.48 (corners -0.52 to -0.43, single -1.87 to +0.04) |
| gain margin (dB) | -3.34 (corners -3.54 to -3.19, single -4.42 to -1.98) | -0.04 (corners -0.05 to -0.02, single -0.21 to +0.08) |

The offsets stay in the search as a safety net.

## two_stage, hand sizes

The hand-sized design, committed in designs/two_stage/ until the search replaced it and kept
as tests/cases/hand/two_stage.spice, read with `--netlist`.

| figure | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | 62.84 / 62.87 (-0.03) | 63.65 / 63.65 (-0.00) | 61.64 / 61.66 (-0.02) | 63.63 / 63.63 (-0.01) | 61.61 / 61.67 (-0.06) | 63.68 / 63.68 (-0.01) | 61.38 / 61.5 (-0.12) |
| UGF (MHz) | 33.07 / 32.74 (+1.0 %) | 46.57 / 45.97 (+1.3 %) | 23.07 / 22.84 (+1.0 %) | 47.66 / 47 (+1.4 %) | 21.24 / 21.16 (+0.4 %) | 47.1 / 46.52 (+1.3 %) | 25.05 / 24.81 (+1.0 %) |
| phase margin (deg) | 69.38 / 69.24 (+0.14) | 65.63 / 65.65 (-0.02) | 69.5 / 69.38 (+0.13) | 69.78 / 69.91 (-0.13) | 75.77 / 75.58 (+0.18) | 59.46 / 59.39 (+0.06) | 62.64 / 62.49 (+0.15) |
| gain margin (dB) | 8.085 / 8.101 (-0.02) | 6.593 / 6.613 (-0.02) | 9.631 / 9.652 (-0.02) | 6.086 / 6.102 (-0.02) | 9.373 / 9.363 (+0.01) | 7.021 / 7.038 (-0.02) | 9.754 / 9.761 (-0.01) |
| supply current (uA) | 136.1 / 134.9 (+0.9 %) | 136.2 / 135.1 (+0.8 %) | 136 / 134.7 (+1.0 %) | 134.5 / 133.5 (+0.8 %) | 134.6 / 133.5 (+0.8 %) | 137.8 / 136.7 (+0.8 %) | 137.3 / 135.9 (+1.0 %) |
| offset, mean + 3 sigma (mV) | 4.143 / 3.736 (+10.9 %) | 3.634 / 3.197 (+13.7 %) | 5.064 / 4.711 (+7.5 %) | 3.64 / 3.206 (+13.5 %) | 4.999 / 4.678 (+6.9 %) | 3.638 / 3.192 (+14.0 %) | 5.161 / 4.759 (+8.5 %) |
| input range, low end (V) | 0.5157 / 0.5 (+0.016) | 0.5018 / 0.484 (+0.018) | 0.538 / 0.524 (+0.014) | 0.5356 / 0.524 (+0.012) | 0.572 / 0.564 (+0.008) | 0.4689 / 0.448 (+0.021) | 0.5044 / 0.484 (+0.020) |
| input range, high end (V) | 0.8845 / 0.912 (-0.028) | 0.9204 / 0.95 (-0.030) | 0.8434 / 0.868 (-0.025) | 0.9086 / 0.938 (-0.029) | 0.8288 / 0.852 (-0.023) | 0.936 / 0.966 (-0.030) | 0.8622 / 0.888 (-0.026) |
| input noise at 1 kHz (nV/rtHz) | 285.9 / 286.1 (-0.1 %) | 231.8 / 232.1 (-0.1 %) | 372.4 / 372.4 (-0.0 %) | 241.7 / 242 (-0.1 %) | 384.8 / 385 (-0.1 %) | 222.2 / 222.5 (-0.1 %) | 359.4 / 359.4 (+0.0 %) |
| input noise at 1 MHz (nV/rtHz) | 22.22 / 22.3 (-0.4 %) | 17.38 / 17.45 (-0.4 %) | 30.25 / 30.37 (-0.4 %) | 17.78 / 17.85 (-0.4 %) | 30.79 / 30.86 (-0.2 %) | 16.98 / 17.05 (-0.4 %) | 29.75 / 29.87 (-0.4 %) |

Every offset sample ran. At commit 9ecaf2b one sample at ff_m40 (seed 29) stopped on "singular
matrix: check node xdut.nz", which the run reader fails (design review, M2); it did not recur on
this run, and its cause was not looked into.

DC gain, supply current and noise agree within 0.12 dB, 1 % and 0.4 %. The UGF reads 0.4 to
1.4 % high and phase margin is within 0.2 deg (at commit 9ecaf2b: UGF 2 to 6 % low, most at the
cold corners, and phase margin within 1.2 deg). The
offset runs 7 to 14 % high: the model adds the beta terms of the pair and the mirror to the
threshold terms, and 40 samples estimate sigma only to about 11 %. The input range is 8 to 21 mV
narrow at the low end and 23 to 30 mV narrow at the high end, because the model reads VGS and
VDSsat at 0.6 V rather than at the edge itself.

The model also reports that this design breaks two of its own constraints. At ss_125 the tail
has 28 mV over VDSsat at vcm, under the 50 mV the model holds, and at the 0.5 V end of the slew
step the tail's VDS is under VDSsat + 50 mV at every corner. No spec row fails on either; both are
listed in signoff/pending (design:tail_headroom).

## two_stage, an earlier committed design

designs/two_stage/ as it was committed then (study two_stage-t2000-16311e8e54e1, trial 1627), read
with `--netlist`.

| figure | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | 63.87 / 63.97 (-0.09) | 64.91 / 64.98 (-0.07) | 62.45 / 62.59 (-0.15) | 64.81 / 64.87 (-0.06) | 62.31 / 62.45 (-0.14) | 65.08 / 65.14 (-0.06) | 62.48 / 62.66 (-0.19) |
| UGF (MHz) | 35.06 / 35.28 (-0.6 %) | 52.05 / 52.43 (-0.7 %) | 23.06 / 23.13 (-0.3 %) | 57.03 / 57.47 (-0.8 %) | 22.64 / 22.79 (-0.6 %) | 48.66 / 48.88 (-0.4 %) | 23.89 / 23.9 (-0.0 %) |
| phase margin (deg) | 75.81 / 75.19 (+0.63) | 67.69 / 66.65 (+1.05) | 77.16 / 76.81 (+0.35) | 64.67 / 63.42 (+1.25) | 82.73 / 82.41 (+0.32) | 66.78 / 65.95 (+0.83) | 70.86 / 70.47 (+0.39) |
| gain margin (dB) | 14.85 / 14.78 (+0.07) | 12.61 / 12.54 (+0.07) | 17.26 / 17.23 (+0.03) | 11.69 / 11.63 (+0.06) | 16.39 / 16.38 (+0.02) | 13.54 / 13.47 (+0.07) | 18.1 / 18.06 (+0.04) |
| supply current (uA) | 97.31 / 96.74 (+0.6 %) | 97.4 / 96.91 (+0.5 %) | 97.3 / 96.6 (+0.7 %) | 96.43 / 95.94 (+0.5 %) | 96.51 / 95.86 (+0.7 %) | 98.46 / 97.9 (+0.6 %) | 98.14 / 97.35 (+0.8 %) |
| offset, mean + 3 sigma (mV) | 4.301 / 3.941 (+9.1 %) | 4.18 / 3.792 (+10.2 %) | 4.491 / 4.189 (+7.2 %) | 4.213 / 3.821 (+10.3 %) | 4.587 / 4.275 (+7.3 %) | 4.151 / 3.764 (+10.3 %) | 4.42 / 4.132 (+7.0 %) |
| input range, low end (V) | 0.4868 / 0.458 (+0.029) | 0.4818 / 0.454 (+0.028) | 0.4946 / 0.464 (+0.031) | 0.5194 / 0.494 (+0.025) | 0.5329 / 0.508 (+0.025) | 0.4457 / 0.414 (+0.032) | 0.4578 / 0.422 (+0.036) |
| input range, high end (V) | 0.989 / 1.026 (-0.037) | 1.013 / 1.052 (-0.039) | 0.9661 / 1.004 (-0.038) | 1.004 / 1.042 (-0.038) | 0.9557 / 0.992 (-0.036) | 1.025 / 1.066 (-0.041) | 0.9804 / 1.02 (-0.040) |
| input noise at 1 kHz (nV/rtHz) | 188.4 / 188.4 (+0.0 %) | 158.5 / 158.5 (+0.0 %) | 231.6 / 231.6 (+0.0 %) | 165.2 / 165.1 (+0.0 %) | 240.7 / 240.6 (+0.0 %) | 151.7 / 151.6 (+0.0 %) | 222.2 / 222.2 (-0.0 %) |
| input noise at 1 MHz (nV/rtHz) | 23.77 / 23.69 (+0.3 %) | 18.66 / 18.58 (+0.4 %) | 32.05 / 31.98 (+0.2 %) | 19.01 / 18.93 (+0.5 %) | 32.52 / 32.43 (+0.3 %) | 18.27 / 18.21 (+0.4 %) | 31.54 / 31.49 (+0.2 %) |

UGF is within 0.8 %, phase margin 0.3 to 1.3 deg high, most at -40 C, and gain margin within
0.07 dB. At commit 9ecaf2b the same runs read UGF 4.7 to 11.4 % low, phase margin from 1.3 deg
low (ss_125) to 4.1 deg high (ss_m40) and gain margin 3.0 to 3.6 dB high. The offset runs 7 to 10 % high for the reason given below for the hand sizing.

## two_stage, a model-sized design

tests/cases/vars/two_stage_small.yaml (pair L 2 um, M6 0.4 um, Cc 0.5 pF), sized by the model at
tt_27 and written to build/fidelity/two_stage_small/. It misses the 60 dB gain row at every
corner, in both columns. UGF is within 1 % and phase margin within 0.12 deg (at commit 9ecaf2b:
UGF 1.8 to 2.4 % low, phase margin 0.8 to 1.1 deg low).

| figure | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | 58.25 / 58.38 (-0.13) | 59.13 / 59.29 (-0.16) | 57.04 / 57.15 (-0.12) | 59.09 / 59.26 (-0.17) | 56.94 / 57.04 (-0.10) | 59.22 / 59.38 (-0.16) | 57.16 / 57.25 (-0.09) |
| UGF (MHz) | 43.97 / 43.73 (+0.5 %) | 57.3 / 56.83 (+0.8 %) | 32.24 / 32.12 (+0.4 %) | 55.72 / 55.19 (+1.0 %) | 29.77 / 29.7 (+0.2 %) | 59.98 / 59.48 (+0.8 %) | 35.08 / 34.92 (+0.5 %) |
| phase margin (deg) | 69.89 / 69.79 (+0.10) | 69.73 / 69.61 (+0.12) | 69.28 / 69.22 (+0.06) | 75.72 / 75.66 (+0.06) | 74.83 / 74.75 (+0.08) | 63.01 / 62.89 (+0.12) | 63.31 / 63.23 (+0.08) |
| gain margin (dB) | 16.17 / 16.14 (+0.03) | 14.5 / 14.47 (+0.03) | 17.89 / 17.87 (+0.02) | 14.05 / 14.04 (+0.02) | 17.75 / 17.74 (+0.02) | 14.79 / 14.75 (+0.04) | 17.77 / 17.75 (+0.02) |
| supply current (uA) | 133.8 / 133.4 (+0.3 %) | 134 / 133.4 (+0.4 %) | 133.7 / 133.3 (+0.3 %) | 132.1 / 131.5 (+0.4 %) | 132.2 / 131.8 (+0.3 %) | 135.9 / 135.3 (+0.4 %) | 135.3 / 134.8 (+0.3 %) |
| offset, mean + 3 sigma (mV) | 4.975 / 4.415 (+12.7 %) | 4.871 / 4.293 (+13.5 %) | 5.11 / 4.599 (+11.1 %) | 4.924 / 4.355 (+13.1 %) | 5.229 / 4.708 (+11.1 %) | 4.813 / 4.229 (+13.8 %) | 5.023 / 4.502 (+11.6 %) |
| input range, low end (V) | 0.5244 / 0.522 (+0.002) | 0.5125 / 0.508 (+0.004) | 0.5441 / 0.544 (+0.000) | 0.5494 / 0.552 (-0.003) | 0.5816 / 0.588 (-0.006) | 0.4766 / 0.466 (+0.011) | 0.5077 / 0.5 (+0.008) |
| input range, high end (V) | 0.9009 / 0.946 (-0.045) | 0.9365 / 0.984 (-0.048) | 0.8604 / 0.904 (-0.044) | 0.929 / 0.976 (-0.047) | 0.8501 / 0.894 (-0.044) | 0.9483 / 0.994 (-0.046) | 0.8752 / 0.918 (-0.043) |
| input noise at 1 kHz (nV/rtHz) | 333.7 / 335.5 (-0.5 %) | 272.6 / 274.5 (-0.7 %) | 429.7 / 431.3 (-0.4 %) | 284 / 286.1 (-0.7 %) | 444.4 / 445.9 (-0.3 %) | 261.2 / 263.1 (-0.7 %) | 414.3 / 415.9 (-0.4 %) |
| input noise at 1 MHz (nV/rtHz) | 22.23 / 22.37 (-0.6 %) | 17.51 / 17.65 (-0.8 %) | 30.01 / 30.14 (-0.5 %) | 17.95 / 18.1 (-0.8 %) | 30.59 / 30.71 (-0.4 %) | 17.06 / 17.2 (-0.8 %) | 29.43 / 29.57 (-0.5 %) |

## two_stage with a PMOS pair

tests/cases/vars/two_stage_pmos.yaml: the same equations with the polarity swapped (the pair in
its own n-well on tail, the bias current drawn out of the pin). The range deck reads the NMOS
pair's devices, so it fails on this netlist and the input range has no simulated figure
(model:two_stage:pmos_range in signoff/pending).

| figure | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | 63.22 / 63.3 (-0.08) | 64.37 / 64.39 (-0.01) | 60.54 / 61.29 (-0.75) | 64.68 / 64.71 (-0.03) | 61.5 / 61.92 (-0.42) | 64.07 / 64.12 (-0.04) | 57.79 / 59.57 (-1.78) |
| UGF (MHz) | 31.77 / 32.41 (-2.0 %) | 42.86 / 44.54 (-3.8 %) | 23.15 / 23.33 (-0.8 %) | 40.86 / 41.98 (-2.7 %) | 21.72 / 21.93 (-1.0 %) | 44.58 / 44.61 (-0.1 %) | 24.07 / 24.42 (-1.4 %) |
| phase margin (deg) | 60.07 / 59.59 (+0.48) | 58.72 / 57.59 (+1.13) | 57.15 / 57.1 (+0.05) | 63.75 / 62.68 (+1.07) | 63.37 / 63.17 (+0.20) | 52.54 / 52.4 (+0.14) | 50.52 / 50.37 (+0.15) |
| gain margin (dB) | 9.748 / 9.556 (+0.19) | 7.309 / 7.049 (+0.26) | 12.92 / 12.71 (+0.21) | 7.385 / 7.221 (+0.16) | 12.9 / 12.74 (+0.15) | 7.471 / 7.407 (+0.06) | 13.15 / 12.8 (+0.34) |
| supply current (uA) | 129 / 129.4 (-0.3 %) | 128.5 / 129.1 (-0.5 %) | 129.9 / 130 (-0.1 %) | 127.1 / 127.4 (-0.3 %) | 128.9 / 129.1 (-0.2 %) | 130 / 130 (+0.0 %) | 130.6 / 130.5 (+0.0 %) |
| offset, mean + 3 sigma (mV) | 2.431 / 2.403 (+1.2 %) | 2.361 / 2.711 (-12.9 %) | 2.851 / 2.633 (+8.3 %) | 2.582 / 2.963 (-12.9 %) | 2.481 / 2.33 (+6.5 %) | 2.535 / 2.527 (+0.3 %) | 3.485 / 2.958 (+17.8 %) |
| input range, low end (V) | 0.08844 / failed | 0.04796 / failed | 0.1662 / failed | 0.03548 / failed | 0.1534 / failed | 0.0638 / failed | 0.181 / failed |
| input range, high end (V) | 0.5976 / failed | 0.6005 / failed | 0.6147 / failed | 0.5565 / failed | 0.5661 / failed | 0.6469 / failed | 0.6664 / failed |
| input noise at 1 kHz (nV/rtHz) | 138.9 / 139.2 (-0.2 %) | 122.2 / 122.6 (-0.4 %) | 159.2 / 159.4 (-0.2 %) | 125.9 / 126.2 (-0.2 %) | 164.8 / 165 (-0.1 %) | 118.3 / 118.6 (-0.3 %) | 153.5 / 153.7 (-0.1 %) |
| input noise at 1 MHz (nV/rtHz) | 20.4 / 20.26 (+0.7 %) | 16.81 / 16.64 (+1.0 %) | 25.5 / 25.44 (+0.2 %) | 17.19 / 17.07 (+0.7 %) | 25.99 / 25.89 (+0.4 %) | 16.41 / 16.42 (-0.1 %) | 25.13 / 25.13 (+0.0 %) |

UGF is within 3.8 % and phase margin within 1.13 deg (at commit 9ecaf2b: UGF 2.8 to 6.5 % low,
phase margin 0.3 to 1.4 deg low). The model's tail headroom is broken at vcm at six of the seven
corners, as the architecture expects of a PMOS pair at 0.6 V. The gain at ff_125 comes out 1.8 dB low; the cause has not been
looked into.

## folded_cascode

tests/cases/vars/folded_cascode.yaml, an NMOS pair folding into PMOS cascodes and a low-voltage
NMOS cascode mirror, with every gate bias made from the ibias pin by diode-connected devices
(src/cutline/models/folded_cascode.py has the devices). At schematic level ngspice meets every
binding row at every corner (worst DC gain 61.58 dB at ff_125, UGF 32.09 MHz, phase margin
63.2 deg, supply 128.9 uA, offset 4.64 mV).

| figure | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | 63.76 / 64.81 (-1.05) | 64.83 / 66.74 (-1.91) | 61.09 / 61.93 (-0.84) | 65 / 67.1 (-2.10) | 61.17 / 62.17 (-1.01) | 64.67 / 66.28 (-1.62) | 60.99 / 61.58 (-0.59) |
| UGF (MHz) | 43.33 / 43.94 (-1.4 %) | 53.67 / 54.91 (-2.3 %) | 33.02 / 32.85 (+0.5 %) | 52.06 / 53.39 (-2.5 %) | 32.18 / 32.09 (+0.3 %) | 55.48 / 56.73 (-2.2 %) | 33.58 / 33.59 (-0.0 %) |
| phase margin (deg) | 65.24 / 65.21 (+0.03) | 63.85 / 63.47 (+0.38) | 66.94 / 66.87 (+0.07) | 64.04 / 63.55 (+0.49) | 67.02 / 66.96 (+0.05) | 63.64 / 63.23 (+0.42) | 64.8 / 66.1 (-1.30) |
| gain margin (dB) | 13.1 / 13.16 (-0.06) | 12.45 / 12.41 (+0.04) | 14.2 / 14.18 (+0.02) | 12.76 / 12.74 (+0.02) | 14.4 / 14.37 (+0.03) | 12.15 / 12.09 (+0.06) | 15.55 / 14.46 (+1.09) |
| supply current (uA) | 123 / 123.4 (-0.4 %) | 121.4 / 121.8 (-0.3 %) | 126.2 / 125.5 (+0.5 %) | 117 / 117.6 (-0.5 %) | 122.8 / 122.3 (+0.4 %) | 125.6 / 126.1 (-0.4 %) | 130 / 128.9 (+0.9 %) |
| offset, mean + 3 sigma (mV) | 3.825 / 4.437 (-13.8 %) | 3.675 / 4.23 (-13.1 %) | 3.917 / 4.588 (-14.6 %) | 3.639 / 4.224 (-13.9 %) | 3.879 / 4.64 (-16.4 %) | 3.703 / 4.193 (-11.7 %) | 3.955 / 4.511 (-12.3 %) |
| input range, low end (V) | 0.4149 / 0.382 (+0.033) | 0.425 / 0.396 (+0.029) | 0.3989 / 0.358 (+0.041) | 0.4627 / 0.438 (+0.025) | 0.4363 / 0.402 (+0.034) | 0.3887 / 0.354 (+0.035) | 0.3633 / 0.318 (+0.045) |
| input range, high end (V) | 1.167 / 1.164 (+0.003) | 1.249 / 1.176 (+0.073) | 1.041 / 1.08 (-0.039) | 1.291 / 1.178 (+0.113) | 1.079 / 1.11 (-0.031) | 1.212 / 1.174 (+0.038) | 1.007 / 1.05 (-0.043) |
| input noise at 1 kHz (nV/rtHz) | 169.3 / 178.9 (-5.4 %) | 138.6 / 144.7 (-4.2 %) | 210 / 223.6 (-6.1 %) | 143.3 / 149.8 (-4.3 %) | 216.9 / 231.5 (-6.3 %) | 133.7 / 138.5 (-3.5 %) | 202.9 / 215.1 (-5.6 %) |
| input noise at 1 MHz (nV/rtHz) | 10.56 / 10.7 (-1.3 %) | 8.303 / 8.375 (-0.9 %) | 13.97 / 14.23 (-1.9 %) | 8.485 / 8.558 (-0.9 %) | 14.21 / 14.49 (-1.9 %) | 8.111 / 8.157 (-0.6 %) | 13.69 / 13.95 (-1.8 %) |

The model is pessimistic by 0.6 to 2.1 dB on gain, its phase margin is within 0.5 deg but for
1.3 deg low at ff_125, and its offset runs 12 to 16 % low. At commit 9ecaf2b the phase margin was
4 to 6 deg low: the cascodes' sources move while their bodies sit on the rails, and the model
read their charge to the body as charge to the source, as it did for the two_stage pair. Its input range at the high end is up to 0.11 V wide at the cold corners,
because its formula does not see the output leaving the cascodes' range.

The model reports three violations, XM8 (the output-side NMOS cascode) out of saturation at the
0.5 V step end at 125 C (153, 150 and 156 mV against 160 mV). Direct ngspice operating points,
run while the sizing was chosen, agree (133, 118 and 149 mV). It misses one that ngspice shows:
XM7 at the 0.7 V step end at ff_125 has 153 mV against 157 mV in ngspice, where the model leaves
1 mV of margin. The mirror devices (XM9, XM10, 0.48 um) and the vcn diode (0.43 um) are far
narrower than the tables' 5 um finger, and at ss_m40 ngspice gives XM9 0.653 V of VGS against
the model's 0.609 V. Both are strict xfail tests in tests/test_model_folded_cascode.py and rows
of signoff/pending (model:folded_cascode:near_edge, model:folded_cascode:narrow).

## Box estimate

The box estimate is the box of the floorplan that the layout script draws: the model calls
`floorplan()` of src/cutline/layout/plan.py on the sizing (doc/layout.md), with the PCells'
Activ width of 0.3 um + ng (L + 0.38 um), the cmim's plate 0.6 um beyond the MIM and the rppd's
box 1.22 um beyond l. Layouts drawn by the layout script at commit 354d45e
(tests/test_model_two_stage.py):

| sizing | box estimate | laid-out box | error |
|---|---|---|---|
| designs/two_stage, sized from nothing | 1356 um2 | 1370 um2 (58.89 x 23.26 um) | -1.0 % |
| designs/two_stage, sized again (cutline size at 36044cf, its sizing.json) | 1996 um2 | 2002 um2 (55.74 x 35.93 um) | -0.3 % |
| designs/buf_5p | 1134 um2 | 1138 um2 | -0.4 % |
| designs/amp_lp | 1743 um2 | 1745 um2 | -0.1 % |
| tests/cases/vars/two_stage_hand.yaml | 1937 um2 | 1954 um2 | -0.9 % |
| tests/cases/vars/two_stage_small.yaml | 890 um2 | 902 um2 | -1.3 % |
| tests/cases/vars/two_stage_large.yaml | 1507 um2 | 1512 um2 | -0.3 % |

The estimate runs a little under because the PCells' pSD and NWell reach past the outline the
plan counts. The test holds each within 10 %. Before this, one routing factor fitted on the hand
layout ran 27 to 45 % under the drawn box. The folded cascode is not laid out, so its box
estimate (2352 um2) still uses that factor, unchecked.

The model also counts the capacitance that the layout adds to vss: Cc's Metal5 plate over its
Metal4 shield on out, and the tracks under the shield on out, n1 and mir (`wiring_f`). On
two_stage it gives 32.2 fF on out against 31.7 fF in the extraction (doc/layout.md, "Floorplan").

## Slew rate

The slew bench (doc/benches.md) reads each edge's rate only where the pair's conducting side
carries 0.95 of its current, so it measures the slew limit the model predicts. `make
bench-checks` (at tt_27, on the committed schematics of the three blocks) puts the model's
min(I5/Cc, I7/(CL + Cc)) on its own operating point beside the slower edge.

| block | bench, slower edge | model | bench / model | I5/Cc | I7/(CL + Cc) at slew_hi_v |
|---|---|---|---|---|---|
| two_stage | 18.21 V/us (rising) | 24.22 V/us | 0.752 | 23.97 V/us | 26.98 V/us |
| buf_5p | 7.524 V/us (falling) | 7.773 V/us | 0.968 | 10.87 V/us | 8.19 V/us |
| amp_lp | 4.579 V/us (rising) | 7.519 V/us | 0.609 | 7.45 V/us | 23.11 V/us |

The formula assumes that all of the conducting side's current flows through Cc. In the bench's
window at tt_27 (a run of the slew deck that also saved v(n1), Cc's current taken as
Cc d(v(out) - v(n1))/dt), the conducting side carried 11.2 uA on the rising edge of two_stage as
sized from nothing and Cc took 9.5 uA of it; on amp_lp's rising edge it carries 1.41 uA and Cc takes 0.83 uA. The rest
stays at n1, in the mirror's output M4 and n1's own capacitance, which were not measured apart.
amp_lp reads 0.61 of the formula and the committed two_stage 0.75, whose M6 is 2.6 times as wide
as before on n1 (listed misses in tests/test_benchcheck_slew_settle.py, and
model:two_stage:slew_swing in signoff/pending). The falling edge of buf_5p, where M7 sets the
limit, reads 0.92 of I7/(CL + Cc).

## What the comparison does not cover

Output swing is predicted but not compared with swing.sp (model:two_stage:slew_swing). The tests that gate CI hold DC gain, UGF and
supply current at tt_27 within 30 % of ngspice, for each model (tests/test_model_two_stage.py
and tests/test_model_folded_cascode.py), and the two_stage loop within 5 % of UGF, 1.5 deg of
phase margin and 1 dB of gain margin of the loop bench on the committed design at ff_m40 and the
hand sizing at ss_m40, with every device's gm, overlaps and junctions and the signal devices'
Cgg, Cgs and Cgb within 5 % of ngspice's (tests/test_model_elements.py); the other errors above are listed as measured, not
gated.
