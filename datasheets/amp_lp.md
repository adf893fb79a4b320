<!-- Written by `make datasheet SPEC=specs/amp_lp.yaml` (src/cutline/datasheet/); not edited by hand. -->

# amp_lp

amp_lp is a two-stage Miller op-amp with a nulling resistor in the IHP SG13G2 kit at 1.2 V. It has an NMOS input pair, a PMOS output stage and an NMOS current sink biased from the ibias pin. It was sized for a 0.5 pF load, and signoff checked it as a unity-gain buffer at 35 corners on the netlist extracted from its layout.

## Sign-off run

Every figure and limit in the tables comes from signoff's report of one run, and the plots come from the same run's folders.

| item | value |
|---|---|
| report | build/signoff/amp_lp/report.json, signoff 1.6c, verdict PASS |
| command | `make signoff SPEC=specs/amp_lp.yaml` |
| commit | 345b52c |
| date | 2026-12-25 |

The commit and date were given to make datasheet, because report.json's inputs record none. The 9 inputs of the run that are in the repository equal their copies in 345b52c, but that check cannot tell 345b52c from a later commit in which none of those files changed.

The plots were drawn by `make datasheet SPEC=specs/amp_lp.yaml` at commit 63be7a3 on 2026-12-25. Where a plot needs waveforms that signoff did not keep, that command ran signoff's own deck of the corner again (spec/BENCH/CORNER/run.sp with the extracted cells.spice beside it) with ngspice writing the vectors into build/datasheet/amp_lp/, and it stopped unless each run printed the report's figures again to within 1e-4.

## Operating conditions

Every figure of this datasheet was taken under these conditions. Most benches wire the block as a unity-gain buffer (inn on out). The slew and output swing benches use an inverting gain of -1, and CMRR is read open loop.

| condition | value |
|---|---|
| supply, vdd to vss | 1.2 V, signed off at 1.08, 1.2, 1.32 V |
| temperature | -40, 27, 125 C |
| process | tt, ss, ff, sf, fs, with the resistor and MIM corners typ, wcs, bcs (35 corners) |
| load, out to vss | 0.5 pF |
| input common mode | 0.6 V |
| bias current (ibias) | 1.45 uA flows from vdd into ibias (an external source from vdd) |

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
| `ibias` | input | bias current, 1.45 uA flows from vdd into ibias (an external source from vdd) |

## Performance

Each figure is signoff's worst over the 35 corners on the netlist extracted from the layout. The margin is the distance from the limit in the row's unit, positive when the row is met. The offset row is judged at the spec's 7 corners alone.

### Rows that gate sign-off

The spec's binding rows and the design centre's rows (which the search holds and signoff checks beside them) all gate sign-off.

| row | from | limit | worst | unit | corner | margin | status |
|---|---|---|---|---|---|---|---|
| DC gain, open loop | spec | at least 66 dB | 66.716 | dB | ff_125_1v08 | +0.7164 | met |
| unity-gain frequency | spec | at least 3 MHz | 4.6608 | MHz | ss_125_1v08 | +1.661 | met |
| phase margin | spec | at least 60 deg | 61.54 | deg | ff_125_1v08 | +1.54 | met |
| supply current, bias included | spec | at most 30 uA | 18.276 | uA | ff_m40_1v32 | +11.72 | met |
| input offset, mean +- 3 sigma of 40 samples | spec | at most 10 mV | 5.4922 | mV | ff_125 | +4.508 | met |
| area, bounding box | spec | at most 3000 um2 | 1745.7 | um2 | layout | +1254 | met |
| gain margin | design centre | at least 10 dB | 14.913 | dB | ff_wcs_m40 | +4.913 | met |
| least VDS - VDSsat | design centre | at least 50 mV | 55.73 | mV | ss_125_1v08 | +5.73 | met |

### Stretch rows

A stretch row is measured and printed but gates nothing.

| row | limit | worst | unit | corner | margin | status | corners outside |
|---|---|---|---|---|---|---|---|
| slew rate, slower edge | at least 1 V/us | 3.519 | V/us | ss_125_1v08 | +2.519 | met | 0 of 35 |
| input noise at 1 MHz | at most 60 nV/rtHz | 106.45 | nV/rtHz | ss_125_1v32 | -46.45 | missed | 28 of 35 |

The spec has no row for the rejection of vdd, so the report carries no such figure.

### Figures without a limit

These figures gate nothing. Each is given at tt_27 and at the corners of its least and greatest values.

