# Least-area search

`make size` sizes two_stage for the least layout box that meets every binding row at every
corner. Optuna's TPE sampler proposes the design variables of the two_stage model, the model
sizes the devices from the gm/ID tables, and ngspice judges the result with the benches that
signoff also runs. The design kept is laid out, and its measured bounding box decides.

## Design variables

The search works on the model's own variables (see doc/model-fidelity.md), with the pair fixed
to NMOS, the only pair the op bench and the layout script draw. Three groups of ranges are drawn
from the spec, so a buffer for 5 pF and an amplifier of 30 uA each get a space of their own.

| variable | range | step | default spec |
|---|---|---|---|
| ibias_ua | B/48 to B/6, never under 0.5 uA, where B is the supply-current limit less its guard band | 1, 2 or 5 x 10^k, 80 steps or more | 3 to 23.2 uA, 0.2 |
| ratio_tail (M5/M8 fingers) | 1 to 6 | 1 | |
| ratio_second (M7/M8 fingers) | 4 to 16 | 1 | |
| cc_pf | 0.15 to 0.6 times the load | as ibias_ua | 0.3 to 1.2 pF, 0.01 |
| rz_gm6 (Rz x gm6 at tt_27) | 1 to 12 | 0.1 | |
| gm_id, pair / mirror / second / bias | 10-20 / 6-14 / 8-18 / 6-14 S/A | 0.1 | |
| l_um, pair / mirror / second / bias | from 1 / 0.5 / 0.3 / 1 um to 5 / 3 / 1.5 / 5 um times k, at most 8 um | 0.01 | k = 1 |
| finger_um, each group | 1 to 8 um | 0.5 | |

The top of the bias range spends the whole guarded budget at the least mirror ratios (1 + 1 + 4
times the bias current). The length factor is k = 10^((G - 61)/40) for a guarded gain row of G
dB above 61 dB, since each of the two gain stages gains about in proportion to L, and it is 1 for
the default. A 67 dB row (66 dB and 1 dB of guard band) gets k = 1.41, so the second stage may
reach 2.11 um where the old fixed cap of 1.5 um stopped it.

A first run over wider fixed ranges (L of M6 down to 0.13 um, gm/ID of the pair from 8 S/A)
spent most of its trials on designs with 50 to 55 dB of gain, so the gm/ID and lower length
limits were cut to those above. Each still holds the hand sizing.

## Before the first trial

`cutline size` checks the spec before it opens a study, and refuses it with a line for each
problem:

* every corner must have its tables, at a supply no higher than the sweep's 1.4 V;
* the supply-current budget must leave a bias current of 0.5 uA at the least ratios;
* the model sizes and predicts 38 designs of the space, six at its edges (least current,
  longest, fastest, steadiest, quietest, smallest) and 32 drawn from the spec's seed, and the
  best worst-corner figure of every binding row over them must meet the row's guarded limit.

The probe takes about 6 s on 8 jobs. It is a necessary condition only, because each row's best
may come from a different design, but it turns a search of many minutes into a refusal that
names the row. For the default spec it prints

```
size: the model's best over 38 designs of the space: dc_gain 66.28 (>= 61), ugf 70.89 (>= 22), phase_margin 105.7 (>= 58), supply_current 18.81 (<= 140), offset_3sigma 1.728 (<= 9), area 669.3 (<= 2700)
```

and a 90 dB gain row is refused with "dc_gain: the model's best over 38 designs of the space is
66.28 ... which misses 91". The reader itself refuses a guard band that leaves no room under a
max row (10 uA on a 10 uA row), a nominal supply that no corner runs at, and a common mode or
slew step at or over any corner's supply.

## How a trial is judged

Every trial goes through these steps. The first miss is the trial's reason, and every miss of
the step that stopped it is kept beside it:

1. The model sizes the devices at the design corner (tt, 27 C, the nominal supply) and predicts
   every corner at that corner's own supply, load and common mode. An exception of the model or
   of the lookup (a gm/ID past the table's edge, or a starved device whose VDS falls under the
   tables' 0.1 V) ends the trial here.
2. The Routh check (`cutline.stability.check.sizing`) runs at every corner. Unstable or
   undecided at any corner ends the trial, and nothing is simulated.
3. The model's worst corner of each binding row is compared with the row's limit tightened by
   its guard band. Offset and area have no bench in a trial, so the model decides them (the
   offset as |systematic| + 3 sigma by Pelgrom, the area as the box estimate). Gain, UGF, phase
   margin and supply current are screened the same way, which saves the runs of designs the
   model calls short. The model is within 0.12 dB on gain, 1.2 deg on phase margin and 1 % on
   supply current of ngspice, and reads UGF 2 to 6 % low (doc/model-fidelity.md).
4. The op, supply and loop benches run at the spec's corners (21 runs for 7 corners, one thread
   each, in build/size/STUDY/runs/TRIAL/CORNER/BENCH/), with the trial's netlist and bias.spice
   and the study's conditions.spice swapped in, and each corner's sections, temperature and
   supply written into the deck. A run that fails, does not converge or prints no figure makes
   the trial infeasible.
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

