# Layout of two_stage

The layout script draws a two_stage netlist on the kit's SG13_dev PCells and writes its GDS. The
block is two tie rings stacked and aligned on their right edges: a ptap ring around the NMOS
devices at the bottom and an ntap ring in one NWell around the PMOS devices above it. Cc sits over
the right end of the rings on Metal5 and TopMetal1, with a Metal4 plate on vss under the whole
cmim. A channel of Metal3 trunks, one for each net, runs down the right side and carries the pins.
Rz goes in the strip that the narrower ring leaves on the left, or in a column right of the
trunks when it does not fit there.

![two_stage](layout/two_stage.png)

The picture is build/gds/two_stage.gds drawn by src/cutline/layout/picture.py (`make
layout-report`, which writes doc/layout/NAME.png). The pictures of buf_5p and amp_lp were drawn at
commit e33fc5f, after the rings lost their tie labels and Rz its missing 10 nm, and the one of
two_stage at commit 36044cf, after its re-size. Activ is green, gate poly red, Metal1 to Metal3
blue, purple and cyan, and the hatched square on the right is Cc over its shield. In two_stage
the NMOS ring at the bottom holds the bias devices (L = 4 um) in its lower row and the input pair
in one row above them, partly under Cc. The PMOS ring holds M6 and the mirror with its dummies in
two rows. Rz is the single piece left of the NMOS ring, and its TopMetal1 link runs right to Cc's
PLUS plate.

The rings are drawn from the kit's ptap1 and ntap1 PCells, but without the sub! or well label
each PCell carries. With that label the kit's KLayout LVS extracts every ring as a tap resistor
from the rail to a bulk net of its own, which the sized netlist does not have (design review
L6). Without it both LVS runs read the rings as ties and every bulk on its rail.

## Code

The drawing is split so that the folded cascode can reuse it.

| file | holds |
|---|---|
| src/cutline/layout/plan.py | the rules and spacings, the finger patterns, the row heights and widths, and `floorplan()`, which picks the least box; plain Python, so the model calls it too |
| src/cutline/layout/parts.py | placement functions on the PCells: a row of fingers (Mos, gate_strap), a matched group in common centroid with its dummies (matched_row, dummy), a tie ring, a via stack, a MIM with its shield (mim) and a folded Rz (folded_rz) |
| src/cutline/layout/two_stage.py | two_stage's floorplan: the bias row, the pair, the PMOS row, the router to the trunks, Cc and Rz |
| src/cutline/layout/extract.py | the fingers and nets of a GDS, extracted with KLayout, shared by measure.py and check.py |
| src/cutline/layout/measure.py | area split and matched centroids read back from a GDS (`make layout-report`) |
| src/cutline/layout/check.py | the layout rule script, `cutline check-layout` (`make check-layout`) |
| src/cutline/layout/klayout_lvs.py | the kit's KLayout LVS, `cutline klayout-lvs` (`make klayout-lvs`) |

tests/test_layout_parts.py draws each placement function on a small case
(tests/cases/layout/parts_case.py) and runs the kit's KLayout deck on it, front end and back end
as signoff runs them. The nine clean cases stand side by side, 20 um apart, in one flat cell, so
the deck runs once and each case's test takes the items inside its own x range. Every case is
clean, and a planted case with a 0.1 um Activ gap is caught by Act.b.

## Matched devices

The input pair and the mirror are each drawn as a matched group: two devices A and B of equal w,
l and ng, one finger at each end of a diffusion and pairs of fingers around a shared drain in
between, so eight fingers read A B B A A B B A. A dummy finger in its own diffusion stands at
each end of every row, its gate and both strips on the rail (vss for the pair, vdd for the
mirror). LVS drops such a dummy, so the netlist carries no dummies (design review DR15).

| group | pattern | used by |
|---|---|---|
| even ng, one row | A B B A A B B A (2 ng fingers) | the mirror of two_stage and amp_lp, the pair when one row gives the smaller box |
| even ng, two rows | A B B A over B A A B (ng fingers a row) | the pair of two_stage |
| odd ng | A B B, then A A B B ... B one finger pitch further on | the mirror of buf_5p (ng 3) |

