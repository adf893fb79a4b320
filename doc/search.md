# Least-area search

`make size` sizes two_stage for the least layout box that meets every binding row at every
corner. Optuna's TPE sampler proposes the design variables of the two_stage model, the model
sizes the devices from the gm/ID tables, and ngspice judges the result with the benches that
signoff also runs. The design kept is laid out, and its measured bounding box decides.

## Design variables

The search works on the model's own variables (see doc/model-fidelity.md), with the pair fixed
to NMOS, the only pair the op bench and the layout script draw.

| variable | range | step |
|---|---|---|
| ibias_ua | 4 to 16 uA | 0.5 |
| ratio_tail (M5/M8 fingers) | 1 to 6 | 1 |
| ratio_second (M7/M8 fingers) | 4 to 16 | 1 |
| cc_pf | 0.3 to 1.2 pF | 0.01 |
| rz_gm6 (Rz x gm6 at tt_27) | 1 to 12 | 0.1 |
| gm_id, pair / mirror / second / bias | 10-20 / 6-14 / 8-18 / 6-14 S/A | 0.1 |
| l_um, pair / mirror / second / bias | 1-5 / 0.5-3 / 0.3-1.5 / 1-5 um | 0.01 |
| finger_um, each group | 1 to 8 um | 0.5 |

A first run over wider ranges (L of M6 down to 0.13 um, gm/ID of the pair from 8 S/A) spent
most of its trials on designs with 50 to 55 dB of gain, so the ranges were cut to those above.
Each still holds the hand sizing.

## How a trial is judged

Every trial goes through these steps, and the first that fails makes it infeasible with the
reason stored on the trial:

1. The model sizes the devices at tt_27 and predicts every corner. An exception of the model or
   of the lookup (a gm/ID past the table's edge, say) ends the trial here.
2. The Routh check (`cutline.stability.check.sizing`) runs at every corner. Unstable or
   undecided at any corner ends the trial, and nothing is simulated.
3. The model's worst corner of each binding row is compared with the row's limit tightened by
   its guard band. Offset and area have no bench in a trial, so the model decides them (the
   offset as |systematic| + 3 sigma by Pelgrom, the area as the box estimate). Gain, UGF, phase
   margin and supply current are screened the same way, which saves the runs of designs the
   model calls short. The model is within 0.12 dB on gain, 1.2 deg on phase margin and 1 % on
   supply current of ngspice, and reads UGF 2 to 6 % low (doc/model-fidelity.md).
4. The op, supply and loop benches run at the 7 corners (21 runs, one thread each, in
   build/size/STUDY/runs/TRIAL/CORNER/BENCH/), with the trial's netlist and bias.spice swapped
   in. A run that fails, does not converge or prints no figure makes the trial infeasible.
5. The simulated worst corner of each row must meet its guarded limit, and every device but
   the bias diode must have VDS above VDSsat at every corner (op bench).

| row | judged by | limit | guard band | guarded |
|---|---|---|---|---|
| dc_gain | loop.dc_gain_db | >= 60 dB | 1 dB | 61 dB |
| ugf | loop.ugf_mhz | >= 20 MHz | 2 MHz | 22 MHz |
| phase_margin | loop.pm_deg | >= 55 deg | 3 deg | 58 deg |
| supply_current | supply.idd_ua | <= 150 uA | 10 uA | 140 uA |
| offset_3sigma | model, then 40 samples at the pick | <= 10 mV | 1 mV | 9 mV |
| area | box estimate, then the measured box | <= 3000 um2 | 300 um2 on the estimate | 2700 um2 |

Each constraint goes to Optuna as the miss divided by the row's guard band, so a miss by one
guard band reads 1 in every row. A first version divided by the limit, and a 1 dB gain miss
then read 0.017 against 0.1 for a 2 MHz UGF miss. That run found no feasible design in 300
trials, nearly all of them 0.5 to 2 dB short of gain at ff_125.

The objective is the model's box estimate of the laid-out cell (active devices, their rows and
rings, Cc and Rz), not the sum of W x L. The sampler is TPE with the spec's seed, multivariate,
with a constant liar for the trials still running and 16 start-up trials. Trials are asked and
told in batches of the spec's size (8), in trial order, so a run repeats. The runs at commits
eb345ae and 5b38592, whose differences the full search does not reach, gave the same
parameters, objective, simulated figures and constraints for all 300 trials. Two earlier runs
(commits 9d47a42 and 46aea67, which differ in the ngspice reader forgiving a singular matrix
that gmin stepping solved) agreed for trials 0 to 288 and parted at the trial where a loop run
printed "singular matrix: check node xdut.nz" before gmin stepping solved it. Both of those
judged saturation at 27 C at every corner (design review S4), so neither design was kept. A
run killed and resumed is not tested yet (search:resume).

## The pick

