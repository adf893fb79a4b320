# two_stage: corner crossings

two_stage is the Miller-compensated two-stage op-amp of designs/two_stage/two_stage.spice. Its
specification (signoff/two_stage.limits.toml) holds it at seven corners at 1.2 V, in which the
slow process takes the slow resistor and MIM corners and the fast process the fast ones. The
ranges of the specification also allow the crossings below, and the search judges every trial
at them as its design centre (doc/search.md).

## The crossings in the sign-off

signoff/two_stage.toml adds the spec's 28 crossings (search.centre.crossings in
specs/two_stage.yaml) as its own corners beside the seven locked ones, so `signoff run
signoff/two_stage.toml` (`make signoff`, and every CI pass) runs the loop, supply and headroom
benches on the extracted layout (Magic, rc parasitics) at all 35. The offset row names its seven
corners in the locked limits and runs there only. The configuration signoff/crossings/two_stage.toml
of the earlier runs below is removed; those runs were made at the commits they name.

| crossing | process | res and cap | temperature | supply |
|---|---|---|---|---|
| ss_bcs_m40, ss_bcs_125 | ss | bcs | -40 C, 125 C | 1.2 V |
| ff_wcs_m40, ff_wcs_125 | ff | wcs | -40 C, 125 C | 1.2 V |
| sf_m40, sf_125, fs_m40, fs_125 | sf, fs | typ | -40 C, 125 C | 1.2 V |
| sf_wcs_*, fs_wcs_*, sf_bcs_*, fs_bcs_* | sf, fs | wcs, bcs | -40 C, 125 C | 1.2 V |
| tt_*_1v08, ss_*_1v08, ff_*_1v08 | tt, ss, ff | as the process | -40 C, 125 C | 1.08 V |
| tt_*_1v32, ss_*_1v32, ff_*_1v32 | tt, ss, ff | as the process | -40 C, 125 C | 1.32 V |

## The design-centre design at every corner and crossing

The design adopted from study two_stage-t2000-16311e8e54e1 (trial 1627, doc/search.md), after
`make layout`, by `signoff run signoff/two_stage.toml` on the code of this change, which ended
SIGNOFF PASS. Each cell is the extracted figure, with the search's schematic figure
(designs/two_stage/sizing.json) in brackets. The headroom is the least VDS - VDSsat over M1 to
M7 and over the three inputs (cm 0.6 V, lo 0.6 V, hi 0.75 V), with the device and input that
set it. Figures are from build/signoff/two_stage/spec/values.csv and the headroom bench's
command.log at each corner.

