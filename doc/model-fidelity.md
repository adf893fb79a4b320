# Model fidelity

The design-equation models turn design variables into sizes and predict every figure at every
corner. Their predictions never reach a datasheet; this page puts them beside ngspice so that
their error is known before the search leans on them.

## How the models work

For a fixed sizing the model re-solves each device at every corner from that corner's table: the
bias diode M8 sets VGS for the tail M5 and the sink M7, the tail current splits over the pair,
the mirror diode M3 and the second stage M6 are solved at their currents, and every VDS follows
from the node voltages at the input common mode. Each device then carries its own gm, gds,
intrinsic charges (Cgg, Cgd, Cdd and the transcapacitance Cdg), overlaps and drain junction.
These go into a quasi-static nodal matrix of the unity-gain buffer (nodes mir, n1, nz, out,
tail and ibias, driven at inn), which gives the loop gain from 1 Hz to 10 GHz. DC gain, UGF (the
last 0 dB crossing), phase margin and gain margin are read from it as the loop bench reads them.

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
wrote at commit d300f7e on this machine (8 cores, JOBS=4).

## two_stage, hand sizes

The hand-sized design, committed in designs/two_stage/ until the search replaced it and kept
as tests/cases/hand/two_stage.spice, read with `--netlist`.

| figure | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | 62.84 / 62.87 (-0.03) | 63.65 / 63.65 (-0.00) | 61.64 / 61.66 (-0.02) | 63.63 / 63.63 (-0.01) | 61.61 / 61.67 (-0.06) | 63.68 / 63.68 (-0.01) | 61.38 / 61.5 (-0.12) |
| UGF (MHz) | 31.71 / 32.74 (-3.1 %) | 43.8 / 45.97 (-4.7 %) | 22.36 / 22.84 (-2.1 %) | 44.19 / 47 (-6.0 %) | 20.62 / 21.16 (-2.6 %) | 44.66 / 46.52 (-4.0 %) | 24.25 / 24.81 (-2.2 %) |
| phase margin (deg) | 68.26 / 69.24 (-0.98) | 65.38 / 65.65 (-0.26) | 68.28 / 69.38 (-1.10) | 70.15 / 69.91 (+0.24) | 74.44 / 75.58 (-1.15) | 58.98 / 59.39 (-0.41) | 61.58 / 62.49 (-0.91) |
| supply current (uA) | 136.1 / 134.9 (+0.9 %) | 136.2 / 135.1 (+0.8 %) | 136 / 134.7 (+1.0 %) | 134.5 / 133.5 (+0.8 %) | 134.6 / 133.5 (+0.8 %) | 137.8 / 136.7 (+0.8 %) | 137.3 / 135.9 (+1.0 %) |
| offset, mean + 3 sigma (mV) | 4.143 / 3.736 (+10.9 %) | 3.634 / 3.197 (+13.7 %) | 5.064 / 4.711 (+7.5 %) | 3.64 / 3.206 (+13.5 %) | 4.999 / 4.678 (+6.9 %) | 3.638 / 3.211 (+13.3 %) | 5.161 / 4.759 (+8.5 %) |
| input range, low end (V) | 0.5157 / 0.5 (+0.016) | 0.5018 / 0.484 (+0.018) | 0.538 / 0.524 (+0.014) | 0.5356 / 0.524 (+0.012) | 0.572 / 0.564 (+0.008) | 0.4689 / 0.448 (+0.021) | 0.5044 / 0.484 (+0.020) |
| input range, high end (V) | 0.8845 / 0.912 (-0.028) | 0.9204 / 0.95 (-0.030) | 0.8434 / 0.868 (-0.025) | 0.9086 / 0.938 (-0.029) | 0.8288 / 0.852 (-0.023) | 0.936 / 0.966 (-0.030) | 0.8622 / 0.888 (-0.026) |
| input noise at 1 kHz (nV/rtHz) | 285.9 / 286.1 (-0.1 %) | 231.8 / 232.1 (-0.1 %) | 372.4 / 372.4 (-0.0 %) | 241.7 / 242 (-0.1 %) | 384.8 / 385 (-0.1 %) | 222.2 / 222.5 (-0.1 %) | 359.4 / 359.4 (+0.0 %) |
| input noise at 1 MHz (nV/rtHz) | 22.22 / 22.3 (-0.4 %) | 17.38 / 17.45 (-0.4 %) | 30.25 / 30.37 (-0.4 %) | 17.78 / 17.85 (-0.4 %) | 30.79 / 30.86 (-0.2 %) | 16.98 / 17.05 (-0.4 %) | 29.75 / 29.87 (-0.4 %) |

One offset sample at ff_m40 (seed 29) stopped on "singular matrix: check node xdut.nz", which
the run reader fails, so that corner's offset is over 39 samples (design review, M2).

