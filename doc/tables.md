# Device tables

The sizing tool reads the kit's transistors through tables that it builds itself with ngspice.
`make tables` (or `cutline tables --jobs N`) sweeps sg13_lv_nmos and sg13_lv_pmos and writes one
table per device, process and temperature into build/tables/, plus the Pelgrom coefficients in
build/tables/mismatch.json and the finger geometry of the overlaps and junctions in
build/tables/geometry.json (doc/model-fidelity.md). Nothing of it is committed, because the tables are rebuilt from the
kit on every machine.

## What is swept

| axis | values |
|---|---|
| device | sg13_lv_nmos, sg13_lv_pmos |
| process | tt, ss, ff, sf, fs (sections mos_tt and so on of cornerMOSlv.lib) |
| temperature | -40, 27, 125 C |
| L | 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.5, 2, 3, 5, 8 um |
| VGS | 0 to 1.4 V in 10 mV steps (141 points) |
| VDS | 0.1 to 1.4 V in 0.1 V steps (14 points) |
| VSB | 0, 0.2, 0.4, 0.6 V |
| width | one finger of 5 um |

For the PMOS every voltage is applied with the opposite sign, and the tables and the lookup
speak of magnitudes (VSG, VSD, VBS). One deck covers one (device, process, temperature, L): four
nested DC sweeps, VGS inside VDS, one per VSB. That is 7,896 points a deck and 360 decks in all.
At every point the deck saves the PSP operating-point values ids, gm, gds, gmb, the charge
matrix cgg, cgs, cgd, cdd, cdg, cds, cbg, cbd and cbs (each -dQi/dVj, the rest follows from rows
and columns summing to zero), cgsol and cgdol (the overlaps), cjd and cjs (the junctions of the
one finger), vth, vdss, sid and sfl of the device instance. The table file
(build/tables/DEVICE_PROCESS_TEMP.npz, for example sg13_lv_nmos_ss_m40.npz) holds them as arrays
over (L, VSB, VDS, VGS) with a JSON header that names the ngspice version, the kit's CHANGELOG
heading with a hash of its MOS model files, the grid and the hash of the 12 decks.

Each deck runs in its own folder under build/tables/runs/ with a copy of the kit's .spiceinit,
PDK=ihp-sg13g2 and one thread. Runs are spread over `JOBS` workers and a line is printed as each
table is written. `cutline tables` compares each table's header with the one its decks would
write today and runs only the tables that differ, so a second `make tables` runs nothing.

VGS and VDS run to 1.4 V, although the nominal supply is 1.2 V, so that a corner at 1.32 V
(1.2 V plus 10 %, tests/cases/specs/corner_1v32.yaml) is still looked up inside the grid, and
`cutline size` refuses a corner past 1.4 V before its first trial. A test looks up both devices at
ff_125 with VGS and VDS at 1.32 V and expects a `RangeError` at 1.45 V.

## Build time

| run | decks | wall time |
|---|---|---|
| `make tables JOBS=2`, clean clone at commit d1645fa | 360 sweeps, 2 mismatch and 9 passive decks | 62 s |
| `make tables JOBS=8`, same clone, build/tables removed | 371 | 27.5 s |
| `make tables JOBS=2` again, nothing changed | 0 | 0.21 s |
| `make tables JOBS=6` on this machine (8 cores), 2026-12-23, after the sweep was widened to 1.4 V | 360 sweeps (mismatch and passives were current) | 26.6 s |
| `make tables JOBS=6` again, nothing changed | 0 | 0.19 s |

The first three rows were measured on the earlier grid, which stopped at 1.2 V (5,808 points a
deck).

The machine has 8 cores. Each ngspice run is held to one thread: ngspice 45 starts two OpenMP
threads by default, and they spin while they wait, so eight runs at once took 2.8 s of wall time
where one run alone took 0.3 s. Every .spiceinit copy the project makes now ends in
`set num_threads=1`, and the same eight runs take 0.5 s.

## Lookup

