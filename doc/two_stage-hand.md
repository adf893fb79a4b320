# two_stage: hand sizing

The hand calculation behind the first committed two_stage, kept as tests/cases/hand/two_stage.spice
since the search replaced it in designs/two_stage/ (doc/search.md). Device figures (gm, gds, VGS,
VDSsat, Vth, Cgg) are the operating point of the final sizes, printed by
`benches/two_stage/op.sp` (ngspice 45, schematic netlist, the corner's mos_/res_/cap_ sections
and .temp swapped in). The simulated loop figures in the last table come from the loop bench
run by `signoff sim` on the schematic. The design equations below are applied to the op.sp
figures, so the table compares the equations with the simulator, not the kit with itself.

## Topology

| device | role | type | w / ng / l | current |
|---|---|---|---|---|
| M1, M2 | input pair (M1 gate inn, M2 gate inp) | sg13_lv_nmos | 20 um / 4 / 4 um | 10 uA each |
| M3, M4 | mirror load | sg13_lv_pmos | 10 um / 2 / 1 um | 10 uA each |
| M5 | tail, 2 x M8 | sg13_lv_nmos | 14 um / 2 / 4 um | 20 uA |
| M6 | second stage | sg13_lv_pmos | 100 um / 20 / 0.5 um | 100 uA |
| M7 | second-stage sink, 10 x M8 | sg13_lv_nmos | 70 um / 10 / 4 um | 100 uA |
| M8 | bias diode, fed by ibias | sg13_lv_nmos | 7 um / 1 / 4 um | 10 uA |
| Rz | nulling resistor n1 - nz | rppd | 1 um x 20 um, b = 0 | 5.21 kohm at tt_27 |
| Cc | Miller capacitor nz (PLUS) - out (MINUS) | cap_cmim | 22 um x 22 um | 0.730 pF at tt_27 |

Why an NMOS pair: at 0.6 V common mode the NMOS pair leaves the tail 0.22 to 0.35 V (its
Vth is 0.13 V at ff_125 to 0.30 V at ss_m40 with the body at vss), while a PMOS pair leaves its
tail about 0.1 V at ss_m40.
The price is an NMOS on each gain node (M2 on n1, M7 on out), whose gm/gds is 25-45 at these
lengths, so both NMOS devices are 4 um long.

## Currents and gm/ID

| quantity | equation | value |
|---|---|---|
| bias current | pin ibias, tests/cases/hand/bias.spice (ibias_ua = +10: into the pin) | 10 uA |
| tail | I5 = 2 I8 (M5 = 2 fingers of M8) | 20 uA (19.5 uA at tt_27) |
| second stage | I7 = 10 I8; VDS7 = 0.6 V against VDS8 = 0.37 V adds 5 % | 105 uA at tt_27 |
| supply | I8 + I5 + I7 | 135 uA at tt_27, 136.7 uA at ff_m40 (limit 150 uA) |
| gm/ID of M1, M2 | chosen: weak-moderate inversion, low VGS for the tail | 14.9 S/A at tt_27, 11.1 at ss_125, 18.6 at ss_m40 |
| gm/ID of M3, M4 | set by I and W/L | 11.4 S/A at tt_27 |
| gm/ID of M6 | wide and short: VSG6 = VDD - V(n1) follows the loop, not M3 | 14.3 S/A at tt_27 |
| gm/ID of M5, M7, M8 | shared gate, L = 4 um | 10.0 S/A at tt_27, 7.3 at ss_125 |

M6 need not share L with M3: its VSG is whatever carries I7, and the systematic offset that
this leaves is divided by the first-stage gain: +1.1 mV at tt_27, +1.9 mV at ff_125 (op.sp).
signoff's offset figure is the mean +- 3 sigma, so this systematic part is in the row.

## UGF, p2 and phase margin

Rz and Cc are the kit's values at each corner, read from an operating point and a 1 MHz AC run
of the rppd (w 1 um, l 20 um, b 0) and the cmim (22 um x 22 um) alone, so they carry the
corner sections and the resistor's temperature coefficient. C1 is Cgg6 + 50 fF (drains of M2
and M4, Cgd6), C2 is 2 pF + 0.3 pF (drains of M6 and M7, half of Cgs1), and the mirror node is
Cgg3 + Cgg4 + 50 fF.