For an odd ng no single diffusion can balance the two devices, because the one left over is
always a B. We split the row after its first three fingers and leave a gap of l + 80 nm, so the
rest sits one finger pitch further on and its extra A balances it. The pair's strips are tail
(sources), mir (A) and n1 (B); the mirror's are vdd, mir and n1, and every mir strip also drops
to the gate strap as the diode.

The bias devices form one ratioed group in one diffusion each, with M8 at its centre and M5 and
M7 split about it (M7 M5 M8 M5 M7, a part left out when its half has no finger). When the group
is wider than the row it is split across rows at a finger.

The centroids below are read from the GDS by measure.py, which extracts each finger with KLayout
and weighs it by its gate area. A is M1 (gate on inn) and M3 (the diode), B is M2 and M4. Run:
`make layout-report` for each block at commit 354d45e.

| block | pair A (x, y) | pair B (x, y) | mirror A (x, y) | mirror B (x, y) |
|---|---|---|---|---|
| two_stage | 43.870, 6.200 um | 43.870, 6.200 um | 20.180, 18.370 um | 20.180, 18.370 um |
| buf_5p | 15.010, 10.740 um | 15.010, 10.740 um | 10.045, 20.815 um | 10.045, 20.815 um |
| amp_lp | 18.660, 10.300 um | 18.660, 10.300 um | 15.100, 20.095 um | 15.100, 20.095 um |

Before this layout the pair of buf_5p and amp_lp (ng 2, drawn A A B B) had its centroids 5.52 um
and 10.26 um apart, and the mirror 0.53 um and 8.14 um apart; two_stage's were already matched.
Every device of a group is the same distance from the NWell edge on average, since the group is
symmetric about its centroid.

## Floorplan

`floorplan()` tries every row width from the widest group up to the sum of all widths, in 0.25
um steps, and for each it packs the bias group and the PMOS row and tries the pair in one row or
two, either beside a bias row or in a band of its own. Beside a bias row the pair takes the
row's right end, and the bias row's tracks climb to Metal3 in the 1.4 um gap between them, cross
the pair, and turn to Metal4 at the channel to cross the trunks. For each choice it places Cc
over the rings' right end and tries Rz folded into 1, 3, 5 and more pieces (each piece at least 5
um long with its heads), lying along x or y, in the strip or the column. A fold adds two contact
heads in series, so a further fold must save 3 % of the box. The least box wins.

Cc's Metal5 plate is on out, and over a Metal4 plate it adds capacitance to vss on out. By the
kit's extraction rules (67.225 aF/um2 and 49.517 aF/um of edge) two_stage's 19.4 um plate gives
29.1 fF. The tracks under the shield gain capacitance to vss too, at 78.7 aF/um for a 0.26 um
Metal2 track. The model adds both to out, n1 and mir (`wiring_f` in src/cutline/models/two_stage.py,
from the track lengths that `Plan.shielded()` counts). The extraction's capacitance to vss on
each net, before and after, and the model's figure (`signoff extract` of each block at commits
b8dde64 and 354d45e, Magic with rc parasitics):

| block | out to vss: before, after, model | n1 to vss: before, after, model's added part | mir to vss: before, after, model's added part | whole out, before and after | whole n1, before and after |
|---|---|---|---|---|---|
| two_stage | 6.5, 31.7, 32.2 fF | 3.5, 8.2, 4.1 fF | 1.2, 2.7, 4.1 fF | 30.7, 58.6 fF | 32.3, 39.1 fF |
| buf_5p | 7.8, 43.4, 46.0 fF | 2.9, 4.3, 3.7 fF | 1.3, 3.6, 3.7 fF | 27.3, 63.5 fF | 21.6, 23.8 fF |
| amp_lp | 5.8, 16.0, 14.7 fF | 2.3, 3.6, 1.0 fF | 1.2, 1.7, 1.0 fF | 23.2, 33.2 fF | 24.3, 29.1 fF |

