<!-- Written by `make datasheet SPEC=specs/buf_5p.yaml` (src/cutline/datasheet/); not edited by hand. -->

# buf_5p

buf_5p is a two-stage Miller op-amp with a nulling resistor in the IHP SG13G2 kit at 1.2 V. It has an NMOS input pair, a PMOS output stage and an NMOS current sink biased from the ibias pin. It was sized for a 5 pF load, and signoff checked it as a unity-gain buffer at 35 corners on the netlist extracted from its layout.

## Sign-off run

Every figure and limit in the tables comes from signoff's report of one run, and the plots come from the same run's folders.

| item | value |
|---|---|
| report | build/signoff/buf_5p/report.json, signoff 1.6c, verdict PASS |
| command | `make signoff SPEC=specs/buf_5p.yaml` |
| commit | 345b52c |
| date | 2026-12-25 |

The commit and date were given to make datasheet, because report.json's inputs record none. The 9 inputs of the run that are in the repository equal their copies in 345b52c, but that check cannot tell 345b52c from a later commit in which none of those files changed.

The plots were drawn by `make datasheet SPEC=specs/buf_5p.yaml` at commit 63be7a3 on 2026-12-25. Where a plot needs waveforms that signoff did not keep, that command ran signoff's own deck of the corner again (spec/BENCH/CORNER/run.sp with the extracted cells.spice beside it) with ngspice writing the vectors into build/datasheet/buf_5p/, and it stopped unless each run printed the report's figures again to within 1e-4.

## Operating conditions

Every figure of this datasheet was taken under these conditions. Most benches wire the block as a unity-gain buffer (inn on out). The slew and output swing benches use an inverting gain of -1, and CMRR is read open loop.

| condition | value |
|---|---|
| supply, vdd to vss | 1.2 V, signed off at 1.08, 1.2, 1.32 V |
| temperature | -40, 27, 125 C |
| process | tt, ss, ff, sf, fs, with the resistor and MIM corners typ, wcs, bcs (35 corners) |
| load, out to vss | 5 pF |
| input common mode | 0.6 V |
| bias current (ibias) | 8.5 uA flows from vdd into ibias (an external source from vdd) |

The bias current is `ibias_ua` of the block's bias.spice, which is signed. A positive value flows from vdd into the ibias pin, and a negative one flows out of ibias to ground. The supply current below includes it.

## Ports

The ports are listed in the order of the netlist's .subckt line, which signoff's LVS held the layout's labels to.

| port | direction | function |
|---|---|---|
| `inp` | input | non-inverting input |
| `inn` | input | inverting input |
| `out` | output | output |
| `vdd` | supply | positive supply |
| `vss` | supply | ground |
| `ibias` | input | bias current, 8.5 uA flows from vdd into ibias (an external source from vdd) |

## Performance

Each figure is signoff's worst over the 35 corners on the netlist extracted from the layout. The margin is the distance from the limit in the row's unit, positive when the row is met. The offset row is judged at the spec's 7 corners alone.

### Rows that gate sign-off

The spec's binding rows and the design centre's rows (which the search holds and signoff checks beside them) all gate sign-off.

| row | from | limit | worst | unit | corner | margin | status |
|---|---|---|---|---|---|---|---|
| DC gain, open loop | spec | at least 60 dB | 60.747 | dB | ff_125_1v08 | +0.747 | met |
| unity-gain frequency | spec | at least 10 MHz | 11.327 | MHz | ss_125_1v08 | +1.327 | met |
| phase margin | spec | at least 60 deg | 64.139 | deg | ff_wcs_m40 | +4.139 | met |
| supply current, bias included | spec | at most 200 uA | 62.169 | uA | ff_m40_1v32 | +137.8 | met |
| input offset, mean +- 3 sigma of 40 samples | spec | at most 10 mV | 5.6495 | mV | ff_125 | +4.351 | met |
| area, bounding box | spec | at most 4500 um2 | 1137.9 | um2 | layout | +3362 | met |
| gain margin | design centre | at least 10 dB | 13.686 | dB | ff_wcs_m40 | +3.686 | met |
| least VDS - VDSsat | design centre | at least 50 mV | 57 | mV | ss_125_1v08 | +7 | met |

### Stretch rows

A stretch row is measured and printed but gates nothing.

| row | limit | worst | unit | corner | margin | status | corners outside |
|---|---|---|---|---|---|---|---|
| rejection of vdd at 1 kHz | at least 60 dB | 65.077 | dB | ff_125_1v08 | +5.077 | met | 0 of 35 |
| slew rate, slower edge | at least 5 V/us | 7.271 | V/us | ss_m40_1v32 | +2.271 | met | 0 of 35 |
| input noise at 1 MHz | at most 30 nV/rtHz | 42.71 | nV/rtHz | ss_125_1v32 | -12.71 | missed | 18 of 35 |