| quantity | equation | tt_27 | ss_m40 | ss_125 (worst UGF) | ff_m40 (worst PM) |
|---|---|---|---|---|---|
| Cc | kit, this corner | 0.730 pF | 0.802 pF | 0.802 pF | 0.657 pF |
| Rz | kit, this corner | 5.21 kohm | 5.67 kohm | 5.83 kohm | 4.65 kohm |
| gm1 | op.sp | 145 uS | 174 uS | 108 uS | 185 uS |
| UGF | gm1 / (2 pi Cc) | 31.7 MHz | 34.5 MHz | 21.4 MHz | 44.8 MHz |
| C1 (node n1) | Cgg6 + 50 fF | 0.354 pF | 0.358 pF | 0.334 pF | 0.373 pF |
| gm6 | op.sp | 1507 uS | 1739 uS | 1226 uS | 1785 uS |
| p2 | gm6 Cc / (2 pi (C1 C2 + Cc (C1 + C2))) | 63.6 MHz | 75.1 MHz | 54.3 MHz | 71.4 MHz |
| z (LHP) | 1 / (2 pi Cc (Rz - 1/gm6)) | 48.0 MHz | 38.9 MHz | 39.5 MHz | 59.2 MHz |
| p3 | 1 / (2 pi Rz C1) | 86.4 MHz | 78.3 MHz | 81.6 MHz | 91.6 MHz |
| mirror pole pm, zero 2 pm | gm3 / (2 pi (Cgg3 + Cgg4 + 50 fF)) | 92.3 MHz | 104 MHz | 79.3 MHz | 104 MHz |
| PM | 90 - atan(f/p2) + atan(f/z) - atan(f/p3) - atan(f/pm) + atan(f/2pm), f = UGF | 67.6 deg | 74.1 deg | 74.8 deg | 57.8 deg |
| UGF, schematic | loop.sp, last 0 dB crossing | 32.7 MHz | 47.0 MHz | 21.2 MHz | 46.5 MHz |
| PM, schematic | loop.sp | 69.2 deg | 69.9 deg | 75.6 deg | 59.4 deg |
| gain margin, schematic | loop.sp, gm_db | 8.1 dB | 6.1 dB | 9.4 dB | 7.0 dB |

At tt_27, ss_125 and ff_m40 the equations come within 2 deg of the simulated phase margin and
run 1.6 to 0.8 deg low, so they are slightly pessimistic. The cold corners are the exception.
At ss_m40 Rz is 9.9 / gm6 and the zero falls to 38.9 MHz, close to gm1 / (2 pi Cc), so the loop
gain stays near 0 dB past it and the last crossing moves out to 47.0 MHz, where the single-pole
UGF says 34.5 MHz. The phase there is still fine (69.9 deg), but the gain margin is only 6.1 dB.
tt_m40 shows the same (UGF 46.0 MHz against 39.1 MHz, gain margin 6.6 dB). With 17 squares of
rppd the schematic kept the same worst phase margin (59.26 deg at ff_m40) and gave 7.5 to 8.2 dB
of gain margin. The sign-off prints the gain margin at every corner as the stretch row
gain_margin (at least 10 dB), which no corner meets yet, and the re-sizing is left to the
search.

With p2 alone, 55 deg needs p2 >= UGF / tan(35 deg) = 1.43 UGF. p2 is 2.0 UGF at tt_27 and
1.6 UGF at ff_m40, and the zero of Rz more than pays for p3. Rz above about 6 kohm moves the
zero under the UGF, and in the sweep below 25 squares (6.5 kohm) gave 42.7 deg. The UGF spreads
2.2 times from ss_125 to ff_m40 because the pair goes from gm/ID 11 to 19, so Cc is sized for
20 MHz at the hot corners.

## DC gain from gds, at every corner

A1 = gm2 / (gds2 + gds4), A2 = gm6 / (gds6 + gds7), from op.sp.

| corner | gm2 / gds2 / gds4 (uS) | A1 | gm6 / gds6 / gds7 (uS) | A2 | A1 A2 |
|---|---|---|---|---|---|
| tt_27 | 145.1 / 3.55 / 0.99 | 32.0 | 1507 / 13.4 / 21.0 | 43.8 | 62.9 dB |
| tt_m40 | 178.9 / 3.94 / 1.08 | 35.6 | 1758 / 16.4 / 24.4 | 43.0 | 63.7 dB |
| tt_125 | 110.1 / 3.03 / 1.02 | 27.2 | 1247 / 10.6 / 17.2 | 44.9 | 61.7 dB |
| ss_m40 | 173.7 / 3.93 / 0.96 | 35.6 | 1739 / 16.4 / 24.1 | 42.9 | 63.7 dB |
| ss_125 | 107.4 / 3.05 / 0.86 | 27.5 | 1226 / 10.6 / 17.1 | 44.3 | 61.7 dB |
| ff_m40 | 184.4 / 3.94 / 1.25 | 35.5 | 1785 / 16.5 / 24.7 | 43.3 | 63.7 dB |
| ff_125 | 112.9 / 3.00 / 1.28 | 26.4 | 1271 / 10.6 / 17.3 | 45.6 | 61.6 dB |

The worst corner is ff_125 at 61.6 dB (limit 60 dB): 1.6 dB of margin, all of it from the
4 um NMOS lengths. gds2 and gds7 (NMOS) are 75-80 % of each node's conductance.

## Input range (DR6) and the tail

vin_lo = VGS1 + VDSsat5 (the tail stays saturated), vin_hi = VDD - VSG3 + Vth1 (M1 stays
saturated), from op.sp at vcm = 0.6 V.