The plate's load is 1.6 % of two_stage's 2 pF load and 3.2 % of amp_lp's 0.5 pF. The whole
capacitance of out includes its coupling to every other net, Cc's own plates aside.

## Layout checks

`make check-layout SPEC=...` runs `cutline check-layout build/gds/CELL.gds --cell CELL`. It reads
the GDS with the klayout module, extracts every MOS finger and the nets named by the port labels,
and checks the following.

| check | rule | miss reads, for example |
|---|---|---|
| guard ring closed | every nmos finger lies inside a hole of a ptap ring, every pmos finger inside a hole of an ntap ring (tie Activ is Activ that no poly crosses; NWell tells the two apart) | guard ring (ptap) around the nmos finger at x=0.600, y=0.500 (gate on vss) open at x=4.855, y=3.890 |
| ring width | at least the kit's least tie width, 0.78 um (ptap1_minLW and ntap1_minLW in the kit's sg13g2_tech.json) | guard ring (ptap) 0.770 um wide at x=11.585, y=0.000, under the kit's 0.780 um |
| ring tied | the ring's diffusion net carries the vss label (ptap) or vdd (ntap) | guard ring (ptap) at x=-2.280, y=-4.280 reaches no labelled port, not vss |
| centroids | the gate centroids of the pair (gates on inn and inp) and of the mirror (gated by the pair's drain) less than one 10 nm grid step apart in x and in y | pair centroids: ... apart 10 nm in x and 0 nm in y, one grid step (10 nm) or more |
| dummies | the finger next to each end of every row of the pair and of the mirror has its gate, source and drain on the rail, its gate within 1.5 um of the row's end gate (edge to edge) | no dummy at the left end of the pair's row at y=0.500 (x=2.200): no finger beside it |

The pair and the mirror are found by their nets, as measure.py finds them, and nothing is read
from the layout script's plan. A GDS that does not read, a missing cell or a missing inp or inn
label ends the run with exit code 2; a miss gives exit code 1 and one line each. The examples
in the table come from tests/test_check_layout.py, which draws fourteen small cores with the
klayout module (a pair and a mirror in their rings) and plants one miss in each.

On the three committed blocks every check passes (`make layout-checks` in CI at commit 6dee64b, and
again at commit 36044cf after two_stage was sized again): the pair's and the mirror's centroids
0 nm apart, a dummy at every row end with 1.18 um between the gates, both rings closed and tied.

## KLayout LVS

`make klayout-lvs SPEC=...` runs the kit's run_lvs.py on build/gds/CELL.gds. The kit's reader
does not map the sized netlist's X instances of the kit's models to devices, so `cutline
klayout-lvs` first writes the netlist in the form the kit's xschem symbols use for LVS (M, R
with $SUB and $[rppd], C, with the same values) into build/klayout-lvs/CELL/. The kit's script
exits 0 when the netlists differ and prints "Status PASS" when KLayout itself fails, so the
target passes only on the kit's line "Congratulations! Netlists match." and fails on anything
else, listing the devices and nets the comparison left unmatched.

The first run on two_stage did not match, for two reasons that signoff's LVS (Magic and netgen)
had passed. The rings' sub! and well labels made the kit extract them as tap resistors (above),
and Rz was drawn 26.16 um long for 26.17 um, because the folded pieces were rounded down to the
grid; netgen accepted the 0.04 %, the kit compares l exactly. Rz's pieces now sum to the
netlist's length (design review L5). After both changes the kit's LVS (`make layout-checks` in
CI at commit 6dee64b) and signoff's LVS (`signoff run` of each block at commit 345b52c) match on
all three blocks, so
no pending row records a disagreement.

Each block's sign-off plants both checks' faults beside the five it had. The guard ring left out
(no_guard_ring) must make `make check-layout` print "miss: no guard ring", and the output via
left open (open_output_via) must make `make klayout-lvs` print "netlists differ". At commit
345b52c `signoff run` of two_stage, buf_5p and amp_lp caught all seven faults of each block and
ended SIGNOFF PASS, with every row's figure equal to the run at commit 354d45e below.