The three feasible trials with the least box estimate get the offset bench over 40 fixed-seed
mismatch samples at every corner (|mean| + 3 sigma must be 9 mV or less) and are laid out by
the layout script. The least measured box at or under 3000 um2 is kept, the lower trial number
on a tie. The kept design is written to build/size/STUDY/ as two_stage.spice and bias.spice,
with sizing.json holding the spec and its hash, the seed, the budget, the study name, the
variables, the simulated figures per corner, each row's worst corner and margin, and every
laid-out candidate.

## CI's smoke search

`make test` runs `make size-smoke`: the same search on the spec's ci_trials (24) into
build/size/, never adopted. Its first trial is the committed design's variables, read from
designs/two_stage/sizing.json after the same checks that adopt makes, so the model, the Routh
check, the benches, the offset samples and the layout all run on every CI pass. Without it the
24 trials are all stopped by the model and no ngspice run is made. The smoke search passes when
no design is feasible, and says so.

## The run that sized the committed design

`make size JOBS=8` at commit aa99b34 on an 8-core machine: 300 complete trials, study
two_stage-t300-5df26a7a08c5, 1176 ngspice runs in 274 s of wall time. The runs at 5b38592 and
eb345ae before it kept the same trial with the same sizes, and the files differ from theirs only
in the study named on the title line. Of the 300 trials, 4
stopped at the Routh check and 280 at the model's screen (216 on gain, 41 on UGF, 20 on phase
margin, 3 on supply current). The other 16 were simulated. Twelve of those had the tail out of
saturation at ss_125, by 1 to 22 mV, which the model does not screen, and 4 were feasible, the
first at trial 257. The 1176 runs are 336 for the trials (16 x 21) and 840 for the offset of
the three candidates (3 x 7 x 40).

| trial | box estimate | measured box | worst offset (40 samples) |
|---|---|---|---|
| 257 | 1813 um2 | 1834 um2 (70.48 x 26.02 um, kept) | 6.08 mV at ff_125 |
| 292 | 2125 um2 | 2510 um2 | met |
| 281 | 2130 um2 | 2375 um2 | met |

The estimate ran 1 to 15 % under the measured box on these three.

`make JOBS=8` on a fresh clone of commit 884a1d9 ran the whole chain (venv, tables, check-spec,
size, adopt, layout, signoff) in 371 s on 8 cores. The search kept the same trial, adopt wrote
files identical to the committed ones (git status showed no change under designs/), and the
sign-off ended SIGNOFF PASS.

The kept design against the hand sizing it replaces, each row at its worst corner. The
schematic figures are the search's benches (designs/two_stage/sizing.json), the extracted ones
are signoff's.

| row | hand, extracted | sized, schematic | sized, extracted |
|---|---|---|---|
| dc_gain (>= 60 dB) | 61.46 dB, ff_125 | 61.19 dB, ff_125 | 61.17 dB, ff_125 |
| ugf (>= 20 MHz) | 20.95 MHz, ss_125 | 22.68 MHz, ss_125 | 22.56 MHz, ss_125 |
| phase_margin (>= 55 deg) | 57.95 deg, ff_m40 | 58.72 deg, ff_m40 | 57.54 deg, ff_m40 |
| supply_current (<= 150 uA) | 136.9 uA, ff_m40 | 106.2 uA, ff_125 | 106.4 uA, ff_m40 |
| offset_3sigma (<= 10 mV) | 5.03 mV, ff_125 | 6.08 mV, ff_125 | 6.51 mV, ff_125 |
| area (<= 3000 um2) | 2293.9 um2 | 1833.9 um2 | 1833.9 um2 |
| gain_margin (stretch, >= 10 dB) | 6.24 dB, ss_m40 | not judged | 8.47 dB, ss_m40 |

The hand figures are from `signoff run signoff/two_stage.toml --only lvs,pex,spec` on commit
098cec2, the sized ones from `signoff run signoff/two_stage.toml` on the adopted design. The
sized design is 20 % smaller and draws 22 % less current. Its gain, UGF and phase margin sit
just above the guard bands in the schematic, as a least-area design should, and extraction
takes 1.2 deg of phase margin and 0.1 MHz of UGF from them. Its offset is higher because the
pair and the mirror are smaller.

The corner crossings outside the specification (doc/crossings.md) find the sized design's
phase margin at 53.50 deg at ff_wcs_m40, a fast process with the slow passives, where the hand
sizing kept 62.02 deg. The search judges only the specified corners, and a least-area design
leaves no more margin than the guard bands give, so a crossing can take it. This is listed as
crossings:two_stage:ff_wcs_m40.

The search holds every device in saturation at the 0.6 V common mode but asks no headroom of
the tail. The adopted tail has 0.6 mV of VDS over VDSsat at ss_125 (op bench), so a lower
common mode starves it. This stays open as design:tail_headroom.

Every planted fault was caught on the sized design in that sign-off run: m6_half by dc_gain
(59.48 dB at ff_125), cc_quarter by phase_margin (7.17 deg at ff_m40), open_output_via by lvs,
short_spacing and no_guard_ring by drc. The two netlist faults are written from the adopted
netlist by scripts/fault-patches.
