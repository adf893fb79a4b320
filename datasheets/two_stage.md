<!-- Written by `make datasheet SPEC=specs/two_stage.yaml` (src/cutline/datasheet/); not edited by hand. -->

# two_stage

two_stage is a two-stage Miller op-amp with a nulling resistor in the IHP SG13G2 kit at 1.2 V. It has an NMOS input pair, a PMOS output stage and an NMOS current sink biased from the ibias pin. It was sized for a 2 pF load, and signoff checked it as a unity-gain buffer at 35 corners on the netlist extracted from its layout.

## Sign-off run

Every figure and limit in the tables comes from signoff's report of one run, and the plots come from the same run's folders.

| item | value |
|---|---|
| report | build/signoff/two_stage/report.json, signoff 1.6c, verdict PASS |
| command | `signoff run signoff/two_stage.toml` |
| commit | 2f6abd2 |
| date | 2026-12-25 |

The commit and date were given to make datasheet, because report.json's inputs record none. The 19 inputs of the run that are in the repository equal their copies in 2f6abd2, but that check cannot tell 2f6abd2 from a later commit in which none of those files changed.

The plots were drawn by `make datasheet SPEC=specs/two_stage.yaml` at commit 18a2a26 on 2026-12-25. Where a plot needs waveforms that signoff did not keep, that command ran signoff's own deck of the corner again (spec/BENCH/CORNER/run.sp with the extracted cells.spice beside it) with ngspice writing the vectors into build/datasheet/two_stage/, and it stopped unless each run printed the report's figures again to within 1e-4.

## Operating conditions

Every figure of this datasheet was taken under these conditions. Most benches wire the block as a unity-gain buffer (inn on out). The slew and output swing benches use an inverting gain of -1, and CMRR is read open loop.

| condition | value |
|---|---|
| supply, vdd to vss | 1.2 V, signed off at 1.08, 1.2, 1.32 V |
| temperature | -40, 27, 125 C |
| process | tt, ss, ff, sf, fs, with the resistor and MIM corners typ, wcs, bcs (35 corners) |
| load, out to vss | 2 pF |
| input common mode | 0.6 V |
| bias current (ibias) | 12.2 uA flows from vdd into ibias (an external source from vdd) |
| input source | an ideal voltage source on inp |

A resistance in series with inp lowers the phase margin, and no other source is signed off.

The bias current is `ibias_ua` of the block's bias.spice, which is signed. A positive value flows from vdd into the ibias pin, and a negative one flows out of ibias to ground. The supply current below includes it. Every row is signed off at exactly this current. The margins of UGF (at ss_125_1v08) and phase margin (at ff_125_1v08) in the table below leave the bias source little room, and no other current is signed off.

The open-loop rows are read with the output at the input common mode (0.6 V), and the DC gain at the ends of the input range also with the output at 0.6 V and 0.75 V. With the output held elsewhere, as in an integrator, the DC gain can be lower and is not signed off.

## Ports

The ports are listed in the order of the netlist's .subckt line, which signoff's LVS held the layout's labels to.

| port | direction | function |
|---|---|---|
| `inp` | input | non-inverting input |
| `inn` | input | inverting input |
| `out` | output | output |
| `vdd` | supply | positive supply |
| `vss` | supply | ground |
| `ibias` | input | bias current, 12.2 uA flows from vdd into ibias (an external source from vdd) |

## Performance

Each figure is signoff's worst over the 35 corners on the netlist extracted from the layout. The margin is the distance from the limit in the row's unit, positive when the row is met. The offset row is judged at the spec's 7 corners alone.

### Rows that gate sign-off

The spec's binding rows and the design centre's rows (which the search holds and signoff checks beside them) all gate sign-off. So do the project's own rows, which the search does not judge.

| row | from | limit | worst | unit | corner | margin | status |
|---|---|---|---|---|---|---|---|
| DC gain, open loop | spec | at least 60 dB | 62.772 | dB | ff_125_1v08 | +2.772 | met |
| unity-gain frequency | spec | at least 20 MHz | 21.876 | MHz | ss_125_1v08 | +1.876 | met |
| phase margin | spec | at least 55 deg | 57.342 | deg | ff_125_1v08 | +2.342 | met |
| supply current, bias included | spec | at most 150 uA | 114.39 | uA | ff_m40_1v32 | +35.61 | met |
| input offset, mean +- 3 sigma of 40 samples | spec | at most 10 mV | 3.2295 | mV | ff_125 | +6.771 | met |
| area, bounding box | spec | at most 3000 um2 | 2002.6 | um2 | layout | +997.4 | met |
| gain margin | design centre | at least 10 dB | 11.389 | dB | ff_wcs_m40 | +1.389 | met |
| least VDS - VDSsat | design centre | at least 50 mV | 68.6 | mV | ss_125_1v08 | +18.6 | met |
| DC gain, input at either end of its range | project | at least 60 dB | 60.693 | dB | ff_125_1v08 | +0.6932 | met |

### Stretch rows

A stretch row is measured and printed but gates nothing.