| fault | caught by | two_stage | buf_5p | amp_lp |
|---|---|---|---|---|
| cc_quarter | spec:phase_margin | 9.87 deg at ff_m40_1v32 | 17.41 deg at ff_m40_1v32 | 27.89 deg at fs_bcs_125 |
| m6_half | spec:dc_gain | 58.38 dB at ss_125_1v08 | 58.76 dB at ss_125_1v08 | 64.26 dB at ss_125_1v08 |
| short_spacing | drc (M3.b) | 4 items | 4 items | 4 items |
| open_output_via | lvs | out lacks Cc's bottom plate | the same | the same |
| no_guard_ring | drc (LU.b) | 10 items | 7 items | 7 items |
| no_guard_ring_check_layout | `make check-layout` | "miss: no guard ring" | the same | the same |
| open_output_via_klayout | `make klayout-lvs` | "netlists differ" | the same | the same |

After its re-size two_stage's m6_half is caught by spec:dc_gain_ends (58.50 dB at ss_125_1v08),
cc_quarter by spec:phase_margin (8.71 deg at ff_m40_1v32), short_spacing by drc M3.b (4 items) and
no_guard_ring by drc LU.b (8 items), and the others as above (signoff run at commit 36044cf, 7 of
7 caught).

## Area

The box of each block at its committed sizing, before (the single layout script at commit
b8dde64) and after (commit 354d45e), read from the GDS by measure.py. Activ is split into the
devices' and the tie rings'. Rings is the area each tie ring encloses, the ring included. Empty is
the box less the devices' Activ grown by 0.3 um, the MIM, the Rz body and the tie Activ. The
ratio counts the devices' Activ only.