| corner | VGS1 | VDSsat5 | V(tail) - VDSsat5 | vin_lo | vin_hi |
|---|---|---|---|---|---|
| ss_m40 | 0.379 V | 0.155 V | 67 mV | 0.534 V | 0.947 V |
| ff_125 | 0.253 V | 0.250 V | 99 mV | 0.502 V | 0.928 V |
| ss_125 (worst) | 0.317 V | 0.253 V | 31 mV | 0.571 V | 0.894 V |
| tt_27 | 0.323 V | 0.191 V | 87 mV | 0.514 V | 0.935 V |

0.6 V lies inside the range at every corner, but at ss_125 and tt_125 the tail has only 31 and
66 mV over VDSsat, under the 50 mV that the model will hold ("cutline-sizer: architecture", section 5) at
ss_125. The lower end of the slew step, 0.5 V, is under vin_lo at every corner but ff_m40;
the slew bench (a later issue) must face this, and it is listed in signoff/pending.

## Offset (Pelgrom estimate)

The kit draws the mismatch of each device on its own, so the threshold difference of a matched
pair has sqrt(2) times the sigma of one device.

| part | equation | value |
|---|---|---|
| pair | sqrt(2) x 3.9 mV um / sqrt(20 um x 4 um) | 0.62 mV |
| mirror, input-referred | sqrt(2) x 2.2 mV um / sqrt(10 um x 1 um) x gm3/gm1 (0.77) | 0.76 mV |
| sigma | root sum of squares | 0.98 mV |
| mean + 3 sigma | systematic 1.1 mV (tt_27) + 3 x 0.98 mV | 4.0 mV (limit 10 mV) |

The A_VT figures are the kit card's. The project's own Pelgrom fit (doc/tables.md) gives 5.61
and 3.18 mV um for a pair of NMOS and of PMOS, 2 % above sqrt(2) times the card, which would
raise the sigma here by 2 %. At tt_27 signoff's 40 samples on the schematic give mean 1.04 mV, sigma
0.90 mV and mean + 3 sigma 3.74 mV (`signoff sim signoff/two_stage.toml offset --schematic
--samples 40`), so the estimate is within 10 % on sigma. On the extracted layout the same
corner gives mean 1.20 mV, sigma 0.96 mV and mean + 3 sigma 4.09 mV (`signoff run
signoff/two_stage.toml` in CI at commit a39c563). Beta mismatch and M5 to M8 are left out of
the estimate.

## Area

Sum of W x L: M1, M2 160 um2; M3, M4 20; M5 56; M6 50; M7 280; M8 28; Cc 484; Rz 20;
total 1098 um2. The layout bounding box is signoff's two_stage.area_um2.

## Simulation rounds

The equations gave the first sizes; five rounds of 7-corner runs of the schematic moved them.
Those runs used a scratch deck that is not in the project: open-loop AC with the loop closed at
DC by a 1 GH inductor and inn held at AC ground, so out lacked the inn pin's load (about 0.3 pF)
and its UGF and PM read a few per cent high against loop.sp. The figures below are that deck's,
kept as the history of the sizing; the committed figures are in the next table.

| round | change | worst gain | worst UGF | worst PM |
|---|---|---|---|---|
| 1 | first guess: every L 1-2 um, M6 L 1 um | 53.0 dB | 23.1 MHz | 34.6 deg |
| 2 | M1, M2 and M5, M7, M8 at L = 4 um | 59.6 dB | 24.7 MHz | 17.7 deg |
| 3 | M1, M2 narrowed to 10 um; C1 was 0.64 pF (M6 Cgg), so M6 at L = 0.5 um | 59.5 dB | 21.8 MHz | 54.8 deg |
| 4 | M6 widened to 90-100 um (gm/ID 14), M1, M2 back to 20 um, Cc 20-23 um, Rz 15-25 squares | 61.5 dB | 21.5 MHz | 60.8 deg |
| 5 | I7 = 10 x I8, Cc 22 um, Rz 20 squares (this netlist) | 61.5 dB | 21.7 MHz | 61.7 deg |

## Simulated figures, schematic

`signoff sim signoff/two_stage.toml BENCH --schematic` (offset with `--samples 40`), on the
netlist of this commit, before layout. The figures after extraction are signoff's, in the
closing note of the issue that lands the layout and in spec/values.csv of each run.

| row | limit | worst corner | schematic figure | hand figure (above) |
|---|---|---|---|---|
| dc_gain | >= 60 dB | ff_125 | 61.50 dB | 61.6 dB |
| ugf | >= 20 MHz | ss_125 | 21.16 MHz | 21.4 MHz |
| phase_margin | >= 55 deg | ff_m40 | 59.39 deg | 57.8 deg |
| supply_current | <= 150 uA | ff_m40 | 136.7 uA | 135 uA (tt_27) |
| offset_3sigma | <= 10 mV | ff_125 | 4.76 mV (mean + 3 sigma, 40 samples) | 4.0 mV (tt_27) |

The loop figures were run again at commit 988f5c0 (same netlist) and came out the same to the
last digit printed. The schematic UGF at tt_27 is 32.7 MHz against 31.7 MHz from the equations,
and its phase margin 69.2 deg against 67.6 deg.