### Figures without a limit

These figures gate nothing. Each is given at tt_27 and at the corners of its least and greatest values.

| figure | tt_27 | least | greatest | unit |
|---|---|---|---|---|
| rejection of vss at 1 kHz | 71.516 | 66.268 (ss_125_1v08) | 75.243 (ff_m40_1v32) | dB |
| CMRR at 1 kHz | 60.201 | 54.606 (ss_125_1v08) | 65.38 (ff_m40_1v32) | dB |
| slew rate, rising edge | 10.69 | 9.514 (ss_m40_1v08) | 12.29 (ff_125) | V/us |
| slew rate, falling edge | 7.419 | 7.271 (ss_m40_1v32) | 7.643 (ff_125_1v32) | V/us |
| settling to 0.1 % | 99.557 | 73.471 (ff_m40_1v08) | 137.33 (ss_125_1v08) | ns |
| input noise at 1 kHz | 265.3 | 210.01 (ff_m40_1v32) | 343.94 (ss_125_1v08) | nV/rtHz |
| output swing, low end | 0.12825 | 0.092776 (ff_m40_1v32) | 0.19038 (ff_125_1v08) | V |
| output swing, high end | 1.1073 | 0.95824 (ff_125_1v08) | 1.2463 (ss_m40_1v32) | V |
| input range, low end | 0.027 | 0.024 (sf_125) | 0.236 (ss_m40_1v08) | V |
| input range, high end | 1.011 | 0.824 (ss_125_1v08) | 1.192 (ff_m40_1v32) | V |

## Offset

signoff ran the offset bench over 40 fixed-seed mismatch samples at each of the spec's 7 corners, on the extracted netlist, and judged mean +- 3 sigma against 10 mV. The table gives tt_27 in mV.

| tt_27 (mV) | signoff, 40 samples | make mc400, 400 samples |
|---|---|---|
| mean | +0.690 | +0.581 |
| sigma | 1.383 | 1.376 |
| sigma, 95 % interval | 1.133 to 1.776 | 1.287 to 1.478 |
| mean - 3 sigma | -3.458 | -3.546 |
| mean + 3 sigma | +4.839 | +4.709 |

The interval is the chi-square interval of a normal sigma from the sample sigma, s sqrt((n - 1) / q) with q the 0.975 and 0.025 quantiles of chi-square with n - 1 degrees of freedom.

The long run used seeds 1 to 400 of signoff's own offset deck at tt_27, with the kit's MOS, resistor and MIM mismatch sections, on the extracted netlist of the sign-off run. Seeds 1 to 40 are therefore signoff's own samples, and the run checked each of them against signoff's printout. Its sigma of 1.376 mV lies inside the interval of the 40-sample sigma. It was made by `make mc400 SPEC=specs/buf_5p.yaml` at commit a3adaf5 on 2026-12-25 (127 s on one core).

![Offset histogram](buf_5p/offset.png)

Offset of every sample that signoff ran (run at 345b52c), stacked by corner, and the long run at tt_27 beside it. Note that every corner draws the same seeds, so the corners' samples move together and the stack is not a set of independent draws.

## Loop gain

The loop gain is broken at the inverting input of the unity-gain buffer, as in signoff's loop bench, and is shown where each of its rows is worst.

![Loop gain](buf_5p/loop.png)

Loop gain magnitude and phase at tt_27 (typical), ff_125_1v08 (least DC gain), ss_125_1v08 (least unity-gain frequency), ff_wcs_m40 (least phase margin, gain margin). The decks are signoff's (run at 345b52c), run again by `make datasheet SPEC=specs/buf_5p.yaml` at 63be7a3.

## Noise

The input-referred noise density is that of the unity-gain buffer.

![Noise](buf_5p/noise.png)

Input-referred noise at tt_27, ss_125_1v32, ss_125_1v08. The decks are signoff's (run at 345b52c), run again by `make datasheet SPEC=specs/buf_5p.yaml` at 63be7a3. The marker is the stretch limit at 1 MHz.

## Slew

The slew bench steps an inverting gain of -1 so that the output moves from 0.3 V to 0.9 V and back. The rate is read over the window in which the input pair carries 0.95 of its tail current.

![Slew](buf_5p/slew.png)

Output at tt_27, ss_m40_1v32, from the waveforms signoff kept (run at 345b52c). The dots are the ends of each window and the dashed line has the rate printed by the bench.

## Layout

The bounding box of the layout is 1137.9 um2, against a limit of 4500 um2.

![Layout](buf_5p/layout.png)

build/gds/buf_5p.gds, the layout of the sign-off run at 345b52c, drawn by the project's picture script during `make datasheet SPEC=specs/buf_5p.yaml`.