| figure | tt_27 | least | greatest | unit |
|---|---|---|---|---|
| rejection of vss at 1 kHz | 75.188 | 70.464 (ss_125_1v08) | 78.393 (ff_m40_1v32) | dB |
| CMRR at 1 kHz | 62.53 | 57.039 (ss_125_1v08) | 67.181 (ff_m40_1v32) | dB |
| slew rate, rising edge | 4.346 | 3.519 (ss_125_1v08) | 5.003 (ff_m40_1v32) | V/us |
| slew rate, falling edge | 5.827 | 4.856 (ss_125_1v08) | 6.661 (ff_m40_1v32) | V/us |
| settling to 0.1 % | 233.88 | 149.12 (ff_wcs_m40) | 306.26 (ss_125_1v08) | ns |
| input noise at 1 kHz | 273.45 | 219.61 (ff_m40_1v32) | 349.99 (ss_125_1v08) | nV/rtHz |
| output swing, low end | 0.10583 | 0.07453 (ff_m40_1v32) | 0.15893 (ff_125_1v08) | V |
| output swing, high end | 1.1225 | 0.97621 (ss_125_1v08) | 1.2584 (ff_m40_1v32) | V |
| input range, low end | 0.038 | 0.023 (ss_125_1v32) | 0.206 (ss_m40_1v08) | V |
| input range, high end | 1.023 | 0.843 (ss_125_1v08) | 1.201 (ff_m40_1v32) | V |

## Offset

signoff ran the offset bench over 40 fixed-seed mismatch samples at each of the spec's 7 corners, on the extracted netlist, and judged mean +- 3 sigma against 10 mV. The table gives tt_27 in mV.

| tt_27 (mV) | signoff, 40 samples | make mc400, 400 samples |
|---|---|---|
| mean | +0.488 | +0.485 |
| sigma | 1.522 | 1.651 |
| sigma, 95 % interval | 1.246 to 1.954 | 1.544 to 1.774 |
| mean - 3 sigma | -4.077 | -4.467 |
| mean + 3 sigma | +5.053 | +5.437 |

The interval is the chi-square interval of a normal sigma from the sample sigma, s sqrt((n - 1) / q) with q the 0.975 and 0.025 quantiles of chi-square with n - 1 degrees of freedom.

The long run used seeds 1 to 400 of signoff's own offset deck at tt_27, with the kit's MOS, resistor and MIM mismatch sections, on the extracted netlist of the sign-off run. Seeds 1 to 40 are therefore signoff's own samples, and the run checked each of them against signoff's printout. Its sigma of 1.651 mV lies inside the interval of the 40-sample sigma. It was made by `make mc400 SPEC=specs/amp_lp.yaml` at commit a3adaf5 on 2026-12-25 (138 s on one core).

![Offset histogram](amp_lp/offset.png)

Offset of every sample that signoff ran (run at 345b52c), stacked by corner, and the long run at tt_27 beside it. Note that every corner draws the same seeds, so the corners' samples move together and the stack is not a set of independent draws.

## Loop gain

The loop gain is broken at the inverting input of the unity-gain buffer, as in signoff's loop bench, and is shown where each of its rows is worst.

![Loop gain](amp_lp/loop.png)

Loop gain magnitude and phase at tt_27 (typical), ff_125_1v08 (least DC gain, phase margin), ss_125_1v08 (least unity-gain frequency), ff_wcs_m40 (least gain margin). The decks are signoff's (run at 345b52c), run again by `make datasheet SPEC=specs/amp_lp.yaml` at 63be7a3.

## Noise

The input-referred noise density is that of the unity-gain buffer.

![Noise](amp_lp/noise.png)

Input-referred noise at tt_27, ss_125_1v32, ss_125_1v08. The decks are signoff's (run at 345b52c), run again by `make datasheet SPEC=specs/amp_lp.yaml` at 63be7a3. The marker is the stretch limit at 1 MHz.

## Slew

The slew bench steps an inverting gain of -1 so that the output moves from 0.3 V to 0.9 V and back. The rate is read over the window in which the input pair carries 0.95 of its tail current.

![Slew](amp_lp/slew.png)

Output at tt_27, ss_125_1v08, from the waveforms signoff kept (run at 345b52c). The dots are the ends of each window and the dashed line has the rate printed by the bench.

## Layout

The bounding box of the layout is 1745.7 um2, against a limit of 3000 um2.

![Layout](amp_lp/layout.png)

build/gds/amp_lp.gds, the layout of the sign-off run at 345b52c, drawn by the project's picture script during `make datasheet SPEC=specs/amp_lp.yaml`.