| row | limit | worst | unit | corner | margin | status | corners outside |
|---|---|---|---|---|---|---|---|
| rejection of vdd at 1 kHz | at least 60 dB | 70.2 | dB | ss_m40_1v08 | +10.2 | met | 0 of 35 |
| slew rate, slower edge | at least 10 V/us | 16.09 | V/us | ss_125 | +6.09 | met | 0 of 35 |
| input noise at 1 MHz | at most 30 nV/rtHz | 24.613 | nV/rtHz | ss_125_1v32 | +5.387 | met | 0 of 35 |

### Figures without a limit

These figures gate nothing. Each is given at tt_27 and at the corners of its least and greatest values.

| figure | tt_27 | least | greatest | unit |
|---|---|---|---|---|
| rejection of vss at 1 kHz | 76.455 | 71.154 (ss_125_1v08) | 80.168 (ff_m40_1v32) | dB |
| CMRR at 1 kHz | 64.68 | 59.305 (ff_125_1v08) | 69.249 (tt_m40_1v32) | dB |
| slew rate, rising edge | 18.16 | 16.09 (ss_125) | 20.55 (ff_m40_1v32) | V/us |
| slew rate, falling edge | 23.41 | 21.98 (ss_125_1v08) | 24.24 (ff_m40_1v32) | V/us |
| settling to 0.1 % | 31.965 | 26.988 (ff_m40_1v32) | 52.197 (ff_125_1v08) | ns |
| input noise at 1 kHz | 178.32 | 141.62 (ff_m40_1v32) | 229.38 (ss_125_1v08) | nV/rtHz |
| output swing, low end | 0.12804 | 0.090994 (ss_m40_1v32) | 0.19092 (ff_125_1v08) | V |
| output swing, high end | 1.1164 | 0.96607 (ff_125_1v08) | 1.2549 (tt_m40_1v32) | V |
| DC tracking range (1 % gain), low end | 0.025 | 0.025 (tt_27) | 0.254 (ss_m40_1v08) | V |
| DC tracking range (1 % gain), high end | 1.088 | 0.906 (ss_125_1v08) | 1.221 (ff_125_1v32) | V |

The DC tracking range is not an operating range. Toward its ends devices leave saturation (the tail at the low end), and the loop's gain and bandwidth fall far below the rows, which are signed off with the inputs at 0.6 V, the DC gain also at 0.6 V and 0.75 V.

## Offset

signoff ran the offset bench over 40 fixed-seed mismatch samples at each of the spec's 7 corners, on the extracted netlist, and judged mean +- 3 sigma against 10 mV. The table gives tt_27 in mV.

| tt_27 (mV) | signoff, 40 samples | make mc400, 400 samples |
|---|---|---|
| mean | -0.073 | +0.184 |
| sigma | 0.935 | 0.897 |
| sigma, 95 % interval | 0.766 to 1.201 | 0.839 to 0.964 |
| mean - 3 sigma | -2.878 | -2.508 |
| mean + 3 sigma | +2.733 | +2.875 |

The interval is the chi-square interval of a normal sigma from the sample sigma, s sqrt((n - 1) / q) with q the 0.975 and 0.025 quantiles of chi-square with n - 1 degrees of freedom.

The long run used seeds 1 to 400 of signoff's own offset deck at tt_27, with the kit's MOS, resistor and MIM mismatch sections, on the extracted netlist of the sign-off run. Seeds 1 to 40 are therefore signoff's own samples, and the run checked each of them against signoff's printout. Its sigma of 0.897 mV lies inside the interval of the 40-sample sigma. It was made by `make mc400 SPEC=specs/two_stage.yaml` at commit 2f6abd2 on 2026-12-25 (292 s on one core).

![Offset histogram](two_stage/offset.png)

Offset of every sample that signoff ran (run at 2f6abd2), stacked by corner, and the long run at tt_27 beside it. Note that every corner draws the same seeds, so the corners' samples move together and the stack is not a set of independent draws.

## Loop gain

The loop gain is broken at the inverting input of the unity-gain buffer, as in signoff's loop bench, and is shown where each of its rows is worst.

![Loop gain](two_stage/loop.png)

Loop gain magnitude and phase at tt_27 (typical), ff_125_1v08 (least DC gain, phase margin), ss_125_1v08 (least unity-gain frequency), ff_wcs_m40 (least gain margin). The decks are signoff's (run at 2f6abd2), run again by `make datasheet SPEC=specs/two_stage.yaml` at 18a2a26.

## Noise

The input-referred noise density is that of the unity-gain buffer.

![Noise](two_stage/noise.png)

Input-referred noise at tt_27, ss_125_1v32, ss_125_1v08. The decks are signoff's (run at 2f6abd2), run again by `make datasheet SPEC=specs/two_stage.yaml` at 18a2a26. The marker is the stretch limit at 1 MHz.

## Slew

The slew bench steps an inverting gain of -1 so that the output moves from 0.3 V to 0.9 V and back. The rate is read over the window in which the input pair carries 0.95 of its tail current.

![Slew](two_stage/slew.png)

Output at tt_27, ss_125, from the waveforms signoff kept (run at 2f6abd2). The dots are the ends of each window and the dashed line has the rate printed by the bench.

## Layout

The bounding box of the layout is 2002.6 um2, against a limit of 3000 um2.

![Layout](two_stage/layout.png)

build/gds/two_stage.gds, the layout of the sign-off run at 2f6abd2, drawn by the project's picture script during `make datasheet SPEC=specs/two_stage.yaml`.