| block | box | Activ (devices, ties) | gate | MIM | Rz body | rings | empty | box / (devices' Activ + MIM) |
|---|---|---|---|---|---|---|---|---|
| two_stage before | 63.29 x 27.99 = 1771 um2 | 472, 201 um2 | 357 um2 | 331 um2 | 26 um2 | 991 um2 | 660 um2 | 2.20 |
| two_stage after | 58.89 x 23.26 = 1370 um2 | 509, 198 um2 | 378 um2 | 331 um2 | 26 um2 | 1049 um2 | 443 um2 | 1.63 |
| two_stage re-sized (commit 36044cf) | 55.74 x 35.93 = 2003 um2 | 941, 319 um2 | 676 um2 | 664 um2 | 11 um2 | 1710 um2 | 441 um2 | 1.25 |
| buf_5p before | 58.66 x 29.30 = 1719 um2 | 306, 158 um2 | 222 um2 | 504 um2 | 56 um2 | 683 um2 | 631 um2 | 2.12 |
| buf_5p after | 44.59 x 25.52 = 1138 um2 | 330, 170 um2 | 235 um2 | 504 um2 | 56 um2 | 742 um2 | 360 um2 | 1.36 |
| amp_lp before | 78.16 x 26.04 = 2035 um2 | 286, 228 um2 | 237 um2 | 125 um2 | 218 um2 | 885 um2 | 1087 um2 | 4.95 |
| amp_lp after | 70.81 x 24.65 = 1745 um2 | 328, 257 um2 | 274 um2 | 125 um2 | 218 um2 | 1017 um2 | 764 um2 | 3.85 |

The gate area grows by the dummies: two_stage as sized from nothing had four pair dummies and two
mirror dummies (32.6 um2 of gate on a rail). Sized again for its gain at the top of the input
range (doc/search.md, "The committed design"), its pair of 8 fingers a side fits one row with two
dummies (24.7 um2 of dummy gate in all), M6 fills the upper PMOS row with 76 fingers, and Rz
(11.47 um) stands as one piece along y in the strip left of the NMOS ring. n1 takes that piece's
upper head there, because its Metal2 riser to the ring's top bar would otherwise cross nz's via
stack. MIM over Activ is counted in both terms of the ratio, so the ratio
can fall under what a side-by-side layout could reach.

![buf_5p](layout/buf_5p.png)

buf_5p's pair (ng 2) takes one row A B B A in a band of its own above the bias row, because the
bias row with the pair beside it would be at least 10.7 um wider than the PMOS row. Rz (56 um) stands in a column right of the
trunks in three pieces along y, because Cc (23.7 um) covers nearly the whole ring width.

![amp_lp](layout/amp_lp.png)

amp_lp is set by its long devices (l 3.7 to 5 um) and its 218 um Rz, which lies in 11 pieces in
the column. Its box is 1745 um2, inside the 1600 to 1870 um2 that arithmetic on its parts gave
before this layout.

## Sign-off

Every row was re-simulated on the extracted netlist of the new floorplan. After: `signoff run`
of each block at commit 354d45e (signoff/two_stage.toml, and the files signoff-files writes for
buf_5p and amp_lp), which ended SIGNOFF PASS for all three with every planted fault caught (5 of
5 each). Before: `signoff run --only lvs,pex,spec` on the same designs laid out by the layout
script of commit b8dde64. Each figure is the worst over the 35 corners, with its corner.

| row | two_stage before | two_stage after | buf_5p before | buf_5p after | amp_lp before | amp_lp after |
|---|---|---|---|---|---|---|
| area | 1771 um2 | 1370 um2 | 1719 um2 | 1138 um2 | 2035 um2 | 1745 um2 |
| dc_gain | 60.59 dB, ss_125_1v08 | 60.58 dB | 60.75 dB, ff_125_1v08 | 60.75 dB | 66.72 dB, ff_125_1v08 | 66.72 dB |
| ugf | 21.73 MHz, ss_125_1v08 | 21.68 MHz | 11.36 MHz, ss_125_1v08 | 11.33 MHz | 4.686 MHz, ss_125_1v08 | 4.661 MHz |
| phase_margin | 58.67 deg, ff_m40_1v32 | 57.68 deg | 64.34 deg, ff_wcs_m40 | 64.13 deg | 61.91 deg, ff_125_1v08 | 61.54 deg |
| gain_margin | 11.88 dB, ff_wcs_m40 | 11.93 dB | 13.59 dB, ff_wcs_m40 | 13.68 dB | 14.70 dB, ff_wcs_m40 | 14.91 dB |
| offset_3sigma | 3.32 mV, ff_125 | 2.87 mV | 6.00 mV, ff_125 | 5.65 mV | 5.36 mV, ff_125 | 5.49 mV |
| headroom | 61.13 mV, ss_125_1v08 | 61.03 mV | 57.01 mV, ss_125_1v08 | 57.00 mV | 55.73 mV, ss_125_1v08 | 55.73 mV |
| slew_rate (stretch) | 17.47 V/us, ss_m40_1v08 | 17.56 V/us, ss_125_1v08 | 7.322 V/us, ss_m40_1v32 | 7.271 V/us | 3.457 V/us, ss_125_1v08 | 3.519 V/us |

The after column's corner is the before column's unless it is named. two_stage loses 1.0 deg
of phase margin at its worst corner, most likely to the plate's 25 fF on out (not run apart),
and every row keeps its margin. The offset changed by 0.13 to 0.45 mV, which we did not trace.
The stretch rows psrr_1k and noise_1m stay missed where they were (signoff/pending).

## Box estimate

The model's box estimate calls `floorplan()` on the sizing, so the search ranks by the box the
layout script will draw. tests/test_model_two_stage.py lays out the three committed blocks and
three sizings from tests/cases/vars/ and holds each estimate within 10 % of the drawn box. At
commit 354d45e the estimate ran 0.1 % to 1.3 % under on those six, because the PCells' pSD and
NWell reach a little past the outline the plan counts. `make box-check` does the same on ten
sizings drawn evenly over the search's space with seed 29, and found them within 1.4 %
(doc/search.md).