The model step of a batch runs in forked workers, one for each job, which share the tables
already loaded. It takes about 0.6 s a trial on one core, so a batch of 8 costs as much as one
trial. Each worker returns the trial with its sizing, prediction and misses, and the batch is
told in trial order, so the run repeats as before.

## When no design is feasible

`cutline size` exits 1 and prints what stopped the trials, each row or step with the number of
trials it stopped, and the trial closest to feasible (the least sum of misses, each in guard
bands of its row) with every miss. This is the 300-trial run of the default spec described
below:

```
stopped 300 trials: ugf 254, phase_margin 159, dc_gain 155, supply_current 14, area 9, routh 7, offset_3sigma 5
closest trial 273 (misses summed 0.855 guard bands):
  dc_gain 60.53 by the model (ff_125) misses 61 (limit 60, guard band 1)
  ugf 21.24 by the model (ss_125) misses 22 (limit 20, guard band 2)
```

## The pick

The three feasible trials with the least box estimate get the offset bench over 40 fixed-seed
mismatch samples at every corner (|mean| + 3 sigma must be 9 mV or less) and are laid out by
the layout script. The least measured box at or under 3000 um2 is kept, the lower trial number
on a tie. The kept design is written to build/size/STUDY/ as two_stage.spice and bias.spice,
beside the conditions.spice that the study wrote from the spec, with sizing.json holding the
spec's path and the hash of the spec as read (equal for the same spec in YAML and TOML), the
seed, the budget, the study name, the space, the variables, the simulated figures per corner,
each row's worst corner and margin, and every laid-out candidate. `make adopt` copies the four
files after checking their hashes, the margins and that conditions.spice is what the spec
writes.

## CI's smoke search

`make test` runs `make size-smoke`: the same search on the spec's ci_trials (24) into
build/size/, never adopted. Its first trial is the committed design's variables, read from
designs/two_stage/sizing.json after the same checks that adopt makes, so the model, the Routh
check, the benches, the offset samples and the layout all run on every CI pass. Without it the
24 trials are all stopped by the model and no ngspice run is made. The smoke search passes when
no design is feasible, and says so.

## The run that sized the committed design