`cutline.tables.lookup.Tables` loads a table once and answers `at(device, process, temp_c, l_um,
vds, vsb, gm_id=...)` or `at(..., id_w=...)`. At each grid node around the requested L, VDS and
VSB it inverts the VGS sweep on gm/ID (or on ID/W), then interpolates the nodes linearly in
log L, VDS and VSB. Positive quantities are interpolated in log scale, and the intrinsic
charges as fractions of Cgg (each grows about as L squared, and in linear scale the hand
sizing's 4 um pair, between the 3 and 5 um tables, read its Cgb 43 % low).

| returned | unit |
|---|---|
| id_w | A/m (the same number as uA/um) |
| gm_gds, gmb_gm | |
| cgg_id, cgs_id, cgd_id, cdd_id, cdg_id, cds_id, cbg_id, cbd_id, cbs_id, cgsol_id, cgdol_id, cjd_id, cjs_id | F/A |
| ft_hz | Hz, gm / (2 pi Cgg) |
| vgs, vdsat, vth | V |
| sid_id, sfl_id | A^2/Hz per A of drain current, thermal and flicker at 1 Hz |

On the gm/ID side a node accepts values from the top of the VGS sweep up to the weak-inversion
peak (`gm_id_range` gives the range, for example 0.96 to 31.5 S/A for the NMOS at L 1 um, tt_27,
VDS 0.6 V and VSB 0, and 22.9 S/A at the top for ff_125). Anything outside the swept L, VDS,
VSB, VGS or gm/ID range raises `RangeError`; there is no extrapolation. Temperature and process must be swept values. A
missing or unreadable table, a stale header and a device or process that the kit lacks raise
`TableError` naming the file or the name.

Deep under threshold, at currents of a few fA, some PSP values come out zero or negative (gm,
Cgg or the noise densities; up to VGS 0.20 V for the PMOS at ss_m40 and VDS 1.4 V). Each VGS curve is used
only above its last such point.

## Checks

The tests compare the lookup with a direct ngspice `.op` of a 20 um device drawn as four
fingers, at VGS 0.473 V (between two swept points), VDS 0.6 V and VSB 0.2 V, tt_27. The lookup is
given the gm/ID that the `.op` printed. The test (test_lookup_against_direct_op in
tests/test_tables.py) holds each figure within 2 % and prints the errors under `pytest -s`; the
figures below are from that comparison on the tables of the clean-clone build above (commit
d1645fa; the build at d09f1e6, before the capacitances were added, gave the same figures).

| device, L | gm/ID (S/A) | ID/W error | gm/gds error | Cgg/ID error |
|---|---|---|---|---|
| sg13_lv_nmos, 1 um (swept) | 8.46 | +0.02 % | -0.01 % | -0.02 % |
| sg13_lv_nmos, 1.2 um (between 1 and 1.5) | 8.30 | -0.10 % | -0.00 % | -0.05 % |
| sg13_lv_pmos, 1 um | 15.06 | +0.04 % | +0.00 % | -0.05 % |
| sg13_lv_pmos, 1.2 um | 14.92 | -0.08 % | -0.12 % | -0.07 % |

Between the two shortest lengths the error grows. In one probe run of the same comparison at
L 0.15 um (VGS 0.4 V, VDS 0.6 V, VSB 0) the NMOS ID/W came out 2.0 % low and Cgg/ID 1.1 % low,
because the short-channel effects change fast there.

The intrinsic gain at gm/ID 15 S/A and VDS 0.6 V from the tables, beside the figures of the
architecture's model section (4 um devices, ngspice 45):

| gm/gds | L 0.5 | 1 | 2 | 3 | 5 | L 2, ss_125 | L 2, tt_m40 |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos, tables | 26 | 33 | 41 | 46 | 54 | 35 | 44 |
| sg13_lv_nmos, plan | 26 | 33 | 41 | 46 | 53 | 35 | 44 |
| sg13_lv_pmos, tables | 118 | 197 | 315 | 412 | 575 | 430 | 263 |
| sg13_lv_pmos, plan | 118 | 198 | 316 | 413 | 577 | 431 | 264 |

## Mismatch

Pelgrom coefficients come from one deck per device on the kit's mos_tt_mismatch section at 27 C,
seed 1. It holds 500 drawn devices of each of four sizes (W/L 1/0.5, 2/1, 4/2 and 8/4 um) beside
one nominal device of each (mm_ok=0). Every device is read at VDS 0.6 V and two gate voltages
(0.5 V and 1.0 V). With ln(ID/ID0) = dbeta/beta - (gm/ID) dVT at each gate voltage, the two
readings give each device's threshold and current-factor shift. The coefficients are those of a
pair, sigma of the difference = A / sqrt(W L).

| device | A_VT (mV um) | from the kit card, sqrt(2) x delvto_mm | A_beta (% um) | from factuo_mm alone |
|---|---|---|---|---|
| sg13_lv_nmos | 5.61 | 5.52 | 0.864 | 0.707 |
| sg13_lv_pmos | 3.18 | 3.11 | 0.688 | 0.467 |

The per-size A_VT stays within 3 % of the fit for both devices, so the threshold spread scales as
Pelgrom says. A_beta is above the factuo card because the kit also draws W and L with a fixed
spread of 4 nm and 2 nm, which does not scale with area. For the NMOS at 1/0.5 um the three
card terms (factuo, dW/W and dL/L) add up to 0.91 % um against the 0.86 % um measured. The test
holds A_VT within 10 % of the card figure.

## Passives

build/tables/passives.json holds rppd (w = 1 um, b = 0) and cap_cmim (square) at each of the
typ, wcs and bcs sections and at -40, 27 and 125 C, from one deck each: the resistance of two
lengths (10 and 20 um) and the capacitance of two squares (10 and 22 um, at 1 MHz). From these
the models take R = r_end + r_square l / w and C = c_area A + c_edge P at any size. At typ and
27 C, r_square is 256.9 ohm and r_end 70.0 ohm, so 20 um gives 5.21 kohm, and c_area is
1.5 fF/um2 with c_edge 0.04 fF/um, so 22 um gives 0.730 pF, the kit values in
doc/two_stage-hand.md. A test runs a 15 um rppd and a 15 um cmim directly at wcs 125 C and bcs
-40 C and holds the table within 0.5 % of them.

## Plots

The plots are written by `make table-plots` (`cutline tables --plots build/tables/plots`) from
the lookup. The copies in doc/tables/ are the files that this target wrote from the 1.4 V tables
at commit c5b529d. Each shows tt, VDS 0.6 V and VSB 0 at -40, 27 and 125 C for L 0.13, 0.5, 2
and 8 um.

![sg13_lv_nmos](tables/sg13_lv_nmos.png)

![sg13_lv_pmos](tables/sg13_lv_pmos.png)