| corner | DC gain (dB) | UGF (MHz) | PM (deg) | gain margin (dB) | supply (uA) | least headroom (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 63.95 (63.97) | 35.28 (35.28) | 74.29 (75.19) | 14.91 (14.78) | 96.69 (96.74) | 123.58 M5 cm (124.48) |
| tt_m40 | 64.97 (64.98) | 52.37 (52.43) | 65.37 (66.65) | 12.65 (12.54) | 96.85 (96.91) | 128.48 M5 cm (129.37) |
| tt_125 | 62.58 (62.59) | 23.02 (23.13) | 76.22 (76.81) | 17.38 (17.23) | 96.56 (96.60) | 116.12 M5 cm (117.04) |
| ss_m40 | 64.86 (64.87) | 56.83 (57.47) | 62.27 (63.42) | 11.80 (11.63) | 95.88 (95.94) | 91.66 M5 cm (92.53) |
| ss_125 | 62.43 (62.45) | 22.70 (22.79) | 81.61 (82.41) | 16.60 (16.38) | 95.82 (95.86) | 78.21 M5 cm (79.11) |
| ff_m40 | 65.13 (65.14) | 49.04 (48.88) | 65.00 (65.95) | 13.50 (13.47) | 97.84 (97.90) | 163.99 M5 cm (164.89) |
| ff_125 | 62.66 (62.66) | 23.75 (23.90) | 70.05 (70.47) | 18.16 (18.06) | 97.31 (97.35) | 101.01 M3 cm (101.02) |
| ss_bcs_m40 | 64.86 (64.87) | 46.29 (46.32) | 67.67 (68.68) | 13.83 (13.74) | 95.88 (95.94) | 91.66 M5 cm (92.53) |
| ss_bcs_125 | 62.43 (62.45) | 22.70 (22.90) | 70.69 (71.23) | 18.48 (18.32) | 95.82 (95.86) | 78.21 M5 cm (79.11) |
| ff_wcs_m40 | 65.13 (65.14) | 59.89 (60.31) | 58.03 (59.07) | 11.48 (11.36) | 97.84 (97.90) | 163.99 M5 cm (164.89) |
| ff_wcs_125 | 62.66 (62.66) | 24.09 (24.12) | 80.66 (81.36) | 16.28 (16.12) | 97.31 (97.35) | 101.01 M3 cm (101.02) |
| sf_m40 | 65.24 (65.25) | 51.29 (51.27) | 66.14 (67.39) | 12.82 (12.71) | 96.36 (96.42) | 111.12 M5 cm (111.99) |
| sf_125 | 62.75 (62.76) | 22.69 (22.79) | 76.33 (76.89) | 17.52 (17.35) | 96.19 (96.23) | 98.67 M5 cm (99.57) |
| fs_m40 | 64.72 (64.73) | 53.60 (53.76) | 64.47 (65.76) | 12.45 (12.34) | 97.33 (97.40) | 145.16 M5 cm (146.05) |
| fs_125 | 62.39 (62.41) | 23.38 (23.50) | 76.09 (76.72) | 17.24 (17.09) | 96.92 (96.96) | 132.77 M5 cm (133.69) |
| sf_wcs_m40 | 65.24 (65.25) | 57.08 (57.48) | 61.28 (62.42) | 11.84 (11.69) | 96.36 (96.42) | 111.12 M5 cm (111.99) |
| sf_wcs_125 | 62.75 (62.76) | 22.97 (23.02) | 81.34 (82.03) | 16.59 (16.39) | 96.19 (96.23) | 98.67 M5 cm (99.57) |
| fs_wcs_m40 | 64.72 (64.73) | 59.50 (60.16) | 59.11 (60.16) | 11.47 (11.32) | 97.33 (97.40) | 145.16 M5 cm (146.05) |
| fs_wcs_125 | 62.39 (62.41) | 23.77 (23.85) | 80.98 (81.77) | 16.31 (16.12) | 96.92 (96.96) | 132.77 M5 cm (133.69) |
| sf_bcs_m40 | 65.24 (65.25) | 46.63 (46.52) | 66.84 (67.76) | 13.86 (13.80) | 96.36 (96.42) | 111.12 M5 cm (111.99) |
| sf_bcs_125 | 62.75 (62.76) | 22.90 (23.07) | 70.48 (70.93) | 18.47 (18.33) | 96.19 (96.23) | 98.67 M5 cm (99.57) |
| fs_bcs_m40 | 64.72 (64.73) | 48.57 (48.56) | 65.89 (66.91) | 13.49 (13.43) | 97.33 (97.40) | 145.16 M5 cm (146.05) |
| fs_bcs_125 | 62.39 (62.41) | 23.52 (23.71) | 70.28 (70.79) | 18.19 (18.07) | 96.92 (96.96) | 132.77 M5 cm (133.69) |
| tt_m40_1v08 | 63.03 (63.04) | 51.22 (51.17) | 65.74 (67.03) | 12.63 (12.53) | 96.84 (96.90) | 114.24 M2 hi (114.55) |
| tt_125_1v08 | 60.86 (60.88) | 22.83 (22.93) | 76.07 (76.63) | 17.36 (17.20) | 96.54 (96.58) | 72.73 M2 hi (73.05) |
| ss_m40_1v08 | 62.89 (62.91) | 55.58 (56.04) | 62.90 (64.14) | 11.79 (11.63) | 95.86 (95.92) | 88.67 M5 cm (89.53) |
| ss_125_1v08 | 60.68 (60.70) | 22.50 (22.57) | 81.46 (82.21) | 16.57 (16.36) | 95.81 (95.85) | 60.56 M2 hi (60.87) |
| ff_m40_1v08 | 63.21 (63.23) | 48.06 (47.82) | 65.13 (66.05) | 13.47 (13.44) | 97.82 (97.89) | 126.98 M2 hi (127.30) |
| ff_125_1v08 | 60.99 (61.00) | 23.56 (23.69) | 69.91 (70.30) | 18.13 (18.02) | 97.29 (97.34) | 88.46 M2 hi (88.78) |
| tt_m40_1v32 | 66.58 (66.60) | 53.40 (53.59) | 65.01 (66.27) | 12.67 (12.55) | 96.86 (96.93) | 131.05 M5 cm (131.93) |
| tt_125_1v32 | 63.99 (64.00) | 23.18 (23.32) | 76.37 (76.99) | 17.42 (17.26) | 96.57 (96.61) | 119.61 M5 cm (120.52) |
| ss_m40_1v32 | 66.50 (66.52) | 57.97 (58.75) | 61.70 (62.78) | 11.82 (11.62) | 95.89 (95.95) | 94.29 M5 cm (95.16) |
| ss_125_1v32 | 63.87 (63.89) | 22.87 (22.98) | 81.77 (82.59) | 16.63 (16.40) | 95.84 (95.88) | 81.79 M5 cm (82.68) |
| ff_m40_1v32 | 66.71 (66.72) | 49.95 (49.88) | 64.89 (65.86) | 13.54 (13.49) | 97.85 (97.91) | 166.48 M5 cm (167.38) |
| ff_125_1v32 | 64.01 (64.01) | 23.91 (24.08) | 70.20 (70.63) | 18.21 (18.11) | 97.32 (97.36) | 101.04 M3 cm (101.05) |

| row | limit | worst extracted | corner | guard band there | margin past it |
|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 60.68 dB | ss_125_1v08 | 0.5 dB | 0.18 dB |
| ugf | at least 20 MHz | 22.50 MHz | ss_125_1v08 | 1 MHz | 1.50 MHz (0.70 MHz at ss_125, band 2) |
| phase_margin | at least 55 deg | 58.03 deg | ff_wcs_m40 | 2.5 deg | 0.53 deg |
| supply_current | at most 150 uA | 97.85 uA | ff_m40_1v32 | 5 uA | 47.15 uA |
| gain_margin (centre) | at least 10 dB | 11.47 dB | fs_wcs_m40 | 1 dB | 0.47 dB |
| headroom (centre) | at least 50 mV | 60.56 mV, M2 at 0.75 V | ss_125_1v08 | 5 mV | 5.56 mV |

Every row and both design-centre rules are met at all 35 corners after extraction. The design
it replaces (trial 983 of study two_stage-t1000-162896c71a6d) missed phase margin at ff_wcs_m40
(53.90 deg), DC gain at 1.08 V (59.54 dB at ss_125), gain margin at the cold corners (7.87 dB at
ss_m40) and kept 5.3 mV of tail headroom at ss_125 (sections below and doc/search.md).

## Earlier runs

These runs used signoff/crossings/two_stage.toml at the commits they name, on designs since
replaced. The pending rows they name (crossings:two_stage:ff_wcs_m40, crossings:two_stage:vdd_1v08)
were removed when the design-centre design above met them.

### Runs

The runs were made in a clone of main at commit 3bc53cc, after `make venv` and `make layout`.
The configuration signoff/crossings/two_stage.toml includes the locked limits unchanged and adds
the crossings as its own corners. Its cell and benches are those of signoff/two_stage.toml.

| corner | process | res and cap | temperature |
|---|---|---|---|
| ss_bcs_m40 | ss | bcs | -40 C |
| ss_bcs_125 | ss | bcs | 125 C |
| ff_wcs_m40 | ff | wcs | -40 C |
| ff_wcs_125 | ff | wcs | 125 C |
| sf_m40, fs_m40 | sf, fs | typ | -40 C |
| sf_125, fs_125 | sf, fs | typ | 125 C |
| sf_wcs_m40, fs_wcs_m40 | sf, fs | wcs | -40 C |
| sf_wcs_125, fs_wcs_125 | sf, fs | wcs | 125 C |
| sf_bcs_m40, fs_bcs_m40 | sf, fs | bcs | -40 C |
| sf_bcs_125, fs_bcs_125 | sf, fs | bcs | 125 C |

Every corner is at 1.2 V. The commands were run from the project root with PDK=ihp-sg13g2 and
PDK_ROOT=/opt/pdk:

```
X=ss_bcs_m40,ss_bcs_125,ff_wcs_m40,ff_wcs_125,sf_m40,sf_125,fs_m40,fs_125,sf_wcs_m40,sf_wcs_125,fs_wcs_m40,fs_wcs_125,sf_bcs_m40,sf_bcs_125,fs_bcs_m40,fs_bcs_125
signoff sim signoff/crossings/two_stage.toml loop supply -j 4 --corner $X --out build/signoff/crossings/loop_supply
signoff sim signoff/crossings/two_stage.toml offset -j 4 --corner $X --samples 40 --out build/signoff/crossings/offset
```

Each command must name its corners with `--corner`. Without it the loop and supply rows run at
all 23 corners and the offset row at the seven that the limits file lists. The offset bench runs
alone because `--samples` applies to every bench on the command line, so a combined command also
gives loop and supply 40 mismatch samples each, which no row judges.

Each run leaves spec/table.md, spec/values.csv and the deck and log of every simulation under its
`--out` folder (build/signoff/crossings/loop_supply/spec/ and build/signoff/crossings/offset/spec/).
These folders are build output and are not committed.

### Re-sized design at 1.2 V and at 1.08 V

The design adopted from study two_stage-t1000-162896c71a6d (doc/search.md) was run at commit
c5b529d's code with the adopted files in place, after `make layout`, with the loop and supply
commands above (`-j 3`) and the 1.08 V command of the last section. The offset command was not
run on it. Figures are from build/signoff/crossings/loop_supply/spec/values.csv and
build/signoff/crossings/vdd_1v08/spec/values.csv of those runs.

| corner | DC gain (dB) | UGF (MHz) | PM (deg) | supply (uA) |
|---|---|---|---|---|
| ss_bcs_m40 | 63.41 | 49.69 | 62.47 | 102.37 |
| ss_bcs_125 | 61.30 | 25.09 | 66.08 | 102.50 |
| ff_wcs_m40 | 63.51 | 65.18 | 53.90 | 104.83 |
| ff_wcs_125 | 61.24 | 26.16 | 76.96 | 104.47 |
| sf_m40 | 63.66 | 54.83 | 62.14 | 102.98 |
| sf_125 | 61.42 | 24.86 | 72.31 | 103.01 |
| fs_m40 | 63.24 | 57.41 | 60.18 | 104.20 |
| fs_125 | 61.21 | 25.69 | 71.68 | 103.97 |
| sf_wcs_m40 | 63.66 | 61.03 | 58.35 | 102.98 |
| sf_wcs_125 | 61.42 | 24.66 | 77.86 | 103.01 |
| fs_wcs_m40 | 63.24 | 63.88 | 55.76 | 104.20 |
| fs_wcs_125 | 61.21 | 25.60 | 77.16 | 103.97 |
| sf_bcs_m40 | 63.66 | 50.60 | 61.42 | 102.98 |
| sf_bcs_125 | 61.42 | 25.53 | 65.99 | 103.01 |
| fs_bcs_m40 | 63.24 | 52.73 | 60.15 | 104.20 |
| fs_bcs_125 | 61.21 | 26.29 | 65.39 | 103.97 |

Every loop and supply row is met at the crossings but the phase margin at ff_wcs_m40, 53.90
deg, and fs_wcs_m40 keeps 0.76 deg over 55 deg. At ff_m40, the specified corner with the fast
passives, the same design keeps 59.00 deg after extraction. The miss stays listed as
crossings:two_stage:ff_wcs_m40.

At 1.08 V on the seven specified corners:

| corner | DC gain (dB) | UGF (MHz) | PM (deg) | supply (uA) |
|---|---|---|---|---|
| tt_27 | 60.80 | 37.71 | 69.82 | 103.54 |
| tt_m40 | 61.58 | 54.92 | 61.63 | 103.58 |
| tt_125 | 59.62 | 25.04 | 71.90 | 103.49 |
| ss_m40 | 61.50 | 58.58 | 60.83 | 102.35 |
| ss_125 | 59.54 | 23.85 | 77.91 | 102.48 |
| ff_m40 | 61.68 | 52.83 | 59.20 | 104.82 |
| ff_125 | 59.60 | 26.49 | 65.19 | 104.45 |

DC gain falls under 60 dB at the three 125 C corners (59.54 dB at ss_125, the worst), as it did
for the designs before. UGF, phase margin and supply current are met. This stays listed as
crossings:two_stage:vdd_1v08.

### Searched design at 1.2 V

The design that `make size` sized before it (study two_stage-t300-5df26a7a08c5) was run with the same
three commands at commit 884a1d9, after `make layout`, with `-j 3` in place of `-j 4`. Figures
are from build/signoff/crossings/*/spec/values.csv of those runs. The crossings configuration
has no gain-margin row, so gain margin is not given here.

| corner | DC gain (dB) | UGF (MHz) | PM (deg) | supply (uA) | offset mean + 3 sigma (mV) | offset mean (mV) | offset sigma (mV) |
|---|---|---|---|---|---|---|---|
| ss_bcs_m40 | 63.65 | 45.32 | 61.19 | 103.12 | 4.79 | 1.08 | 1.24 |
| ss_bcs_125 | 61.65 | 23.72 | 65.14 | 103.68 | 6.37 | 2.17 | 1.40 |
| ff_wcs_m40 | 63.52 | 58.36 | 53.50 | 106.37 | 4.78 | 1.12 | 1.22 |
| ff_wcs_125 | 61.17 | 24.49 | 75.90 | 106.33 | 6.51 | 2.33 | 1.39 |
| sf_m40 | 63.72 | 49.54 | 61.22 | 103.94 | 4.77 | 1.06 | 1.24 |
| sf_125 | 61.48 | 23.43 | 71.22 | 104.39 | 6.43 | 2.20 | 1.41 |
| fs_m40 | 63.44 | 51.82 | 59.46 | 105.54 | 4.81 | 1.14 | 1.22 |
| fs_125 | 61.48 | 24.23 | 70.53 | 105.67 | 6.45 | 2.30 | 1.38 |
| sf_wcs_m40 | 63.72 | 54.66 | 57.98 | 103.94 | 4.77 | 1.06 | 1.24 |
| sf_wcs_125 | 61.48 | 23.09 | 76.81 | 104.39 | 6.43 | 2.20 | 1.41 |
| fs_wcs_m40 | 63.44 | 57.15 | 55.64 | 105.54 | 4.81 | 1.14 | 1.22 |
| fs_wcs_125 | 61.48 | 23.97 | 76.08 | 105.67 | 6.45 | 2.30 | 1.38 |
| sf_bcs_m40 | 63.72 | 46.22 | 59.98 | 103.94 | 4.77 | 1.06 | 1.24 |
| sf_bcs_125 | 61.48 | 24.15 | 65.02 | 104.39 | 6.43 | 2.20 | 1.41 |
| fs_bcs_m40 | 63.44 | 48.13 | 58.85 | 105.54 | 4.81 | 1.14 | 1.22 |
| fs_bcs_125 | 61.48 | 24.89 | 64.33 | 105.67 | 6.45 | 2.30 | 1.38 |

| row | limit | worst | corner | status |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 61.17 dB | ff_wcs_125 | met |
| ugf | at least 20 MHz | 23.09 MHz | sf_wcs_125 | met |
| phase_margin | at least 55 deg | 53.50 deg | ff_wcs_m40 | missed |
| supply_current | at most 150 uA | 106.37 uA | ff_wcs_m40 | met |
| offset_3sigma | at most 10 mV | 6.51 mV (mean 2.33 mV, sigma 1.39 mV) | ff_wcs_125 | met |

The phase margin misses 55 deg at ff_wcs_m40, a fast, cold process with the slow passives
(the larger Rz and Cc), and fs_wcs_m40 keeps only 0.64 deg. The specification pairs the fast
process with the fast passives, where the same design keeps 57.54 deg at ff_m40 after
extraction, so no row of the specification fails. The search judged the seven specified corners
only and left the phase margin 0.72 deg above its guard band there, which this crossing
spends. The miss is listed in signoff/pending as crossings:two_stage:ff_wcs_m40.

#### Searched design at 1.08 V

The fourth command, at 1.08 V on the seven specified corners:

| corner | DC gain (dB) | UGF (MHz) | PM (deg) | supply (uA) |
|---|---|---|---|---|
| tt_27 | 61.22 | 34.92 | 68.53 | 104.84 |
| tt_m40 | 61.94 | 49.68 | 60.93 | 104.72 |
| tt_125 | 60.01 | 23.60 | 70.86 | 105.02 |
| ss_m40 | 61.97 | 52.43 | 60.96 | 103.09 |
| ss_125 | 60.09 | 22.30 | 76.96 | 103.64 |
| ff_m40 | 61.91 | 48.35 | 57.89 | 106.35 |
| ff_125 | 59.75 | 25.07 | 64.26 | 106.31 |

DC gain falls under 60 dB at ff_125 (59.75 dB) and keeps 0.01 dB at tt_125 and 0.09 dB at
ss_125. UGF, phase margin and supply current are met. This is outside the specification and is
listed under crossings:two_stage:vdd_1v08.

### Hand sizing at 1.2 V

The hand sizing (tests/cases/hand/) was run at commit 3bc53cc with the commands above.

Figures are from the two runs above. The offset columns are the mean + 3 sigma that the row
judges, and the mean and sigma of the 40 fixed-seed mismatch samples. Gain margin (gm_db) is
printed by the loop testbench and is judged by no row here.

| corner | DC gain (dB) | UGF (MHz) | PM (deg) | gain margin (dB) | supply (uA) | offset mean + 3 sigma (mV) | offset mean (mV) | offset sigma (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_bcs_m40 | 63.59 | 42.46 | 60.83 | 7.65 | 133.71 | 3.61 | 0.81 | 0.93 |
| ss_bcs_125 | 61.62 | 23.16 | 62.34 | 10.39 | 133.59 | 4.94 | 1.85 | 1.03 |
| ff_wcs_m40 | 63.64 | 51.86 | 62.02 | 5.67 | 136.90 | 3.60 | 0.84 | 0.92 |
| ff_wcs_125 | 61.46 | 22.38 | 73.62 | 8.91 | 136.06 | 5.03 | 1.95 | 1.03 |
| sf_m40 | 63.80 | 44.34 | 64.71 | 6.84 | 134.51 | 3.59 | 0.79 | 0.93 |
| sf_125 | 61.67 | 22.27 | 68.59 | 9.87 | 134.21 | 4.97 | 1.85 | 1.04 |
| fs_m40 | 63.43 | 46.34 | 63.23 | 6.56 | 136.09 | 3.62 | 0.85 | 0.92 |
| fs_125 | 61.51 | 22.89 | 67.85 | 9.65 | 135.42 | 4.99 | 1.93 | 1.02 |
| sf_wcs_m40 | 63.80 | 47.56 | 66.42 | 6.10 | 134.51 | 3.59 | 0.79 | 0.93 |
| sf_wcs_125 | 61.67 | 21.32 | 74.36 | 9.33 | 134.21 | 4.97 | 1.85 | 1.04 |
| fs_wcs_m40 | 63.43 | 50.20 | 64.05 | 5.83 | 136.09 | 3.62 | 0.85 | 0.92 |
| fs_wcs_125 | 61.51 | 21.97 | 73.66 | 9.10 | 135.42 | 4.99 | 1.93 | 1.02 |
| sf_bcs_m40 | 63.80 | 43.25 | 59.96 | 7.52 | 134.51 | 3.59 | 0.79 | 0.93 |
| sf_bcs_125 | 61.67 | 23.51 | 62.27 | 10.21 | 134.21 | 4.97 | 1.85 | 1.04 |
| fs_bcs_m40 | 63.43 | 44.87 | 58.89 | 7.24 | 136.09 | 3.62 | 0.85 | 0.92 |
| fs_bcs_125 | 61.51 | 24.12 | 61.46 | 9.99 | 135.42 | 4.99 | 1.93 | 1.02 |

| row | limit | worst | corner | status |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 61.46 dB | ff_wcs_125 | met |
| ugf | at least 20 MHz | 21.32 MHz | sf_wcs_125 | met |
| phase_margin | at least 55 deg | 58.89 deg | fs_bcs_m40 | met |
| supply_current | at most 150 uA | 136.90 uA | ff_wcs_m40 | met |
| offset_3sigma | at most 10 mV | 5.03 mV (mean 1.95 mV, sigma 1.03 mV) | ff_wcs_125 | met |

Every row is met at every crossing. The passive corners move only UGF and phase margin, because
Rz and Cc are the only passive devices in the cell. DC gain, supply current and offset are the
same with typ, wcs and bcs passives at a given process and temperature. At 125 C the slow
passives (a larger Cc) give the lowest UGF, 21.32 MHz at sf_wcs_125. The fast passives give the
lowest phase margin at both temperatures, and the worst is 58.89 deg at fs_bcs_m40. The offset mean is the systematic part (about +0.8 mV at -40 C and +1.9 mV at 125 C),
and sigma stays near 1 mV at every crossing.

### Hand sizing outside the specification: 1.08 V

The specification is 1.2 V only. We also ran the seven specified corners at 1.08 V, with the loop
and supply testbenches, by setting the supply on the command line:

```
signoff sim signoff/crossings/two_stage.toml loop supply -j 4 --corner tt_27,tt_m40,tt_125,ss_m40,ss_125,ff_m40,ff_125 --at vdd=1.08 --out build/signoff/crossings/vdd_1v08
```

Its table.md and values.csv are in build/signoff/crossings/vdd_1v08/spec/. The offset testbench
was not run at 1.08 V.

Every deck keeps its own `.param vdd=1.2` for a run by hand. In the run.sp that signoff writes,
its `.param vdd=1.08` stands both before that line and after the whole deck, and ngspice 45
takes the last definition of a parameter, so the runs are at 1.08 V. A copy of the generated
tt_27 supply deck and ss_125 loop deck with `print v(vdd)` added printed 1.08 V in both.

| corner | DC gain (dB) | UGF (MHz) | PM (deg) | gain margin (dB) | supply (uA) |
|---|---|---|---|---|---|
| tt_27 | 61.02 | 31.92 | 67.84 | 8.25 | 135.02 |
| tt_m40 | 61.76 | 44.41 | 64.25 | 6.76 | 135.28 |
| tt_125 | 59.84 | 22.35 | 68.17 | 9.80 | 134.81 |
| ss_m40 | 61.71 | 45.11 | 68.62 | 6.30 | 133.70 |
| ss_125 | 59.80 | 20.72 | 74.32 | 9.57 | 133.58 |
| ff_m40 | 61.83 | 45.07 | 58.09 | 7.13 | 136.89 |
| ff_125 | 59.77 | 24.26 | 61.37 | 9.85 | 136.05 |

| row | worst | corner | status |
|---|---|---|---|
| dc_gain | 59.77 dB | ff_125 | missed at tt_125, ss_125 and ff_125 |
| ugf | 20.72 MHz | ss_125 | met |
| phase_margin | 58.09 deg | ff_m40 | met |
| supply_current | 136.89 uA | ff_m40 | met |

At 125 C the DC gain falls under 60 dB at every process (59.84 dB at tt_125, 59.80 dB at ss_125,
59.77 dB at ff_125). At 1.2 V the same processes and temperature give 61.5 to 61.7 dB in the
crossing runs above, where the passives do not move DC gain, so the lower supply costs about
1.8 dB of gain when hot. The supply current barely changes, because the bias mirrors set it.
These misses gate nothing, since 1.08 V is outside the specification. The row
crossings:two_stage:vdd_1v08 in signoff/pending gives the re-sized design's figures.