The search was run again after the spec's conditions, each corner's supply and the ranges
drawn from the spec came in, because the benches, the model and the spec's hash changed the
study's name. At 300 trials (seed 1, the code of commit c5b529d run with `cutline size
specs/two_stage.yaml --jobs 8`) it found no feasible design, as shown above: the model stopped
every trial and no ngspice run was made (design review S7). The budget in the spec is now 1000
trials.

`make size JOBS=8` at commit c5b529d on an 8-core machine: 1000 complete trials, study
two_stage-t1000-162896c71a6d, 2625 ngspice runs in 416 s of wall time (417 s for the whole
command). An earlier run of the same code with `--trials 1000` into another folder gave the
same trials and kept the same design. Of the 1000 trials, 7 stopped at the Routh check and 908
at the model's screen (first misses: 389 on UGF, 328 on gain, 189 on phase margin, 2 on supply
current). The other 85 were simulated. Eighteen of those had a device out of saturation and 15
missed phase margin, and 52 were feasible, the first at trial 456. The 2625 runs are 1785 for
the trials (85 x 21) and 840 for the offset of the three candidates (3 x 7 x 40).

| trial | box estimate | measured box | worst offset (40 samples) |
|---|---|---|---|
| 983 | 1459 um2 | 1849 um2 (68.19 x 27.12 um, kept) | 4.08 mV at tt_125 |
| 913 | 1457 um2 | 2027 um2 | met |
| 998 | 1506 um2 | 2019 um2 | met |

`make JOBS=8` on a fresh clone of commit 211fdfd, whose tables a CI run had built, ran
check-spec, size, adopt, layout and signoff in 437 s. It kept trial 983, adopt wrote files
identical to the committed ones (git status showed no change) and the sign-off ended SIGNOFF
PASS.

The estimate ran 21 to 28 % under the measured box on these three (search:box_estimate). The
kept design draws a bias current of 17 uA at the least mirror ratios (1 and 4), has Cc 0.62 pF
and Rz x gm6 of 8.8, and its pair is 16.76 um / 3.1 um at gm/ID 16.

The kept design against the one it replaces (commit ec36167), each row at its worst corner.
The schematic figures are the search's benches (designs/two_stage/sizing.json), the extracted
ones are from `signoff run signoff/two_stage.toml` on the adopted design, which ended SIGNOFF
PASS.

| row | replaced, extracted | sized, schematic | sized, extracted |
|---|---|---|---|
| dc_gain (>= 60 dB) | 61.17 dB, ff_125 | 61.26 dB, ff_125 | 61.24 dB, ff_125 |
| ugf (>= 20 MHz) | 22.56 MHz, ss_125 | 24.13 MHz, ss_125 | 24.11 MHz, ss_125 |
| phase_margin (>= 55 deg) | 57.54 deg, ff_m40 | 60.55 deg, ff_m40 | 59.00 deg, ff_m40 |
| supply_current (<= 150 uA) | 106.4 uA, ff_m40 | 104.9 uA, ff_m40 | 104.8 uA, ff_m40 |
| offset_3sigma (<= 10 mV) | 6.51 mV, ff_125 | 4.08 mV, tt_125 | 4.40 mV, ff_125 |
| area (<= 3000 um2) | 1833.9 um2 | 1849.3 um2 | 1849.3 um2 |
| gain_margin (stretch, >= 10 dB) | 8.47 dB, ss_m40 | not judged | 7.87 dB, ss_m40 |

Extraction took 1.55 deg of phase margin from the schematic, inside its 3 deg guard band, and
less than 0.1 dB and 0.1 MHz from gain and UGF. Every planted fault was caught in that sign-off:
m6_half by dc_gain (59.12 dB at ss_125), cc_quarter by phase_margin (3.27 deg at ff_m40),
open_output_via by lvs, short_spacing by drc (M3.b) and no_guard_ring by drc (LU.b). The two
netlist faults are written from the adopted netlist by scripts/fault-patches.

The search holds every device in saturation at the common mode but asks no headroom, so the
op bench leaves 5.3 mV at ss_125 (design:tail_headroom), and it does not judge the crossings
outside the specification, where the extracted phase margin is 53.90 deg at ff_wcs_m40
(doc/crossings.md).

## Two specs of the project's own

The client's several chips need blocks other than the default, so we wrote two specifications a
group could order, in tests/cases/specs/, and sized them with the same command a user would run.
Neither file touches the code. Both keep the default's seven corners, 0.6 V common mode and
0.5 V to 0.7 V slew step.

| spec | load | dc_gain | ugf | phase_margin | supply_current | offset_3sigma | area |
|---|---|---|---|---|---|---|---|
| buf_5p.yaml, a buffer for a heavy load | 5 pF | >= 60 dB | >= 10 MHz | >= 60 deg | <= 200 uA | <= 10 mV | <= 4500 um2 |
| amp_lp.yaml, a low-power amplifier for integrators | 0.5 pF | >= 66 dB | >= 3 MHz | >= 60 deg | <= 30 uA | <= 10 mV | <= 3000 um2 |

Both were run as `cutline size tests/cases/specs/NAME.yaml --jobs 8 --out build/size` on the
code of commit c5b529d, one after the other on the 8-core machine, with 1000 trials each.

| | buf_5p | amp_lp |
|---|---|---|
| study | buf_5p-t1000-c432bb1be9fb | amp_lp-t1000-3cddf96bf586 |
| wall time | 689 s | 463 s |
| ngspice runs | 11214 | 5040 |
| trials simulated | 494 | 200 |
| feasible trials | 417, the first at trial 103 | 49, the first at trial 750 |
| stopped by the model (first miss) | 297 gain, 99 UGF, 98 phase margin, 10 supply current, 2 Routh | 631 gain, 89 phase margin, 41 offset, 29 UGF, 10 Routh |
| kept trial | 997 | 970 |
| bias current, ratios, Cc | 6.4 uA, 2 and 11, 0.86 pF | 1.14 uA, 1 and 7, 0.234 pF |
| dc_gain, worst corner | 61.29 dB at ff_125 | 67.74 dB at ff_125 |
| ugf, worst corner | 11.77 MHz at ss_125 | 3.92 MHz at ss_125 |
| phase_margin, worst corner | 72.15 deg at ff_m40 | 65.13 deg at ff_125 |
| supply_current, worst corner | 93.1 uA at ff_m40 | 10.6 uA at ff_m40 |
| offset_3sigma (40 samples), worst corner | 5.98 mV at ff_125 | 6.98 mV at ss_125 |
| least saturation margin (op bench) | 15.0 mV at ss_125 | 21.3 mV at ss_125 |
| box estimate, measured box | 1692 um2, 1882 um2 (61.24 x 30.73 um) | 1039 um2, 1718 um2 (61.94 x 27.74 um) |

The figures are schematic, from each study's sizing.json, every one at the spec's own load and
common mode and each corner's supply. The 5 pF buffer needs little more area than the default,
because its 10 MHz UGF lets Cc stay at 0.86 pF. The low-power amplifier reaches 66 dB with a
pair of L 6.32 um and a second stage of 1.03 um, both past the default's caps of 5 um and 1.5 um,
which the 67 dB guarded row lengthened. Its long Rz (143 um of rppd for gm6 of a few uA) is why
the box estimate ran 40 % under the measured box. Neither block is adopted, laid out for sign-off
or signed off yet, because the cell is still named two_stage everywhere (spec:own_specs and
spec:cell_name in signoff/pending).