DC gain, supply current and noise agree within 0.12 dB, 1 % and 0.4 %. The UGF reads 2 to 6 %
low, most at the cold corners, where Rz's zero sits near the UGF and the loop gain stays near
0 dB past it (doc/two_stage-hand.md). Phase margin is within 1.2 deg, mostly on the low side. The
offset runs 7 to 14 % high: the model adds the beta terms of the pair and the mirror to the
threshold terms, and 40 samples estimate sigma only to about 11 %. The input range is 8 to 21 mV
narrow at the low end and 23 to 30 mV narrow at the high end, because the model reads VGS and
VDSsat at 0.6 V rather than at the edge itself.

The model also reports that this design breaks two of its own constraints. At ss_125 the tail
has 28 mV over VDSsat at vcm, under the 50 mV the model holds, and at the 0.5 V end of the slew
step the tail's VDS is under VDSsat + 50 mV at every corner. No spec row fails on either; both are
listed in signoff/pending (design:tail_headroom).

## two_stage, a model-sized design

tests/cases/vars/two_stage_small.yaml (pair L 2 um, M6 0.4 um, Cc 0.5 pF), sized by the model at
tt_27 and written to build/fidelity/two_stage_small/. It misses the 60 dB gain row at every
corner, in both columns.

| figure | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | 58.25 / 58.38 (-0.13) | 59.13 / 59.29 (-0.16) | 57.04 / 57.15 (-0.12) | 59.09 / 59.26 (-0.17) | 56.94 / 57.04 (-0.10) | 59.22 / 59.38 (-0.16) | 57.16 / 57.25 (-0.09) |
| UGF (MHz) | 42.83 / 43.73 (-2.1 %) | 55.51 / 56.83 (-2.3 %) | 31.54 / 32.12 (-1.8 %) | 53.88 / 55.19 (-2.4 %) | 29.15 / 29.7 (-1.8 %) | 58.17 / 59.48 (-2.2 %) | 34.28 / 34.92 (-1.8 %) |
| phase margin (deg) | 68.83 / 69.79 (-0.96) | 68.67 / 69.61 (-0.94) | 68.33 / 69.22 (-0.89) | 74.62 / 75.66 (-1.05) | 73.79 / 74.75 (-0.96) | 62.05 / 62.89 (-0.83) | 62.46 / 63.23 (-0.76) |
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
| UGF (MHz) | 31.04 / 32.41 (-4.2 %) | 41.64 / 44.54 (-6.5 %) | 22.68 / 23.33 (-2.8 %) | 39.62 / 41.98 (-5.6 %) | 21.28 / 21.93 (-3.0 %) | 43.37 / 44.61 (-2.8 %) | 23.56 / 24.42 (-3.5 %) |
| phase margin (deg) | 58.58 / 59.59 (-1.02) | 57.3 / 57.59 (-0.29) | 55.75 / 57.1 (-1.35) | 62.35 / 62.68 (-0.32) | 61.87 / 63.17 (-1.29) | 51.21 / 52.4 (-1.18) | 49.14 / 50.37 (-1.23) |
| supply current (uA) | 129 / 129.4 (-0.3 %) | 128.5 / 129.1 (-0.5 %) | 129.9 / 130 (-0.1 %) | 127.1 / 127.4 (-0.3 %) | 128.9 / 129.1 (-0.2 %) | 130 / 130 (+0.0 %) | 130.6 / 130.5 (+0.0 %) |
| offset, mean + 3 sigma (mV) | 2.431 / 2.403 (+1.2 %) | 2.361 / 2.711 (-12.9 %) | 2.851 / 2.633 (+8.3 %) | 2.582 / 2.963 (-12.9 %) | 2.481 / 2.33 (+6.5 %) | 2.535 / 2.527 (+0.3 %) | 3.485 / 2.958 (+17.8 %) |
| input range, low end (V) | 0.08844 / failed | 0.04796 / failed | 0.1662 / failed | 0.03548 / failed | 0.1534 / failed | 0.0638 / failed | 0.181 / failed |
| input range, high end (V) | 0.5976 / failed | 0.6005 / failed | 0.6147 / failed | 0.5565 / failed | 0.5661 / failed | 0.6469 / failed | 0.6664 / failed |
| input noise at 1 kHz (nV/rtHz) | 138.9 / 139.2 (-0.2 %) | 122.2 / 122.6 (-0.4 %) | 159.2 / 159.4 (-0.2 %) | 125.9 / 126.2 (-0.2 %) | 164.8 / 165 (-0.1 %) | 118.3 / 118.6 (-0.3 %) | 153.5 / 153.7 (-0.1 %) |
| input noise at 1 MHz (nV/rtHz) | 20.4 / 20.26 (+0.7 %) | 16.81 / 16.64 (+1.0 %) | 25.5 / 25.44 (+0.2 %) | 17.19 / 17.07 (+0.7 %) | 25.99 / 25.89 (+0.4 %) | 16.41 / 16.42 (-0.1 %) | 25.13 / 25.13 (+0.0 %) |

The model's tail headroom is broken at vcm at six of the seven corners, as the architecture
expects of a PMOS pair at 0.6 V. The gain at ff_125 comes out 1.8 dB low; the cause has not been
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
| UGF (MHz) | 43 / 43.94 (-2.1 %) | 53.2 / 54.91 (-3.1 %) | 32.83 / 32.85 (-0.1 %) | 51.69 / 53.39 (-3.2 %) | 32.06 / 32.09 (-0.1 %) | 54.88 / 56.73 (-3.3 %) | 33.19 / 33.59 (-1.2 %) |
| phase margin (deg) | 60.47 / 65.21 (-4.75) | 59.16 / 63.47 (-4.31) | 62.41 / 66.87 (-4.46) | 59.48 / 63.55 (-4.07) | 62.65 / 66.96 (-4.31) | 58.75 / 63.23 (-4.48) | 59.87 / 66.1 (-6.23) |
| supply current (uA) | 123 / 123.4 (-0.4 %) | 121.4 / 121.8 (-0.3 %) | 126.2 / 125.5 (+0.5 %) | 117 / 117.6 (-0.5 %) | 122.8 / 122.3 (+0.4 %) | 125.6 / 126.1 (-0.4 %) | 130 / 128.9 (+0.9 %) |
| offset, mean + 3 sigma (mV) | 3.825 / 4.437 (-13.8 %) | 3.675 / 4.23 (-13.1 %) | 3.917 / 4.588 (-14.6 %) | 3.639 / 4.224 (-13.9 %) | 3.879 / 4.64 (-16.4 %) | 3.703 / 4.193 (-11.7 %) | 3.955 / 4.511 (-12.3 %) |
| input range, low end (V) | 0.4149 / 0.382 (+0.033) | 0.425 / 0.396 (+0.029) | 0.3989 / 0.358 (+0.041) | 0.4627 / 0.438 (+0.025) | 0.4363 / 0.402 (+0.034) | 0.3887 / 0.354 (+0.035) | 0.3633 / 0.318 (+0.045) |
| input range, high end (V) | 1.167 / 1.164 (+0.003) | 1.249 / 1.176 (+0.073) | 1.041 / 1.08 (-0.039) | 1.291 / 1.178 (+0.113) | 1.079 / 1.11 (-0.031) | 1.212 / 1.174 (+0.038) | 1.007 / 1.05 (-0.043) |
| input noise at 1 kHz (nV/rtHz) | 169.3 / 178.9 (-5.4 %) | 138.6 / 144.7 (-4.2 %) | 210 / 223.6 (-6.1 %) | 143.3 / 149.8 (-4.3 %) | 216.9 / 231.5 (-6.3 %) | 133.7 / 138.5 (-3.5 %) | 202.9 / 215.1 (-5.6 %) |
| input noise at 1 MHz (nV/rtHz) | 10.56 / 10.7 (-1.3 %) | 8.303 / 8.375 (-0.9 %) | 13.97 / 14.23 (-1.9 %) | 8.485 / 8.558 (-0.9 %) | 14.21 / 14.49 (-1.9 %) | 8.111 / 8.157 (-0.6 %) | 13.69 / 13.95 (-1.8 %) |

The model is pessimistic by 0.6 to 2.1 dB on gain and 4 to 6 deg on phase margin, and its offset
runs 12 to 16 % low. Its input range at the high end is up to 0.11 V wide at the cold corners,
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

The layout box is estimated from the device footprints (Activ width at the PCells' finger pitch
of L + 0.38 um plus 0.3 um, with a row gap, times the finger width plus 2.2 um of straps and
tracks), the MIM with its 0.6 um enclosure and the rppd, times one routing factor. That factor,
1.3575, was fitted on the hand layout. The other three rows are layouts drawn by the layout
script from model-sized netlists (test_box_estimate_against_the_layout in
tests/test_model_two_stage.py, at commit d300f7e).

| sizing | sum of W x L + MIM + rppd | box estimate | laid-out box | error |
|---|---|---|---|---|
| committed hand sizes (fitted here) | 1138 um2 | 2294 um2 | 2294 um2 (78.91 x 29.07 um) | 0 % |
| tests/cases/vars/two_stage_hand.yaml | 1149 um2 | 2307 um2 | 2326 um2 | -0.8 % |
| tests/cases/vars/two_stage_small.yaml | 523 um2 | 1182 um2 | 1284 um2 | -8.0 % |
| tests/cases/vars/two_stage_large.yaml | 1079 um2 | 2173 um2 | 2407 um2 | -9.7 % |

The estimate runs low on the two layouts away from the fitting point. The likely cause is that
the rings and the trunk channel do not shrink with the devices, which has not been measured on
its own. The test holds each within 15 %. The folded
cascode is not laid out, so its box estimate (2352 um2) reuses this factor unchecked.

## What the comparison does not cover

Slew rate and output swing are predicted but not simulated, because the slew and swing benches
do not exist yet (model:two_stage:slew_swing). The test that gates CI holds DC gain, UGF and
supply current at tt_27 within 30 % of ngspice, for each model (tests/test_model_two_stage.py
and tests/test_model_folded_cascode.py); the errors above are listed as measured, not gated.
