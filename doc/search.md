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
| ibias_ua | B/32, never under 0.5 uA, to B/4, where B is the supply-current limit less its guard band | 1, 2 or 5 x 10^k, 80 steps or more | 4.4 to 35 uA, 0.2 |
| ratio_tail (M5/M8 fingers) | 1 to 6 | 1 | |
| ratio_second (M7/M8 fingers) | 2 to 16 | 1 | |
| cc_pf | 0.15 to 0.6 times the load | as ibias_ua | 0.3 to 1.2 pF, 0.01 |
| rz_gm6 (Rz x gm6 at tt_27) | 1 to 20 | 0.1 | |
| gm_id, pair / mirror / second / bias | 10-20 / 6-22 / 8-22 / 6-20 S/A | 0.1 | |
| l_um, pair / mirror / second / bias | from 1 / 0.5 / 0.3 / 1 um to 5 / 3 / 1.5 / 5 um times k, at most 8 um | 0.01 | k = 1 |
| finger_um, each group | 4 to 8 um | 0.5 | |

The top of the bias range spends the whole guarded budget at the least mirror ratios (1 + 1 + 2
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
* the model sizes and predicts 39 designs of the space at all 35 judged corners, seven at its
  edges (least current, longest, fastest, steadiest, quietest, smallest, most headroom) and 32
  drawn from the spec's seed, and the best worst-corner figure of every binding row and of the
  headroom and gain margin over them must meet its guarded limit, the model read as it is.

The probe is a necessary condition only, because each row's best
may come from a different design, but it turns a search of many minutes into a refusal that
names the row. For the default spec it prints

```
size: the model's best over 39 designs of the space: dc_gain 66.28 (>= 61), ugf 78.3 (>= 22), phase_margin 82.43 (>= 58), supply_current 18.73 (<= 140), offset_3sigma 1.147 (<= 9), area 749.7 (<= 2700), headroom 117.8 (>= 55), gain_margin 21.28 (>= 11)
```

and a 90 dB gain row is refused with "dc_gain: the model's best over 39 designs of the space is
66.28 ... which misses 91". The reader itself refuses a guard band that leaves no room under a
max row (10 uA on a 10 uA row), a nominal supply that no corner runs at, and a common mode or
slew step at or over any corner's supply.

## How a trial is judged

The spec's search.centre holds the design centre: the headroom and gain margin that every trial
must keep, their guard bands, and the crossings, the corners outside the specification's seven
at which the same rules are judged. check-spec never reads it, so the locked limits stay as they
are (design review DR20). The judged corners are the spec's seven and its 28 crossings: ss with
the bcs passives and ff with the wcs passives at -40 and 125 C, sf and fs with typ, wcs and bcs
passives at -40 and 125 C, and tt, ss and ff at 1.08 V and 1.32 V at -40 and 125 C.

Every trial goes through these steps. The first miss is the trial's reason, and every miss of
the step that stopped it is kept beside it:

1. The model sizes the devices at the design corner (tt, 27 C, the nominal supply) and predicts
   the spec's corners at each corner's own supply, load and common mode. An exception of the
   model or of the lookup (a gm/ID past the table's edge, or a starved device whose VDS falls
   under the tables' 0.1 V) ends the trial here.
2. The Routh check (`cutline.stability.check.sizing`) runs at every corner with the verdict
   band of doc/stability.md. Unstable, marginal (a root within 0.01 |p| of the imaginary axis)
   or undecided at any corner ends the trial, and nothing is simulated. The searches named
   below ran with the plain sign test, before the band.
3. The model's worst corner of each rule is compared with its limit tightened by its guard band:
   the binding rows, the headroom (VDS - VDSsat of M1 to M7 at the common mode and at both ends
   of the slew step) and the gain margin. Offset and area have no bench in a trial, so the model
   decides them (the offset as |systematic| + 3 sigma by Pelgrom, the area as the box estimate).
   The others are screened the same way, which saves the runs of designs the model calls short.
   Every trial that the model sized and the Routh check passed is predicted at the crossings
   too, whatever it missed at the spec's corners, and screened there with the crossings' guard
   bands. Wherever the search reads the model's UGF, phase margin, gain margin or DC gain, it
   adds the offset it has learned from the benches so far (section "The model against the
   loop bench").
4. The op, supply and loop benches run at the spec's seven corners and at the eight crossings
   named in search.centre.simulated (45 runs, one thread each, in
   build/size/STUDY/runs/TRIAL/CORNER/BENCH/), with the trial's netlist and bias.spice and the
   study's conditions.spice swapped in, and each corner's sections, temperature and supply
   written into the deck. The op bench holds three copies of the buffer, with the input at the
   common mode and at each end of the slew step, and prints each device's VDS - VDSsat at each.
   A run that fails, does not converge or prints no figure makes the trial infeasible, and so
   does a loop run that prints no gain margin.
5. The worst of each rule over the judged corners must meet its guarded limit, each corner with
   its own guard band: a simulated corner by its bench, a crossing that was not simulated by the
   model. A trial whose only miss is at a crossing is infeasible.

| rule | judged by | limit | guard band, spec corners | guard band, crossings |
|---|---|---|---|---|
| dc_gain | loop.dc_gain_db | >= 60 dB | 1 dB | 0.5 dB |
| ugf | loop.ugf_mhz | >= 20 MHz | 2 MHz | 1 MHz |
| phase_margin | loop.pm_deg | >= 55 deg | 3 deg | 2.5 deg |
| supply_current | supply.idd_ua | <= 150 uA | 10 uA | 5 uA |
| offset_3sigma | model, then 40 samples at the pick | <= 10 mV | 1 mV | not judged |
| area | box estimate, then the measured box | <= 3000 um2 | 300 um2 on the estimate | |
| headroom (centre) | op.m{k}_room_{cm,lo,hi}_mv, least | >= 50 mV | 5 mV | 5 mV |
| gain_margin (centre) | loop.gm_db | >= 10 dB | 1 dB | 1 dB |

The crossings are outside the specification, so their guard bands are narrower; each is still
larger than the row's loss from schematic to extracted netlist at the last sign-off (section
"Guard bands against extraction" below). The offset row names its seven corners in the locked
limits and is not judged at the crossings.

Which crossings the benches run in every trial was decided by measurement. Twenty feasible
trials of an earlier 1000-trial study under the design centre (its spec had the 0.5 V step and
the narrower gm/ID ranges; probe scripts not committed) were simulated at all 35 corners, and
the crossings where any of them had its worst figure of a rule were kept: ss_125_1v08 and
ff_125_1v08 (gain), ss_125_1v08 (UGF), ff_wcs_m40, fs_wcs_m40, ff_m40_1v08 and ff_m40_1v32
(phase margin), ff_wcs_m40 (gain margin) and ff_m40_1v32 (supply current). tt_125_1v08 and
ss_m40_1v08 were kept beside them; what we kept of that measurement does not say which figure
put them there. On the kept design, simulated at all
35 corners at the pick and extracted at all 35 by the sign-off (doc/crossings.md), every rule's
worst corner is one of these eight or the spec's seven: gain, UGF and headroom at ss_125_1v08,
phase margin at ff_wcs_m40, gain margin at fs_wcs_m40, supply current at ff_m40_1v32. The other
20 crossings are judged by the model in each trial and simulated for the three candidates.

## The slew step and the headroom

The slew step (slew_step_v) is a bench condition, not a limit, so the spec may place it where the
topology can hold it. It is the input range that the design centre's headroom holds; the slew
bench itself steps its output across slew_output_v (doc/benches.md). At 0.5 V the NMOS pair's tail has VDS = 0.5 V - VGS1, and over the search's space no
design keeps 50 mV of tail headroom at ss_m40 (design review DR17); the design it replaces gave
-58 mV there. The step now starts at the common mode, 0.6 V. At its top the pair and the mirror
share the headroom with the supply: at 0.8 V and 1.08 V the model found no design leaving M1 and
M2 their 50 mV, so the top is 0.75 V. The check before the trials probes a "most headroom"
design (highest gm/ID of every group, longest tail) beside the others, and a spec whose step no
probe holds is refused with the device, corner and input voltage
(tests/test_conditions.py).

The mirror, second-stage and bias gm/ID ranges reach 22, 22 and 20 S/A, because a low VSG3 and
VDSsat5 are what leave room at the step's top at 1.08 V. Fingers start at 4 um: the tables are
of 5 um fingers, and on a design with 2.5 um pair fingers the model put the tail's headroom 10
to 12 mV above the op bench's at every judged corner (the narrow finger's higher threshold raises
VGS1); with 5 um fingers the same design agreed within 0.5 mV. These figures come from a probe
run during the design-centre work that simulated one searched design at all 35 judged corners, as drawn and
with every finger at 5 um; its script is not committed.

Each constraint goes to Optuna as the miss divided by the row's guard band, so a miss by one
guard band reads 1 in every row. A rule that lacks a figure at some corner (an operating point
the model could not solve, a run that printed none) reads 10 more than its worst figure's miss:
at 1, as it first was, amp_lp's search settled among designs such as trial 549 of study
amp_lp-t3000-60c70b0f649b, whose headroom was -142 mV at ss_125 but unsolved at ss_m40_1v08, so
that the rule read as a miss of one guard band. A first version divided by the limit, and a 1 dB gain miss
then read 0.017 against 0.1 for a 2 MHz UGF miss. That run found no feasible design in 300
trials, nearly all of them 0.5 to 2 dB short of gain at ff_125.

The objective is the model's box estimate of the laid-out cell, not the sum of W x L. Since
commit dda9f2d the estimate is the box of the floorplan the layout script draws (doc/layout.md),
computed by the same code; before it, a routing factor on the device footprints ran 21 to 45 %
under the drawn box. buf_5p and amp_lp were sized with that older estimate, so the
box_estimate_um2 in their sizing.json is the older one. The committed two_stage was adopted
with the new estimate (1996 um2 against 2002 um2 drawn), and a search from nothing with it gives
another design ("Sized from nothing"). The sampler is TPE with the spec's seed, multivariate,
with a constant liar for the trials still running and 16 start-up trials. Trials are asked and
told in batches of the spec's size (8), in trial order, so a run repeats. The runs at commits
eb345ae and 5b38592, whose differences the full search does not reach, gave the same
parameters, objective, simulated figures and constraints for all 300 trials. Two earlier runs
(commits 9d47a42 and 46aea67, which differ in the ngspice reader forgiving a singular matrix
that gmin stepping solved) agreed for trials 0 to 288 and parted at the trial where a loop run
printed "singular matrix: check node xdut.nz" before gmin stepping solved it. Both of those
judged saturation at 27 C at every corner (design review S4), so neither design was kept. A
run killed and resumed asks what an uninterrupted one does (the next section).

The model step of a batch runs in forked workers, one for each job, which share the tables
already loaded. It takes about 0.6 s a trial on one core, so a batch of 8 costs as much as one
trial. Each worker returns the trial with its sizing, prediction and misses, and the batch is
told in trial order, so the run repeats as before.

## Stopping, resuming and several workers

The study lives in an Optuna storage: SQLite in build/size/STUDY/study.db unless
`cutline size SPEC --storage URL` names another. A search stopped by a kill, a crash or Ctrl-C
is started again with the same command and goes on where it stopped:

- A trial that the stopped run left RUNNING becomes FAIL and its parameters are asked again,
  with the model offsets it was asked with and its "simulated at every judged corner" mark. The
  trials asked again form a batch of their own, so the batches that follow begin at the same
  trial counts as in a run that was not stopped.
- The sampler of each batch is TPE seeded by the spec's seed, the worker and the number of
  complete trials, so a batch asks the same parameters whether the run went on or was stopped
  and started again. The model offsets are means rounded once (math.fsum), so they do not hang
  on the order in which the trials were told.
- The budget counts COMPLETE trials. The start design is asked once, by worker 0, and a trial
  with the same parameters is never asked for it again.
- sizing.json lists the trials asked again (asked_again) and the workers that told complete
  trials, and says `"repeatable": false` when there was more than one.

tests/test_search_resume.py runs a search whose trials are scored by a formula in place of the
model and ngspice (tests/search_stub.py, 20 trials in batches of 8), kills its process in the
first and in the second batch, starts it again, and compares it with a run that was not
stopped: 20 complete trials, the 8 running ones failed and asked again once each, the start
design complete once, and the same parameters and values in the same order.

Several machines run one study through PostgreSQL: `cutline size SPEC --storage
postgresql://USER@HOST:PORT/DB --worker K` on each machine, K = 0, 1, ..., and then `cutline
size SPEC --storage URL` on one machine, which finds the budget complete and picks, lays out
and writes the design as a single run does. Worker K seeds its sampler with the spec's seed plus
K. A worker asks while the study holds fewer complete, running and waiting trials than the
budget; when two workers ask at once, a trial asked past the budget is told FAIL without being
run, so the count of complete trials is exact. At start, worker K fails and asks again only the
trials that worker K left running: it is one process at a time, so those have no live worker,
while another worker's running trials may still be in hand. A trial is asked a moment before
its worker is written on it; in the default storage, which no other worker shares, a running
trial without a worker is stale, but in a storage given by URL it may be a live worker's newest
trial and is left alone (before this rule, two workers started together stopped on it in 5
of 12 runs of the test; after it, 6 of 6 passed). A worker that was stopped for good leaves its trials running until it is
started again with its number. Workers that start
together on an empty database race to create Optuna's tables; the loser tries again, up to three
times.

tests/test_search_workers.py starts a PostgreSQL server on loopback (initdb and pg_ctl in a
temporary folder, as the postgres user when run as root; .ci/run installs Debian's postgresql),
runs two stub workers on one study of 40 trials, and checks that 40 trials are complete, that no
trial ran twice, that both workers told trials and that the start design ran once. A second test
stops the server under a worker in its third batch: the worker fails with "storage ... lost",
the 16 trials told before stay complete, and the worker started again after the server ends
with 24. A URL that cannot be reached, or is not a storage URL, fails with its reason and with
the password left out (tests/test_search_resume.py).

## Model-guided search against plain Optuna

`cutline compare SPEC --trials N --seeds 1 2 3` (`make compare`) runs two searches a seed on one
spec, trial budget, batch and seed, with the same benches, corners and constraints:

- guided: the search above, Optuna's TPE over the model's design variables, with the model's
  screen and the Routh check (the verdict band) before any simulation;
- plain: the same TPE over raw sizes (total width and length of the pair, the mirror, M6 and M8,
  the mirror ratios, the bias current, Cc and Rz in kOhm; search/plain.py), no model screen and
  no Routh check, every trial simulated at every judged corner. The model is read only for the
  offset row, which has no bench in a trial in either search, and the objective is the same box
  estimate, which is geometry.

For each it reports the ngspice runs up to the end of the batch that found the first trial
feasible at every judged corner (a batch's runs go out together), the feasible fraction, the
least box estimate, and for the guided search the trials that the Routh check stopped, each
then run through the linearised .pz of the stability study at the first corner the check named,
on the trial's own netlist.

The spec is tests/cases/specs/compare_10m.yaml: the default spec's rows, corners and design
centre with a UGF of 10 MHz in place of 20 and without the crossings. Plain Optuna simulates
every judged corner of every trial, so with the 35 judged corners of the default spec each of
its trials would cost 105 runs; with the seven it costs 21. A first run on the default spec's
rows (tests/cases/specs/compare_7c.yaml, 480 trials) found no feasible design in the guided
search at seed 1: its model screen or Routh check stopped all 480 trials, 448 of them short of
UGF among their misses, and it ran no simulation; the plain search was stopped at 136 trials (0 feasible, 2,856 runs) to move
to the lower UGF, so that the guided search has designs to find within the budget.

Run: `cutline compare tests/cases/specs/compare_10m.yaml --trials 600 --seeds 1 2 3 --jobs 7` at
commit ed2f210 on this 8-core machine, 2252 s (build/compare/compare.md). The plain studies'
names hash a search/study.py with one docstring edited during the run, so they differ from what
ed2f210 gives; the code that ran is ed2f210's.

| seed | search | ngspice runs to the first all-corner feasible design | its trial | feasible fraction | least box estimate (um2) | ngspice runs in all | stopped by Routh (.pz stable / unstable / undecided) |
|---|---|---|---|---|---|---|---|
| 1 | guided | 42 | 347 | 67/600 (11.2 %) | 2201 (trial 596) | 1512 | 11 (1 / 5 / 5) |
| 1 | plain | none in 12600 | None | 0/600 (0.0 %) | none | 12600 | - |
| 2 | guided | none in 42 | None | 0/600 (0.0 %) | none | 42 | 7 (1 / 6 / 0) |
| 2 | plain | none in 12600 | None | 0/600 (0.0 %) | none | 12600 | - |
| 3 | guided | 21 | 151 | 215/600 (35.8 %) | 1446 (trial 582) | 4998 | 6 (0 / 4 / 2) |
| 3 | plain | 11256 | 530 | 7/600 (1.2 %) | 2580 (trial 530) | 12600 | - |

Ratio of ngspice runs to the first all-corner feasible design, plain over guided: 536 at seed 3
(11,256 against 21); more than 300 at seed 1, where the plain search found none in 12,600 runs
against the guided search's 42; none at seed 2, where neither found one. At seed 2 the guided
search's screen passed two trials to the benches in 600 (42 runs), and its closest trial, 519,
was 0.08 guard bands short of UGF by the model; the plain search's closest trials at seeds 1
and 2 were 0.01 and 0.27 guard bands short of UGF at ss_125. The guided search from scratch
thus depended on its seed at this budget before phase one existed (section "From nothing, on the
default rows" below).

The Routh check stopped 11, 7 and 6 trials. By the linearised .pz, 2 of those 24 were stable:
trial 23 of seed 1, marginal by the band and by .pz too (least damped pole at Re/|p| -0.0022,
inside the band, which .pz's own test of 1e-6 calls stable), and trial 14 of seed 2, marginal by
the model where .pz found Re/|p| -0.035, a miss of the model. 15 were unstable by .pz, and 7
undecided because ngspice's pole search gave up.

### From nothing, on the default rows

With phase one, the guided arm begins from nothing as `make size` does: phase one on the
model, its eight least box estimates on the benches at the judged corners (here the seven of
the spec, 168 runs), then the search from the least that passed, which is trial 0. Its runs
count the benched ones. Run: `cutline compare tests/cases/specs/compare_7c.yaml --seeds 1 2 3
--jobs 2` (240 trials an arm, the spec's) on a clone of commit 1878e57, 59 min, alongside other
runs on the 8-core machine (build/compare7c/compare.md):

| seed | search | ngspice runs to the first all-corner feasible design | its trial | feasible fraction | least box estimate (um2) | ngspice runs in all | stopped by Routh (.pz stable / unstable / undecided) | phase one |
|---|---|---|---|---|---|---|---|---|
| 1 | guided | 189 | 0 | 18/240 (7.5 %) | 1800 (trial 0) | 588 | 6 (0 / 4 / 2) | 671 trials, 25 met every rule, 6 of 8 benched passed, trial 534 |
| 1 | plain | none in 5040 | None | 0/240 (0.0 %) | none | 5040 | - | - |
| 2 | guided | 189 | 0 | 20/240 (8.3 %) | 1804 (trial 184) | 630 | 5 (1 / 3 / 1) | 767 trials, 25 met every rule, 8 of 8 benched passed, trial 466 |
| 2 | plain | none in 5040 | None | 0/240 (0.0 %) | none | 5040 | - | - |
| 3 | guided | 189 | 0 | 7/240 (2.9 %) | 1255 (trial 220) | 315 | 5 (0 / 4 / 1) | 655 trials, 24 met every rule, 8 of 8 benched passed, trial 265 |
| 3 | plain | 5040 | 238 | 1/240 (0.4 %) | 2328 (trial 238) | 5040 | - | - |

Ratio of ngspice runs to the first all-corner feasible design, plain over guided: 26.7 at seed 3
(5040 against 189), and more than 26.7 at seeds 1 and 2, where the plain search found none in
5040 runs against the guided search's 189. The guided arm found its first feasible design at
every seed, where the same rows found none in 480 trials before phase one existed.

## The model against the loop bench

The search's second run under the design centre (study two_stage-t2000-f12f0fab67fe, below)
simulated 97 trials at the 15 corners each trial runs. The model was run again on the same 97
sizings (a probe script, not committed) and each figure compared with its bench, bench minus
model:

| figure | mean, range over the corners | least and greatest single trial |
|---|---|---|
| DC gain | +0.05 dB at -40 C to +0.26 dB at ff_125 | -0.03 to +0.39 dB |
| UGF | +1.7 to +2.0 MHz at 125 C, +3.5 at tt_27, +5.0 to +7.9 MHz at -40 C | +1.33 to +9.69 MHz |
| phase margin | +0.9 to +1.2 deg at 125 C, -1.3 at ff_m40, -5.2 at ss_m40, -5.9 and -6.0 at ff_wcs_m40 and fs_wcs_m40 | -8.21 to +1.80 deg |
| gain margin | -2.9 to -3.4 dB at every corner | -3.97 to -2.07 dB |
| supply current | -0.35 to +0.16 uA | -1.09 to +0.61 uA |

The model read the loop's crossover low, most at -40 C, so it placed the crossover too far from
the second pole and read phase and gain margin high. DC gain and current agreed, so the error
was in the model's high-frequency part. Found element by element (doc/model-fidelity.md, "The
loop at -40 C, element by element"), it lay in the overlaps and drain junctions of every
multi-finger device, which the model took from the tables' single 5 um finger (1.2 to 1.4 and
1.6 to 1.8 times ngspice's), and in the input pair's charge to the body, which the model read as
charge to its source although the tail moves and the body does not. With both mended the
committed design reads UGF within 0.8 % and phase margin within 1.3 deg of the loop bench at the
seven corners, and the learned offsets at -40 C of a 2000-trial study fell from +4.9 MHz,
-1.1 deg and -3.3 dB to +0.01 MHz, -0.48 deg and -0.04 dB
(studies two_stage-t2000-e01920c28dfb and two_stage-t2000-4ed48dca0692, seed 1, begun at the
committed design).

The paragraphs below tell how the search has lived with the error so far. The error was not the
same for every block: on specs/amp_lp.yaml (0.5 pF, a few uA) the first 23
simulated trials had the loop bench within 0.1 MHz of the model's UGF and 0.4 to 1.6 deg over its
phase margin, with gain margin 1.6 to 2.7 dB under it. So the search learns the offsets as it
goes. Every simulated trial stores the model's own UGF, phase margin, gain margin and DC gain at
each corner the benches ran, and before each batch the search takes bench minus model over all
trials told: a corner's own mean once it holds 4 figures, else the mean of its temperature band
(-40 C and under, up to 27 C, above), else none (`learned_offsets` in cutline.search.study).
Wherever the search then reads one of these figures from the model (the screen, the crossings no
bench runs), it adds that offset; sizing.json keeps the offsets as the last batch read them. The
benches judge every simulated corner by their own figures, with no offset, and the check before
the trials reads the model as it is.

The two_stage re-size below ran before this, with one offset at every corner (-5 deg of phase
margin, -3 dB of gain margin, +1.5 MHz of UGF), chosen from the table above.

Without the offsets, the first two runs found nothing. In the first (study
two_stage-t2000-970158c1b797) the screen held each rule to its guarded limit, and the
crossings were predicted only for a trial that met every rule at the seven corners: Optuna was
led to designs just short of a rule at a spec corner, whose misses summed less than those of
designs that met the seven corners and then missed at a crossing. Three trials of 2000 were
simulated (135 runs). In the second the crossings were predicted for every trial and the screen
held a benched corner to the bare limit: 97 trials were simulated (4365 runs) and every one
missed phase margin at ff_wcs_m40 (47.5 to 56.7 deg against 57.5) or gain margin at fs_wcs_m40
(7.8 to 10.6 dB against 11), which the model had read 5 to 8 deg and 3 dB higher.

## Where the search begins

`make size` begins from nothing. It runs in two phases, and `cutline size` prints both.

Phase one is Optuna on the model alone, over the same space, with no ngspice run. Each trial is
sized, given the Routh check and judged by every rule at the spec's corners; only a trial that
meets every rule there is predicted at the 28 crossings as well, because the crossings cost four
times as much as the seven corners. Optuna minimises the summed misses, each in guard bands of
its rule. A failed Routh check, a model that could not size or solve, and crossings left
unpredicted each add 10 guard bands. A trial that meets every rule at every judged corner scores
its box estimate over 10^6 um2, less one, so it sorts under every trial that misses. Phase margin
and gain margin are held past their guarded limits by the spec's search.phase_one.hold (0.5 deg
and 0.1 dB by default), which is about the mean error of the mended model at -40 C (section "The
model against the loop bench"). Phase one stops when search.phase_one.feasible designs (24) meet
every rule or after search.phase_one.trials (4000).

The sampler is TPE for the first 32 trials, the seven directed probes of the check before the
trials among them, and then CMA-ES from the best of those, 16 trials a generation. TPE alone
came close too slowly: three seeds of 430 trials each (with the holds then at 2 deg and 1 dB)
had no design that met every rule at the spec's corners, most of them a fraction of a dB short of
gain at ff_125 or a few MHz short of UGF at ss_125. Other settings were tried at seeds 1 to 3 in
runs of 400 to 600 trials (64 TPE trials, populations of 12 and 24, CMA-ES without the margin for
stepped variables, separable CMA-ES, a starting sigma of 0.1); the soonest design that met every
rule came at trial 424 (64 TPE trials, 16 a generation, seed 1) and 452 (12 a generation, seed
2), and most found none. The choice rests on those few runs. These trial runs were made while the code of this change was written and are not kept. In
the three runs from nothing below, the first design meeting every rule by the model came at
trial 424, 816 and 651 of phase one (seeds 1, 2 and 3), and every rule at the spec's corners was
first met at trial 384, 387 and 265.

The benches then run phase one's eight least box estimates at every judged corner (8 x 35 x 3 =
840 runs), judged by every rule without the hold. Phase two, the simulated search of the
sections above, begins from the least of those that passed: it is trial 0, simulated at all 35
corners. When none passes, or phase one found no design, `cutline size` stops with exit 1 and
names the closest design with each miss, and writes the text to no_start.txt in phase one's
folder. Holding the model's phase margin further out does not help (design review DR26). Before
the mend of the model, the loop bench read 5.9 deg under the model at ff_wcs_m40 on average and
8.2 deg at worst, and the committed design sat 1.07 deg past its guarded limit. A hold that kept
out every start failing on the bench would also have kept out the committed design.

Phase one has a study of its own, build/size/CELL-p1-tTRIALS-HASH/, and stores its pick beside
it in pick.json: the trial, its variables, the eight benched with their misses, and the ngspice
runs. Phase two's study name carries the pick (its hash covers the variables, and the name ends
in p1tN for trial N), so a resumed `make size` and `make adopt` read pick.json to find the study.
A run stopped in phase one resumes it, and a run stopped after the pick skips phase one. `make
adopt` without a pick stops and says so.

`make size START=FILE` (or `cutline size --start FILE`) begins from a given design instead, a
sizing.json or a file of design variables such as tests/cases/vars/, and phase one is skipped.
`START=none` is the default, from nothing. `SEED=N` (`--seed N`) replaces the spec's seed, and the
study names follow, since they hash the spec as read. The design begun from is part of phase
two's name, so `make adopt` must be given the same START and SEED.

Before this, the default spec needed a start from outside. The third run of the design centre
(study two_stage-t2000-9ae0efac3bfb, stopped by us at 672 trials) had simulated nothing: Optuna
had settled on designs of 11 to 13 MHz of UGF at ss_125 that met every other rule. The design
centre re-size began from tests/cases/vars/two_stage_centre.yaml, which a model-only search
outside the project's code had found. Phase one is that search, built into the tool.

The search's code was split at this change into rules.py (the rules and how a worst corner is
found), space.py (the design variables), screen.py (the model step and its learned offsets),
judge.py (a batch on the benches), study.py (the Optuna loop and its storage), pick.py (the
candidates and what `make size` writes) and phase_one.py. Every study name hashes these files,
so the names of earlier studies in this document are not what the code gives now.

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

`make test` runs `make phase-one`, phase one alone on the default spec for a fixed count of
model trials (no benches), which fails when no trial meets every rule by the model (design
review DR27). It runs up to 2000 trials and stops at the first design that meets every rule,
not the 400 of the plan. Since the box estimate became the layout's own floorplan (commit
dda9f2d), at the spec's seed (3) the first such design comes at trial 1617 of study
two_stage-p1-t4000-9b5d0a3e09b6, and at seeds 1 and 2 at 679 and 783 (`cutline phase-one
--stop 1 --seed N` at commit 08d406d); with the older estimate they came at 651, 424 and 816.
The step asks the same trials as the first ones of `make size`'s phase one. Then it runs `make size-smoke`: the same search on the spec's ci_trials (24) into
build/size/, never adopted. Its first trial is the committed design's variables, read from
designs/two_stage/sizing.json after the same checks that adopt makes, and it is simulated at all
35 judged corners whatever the model says, so the model, the Routh check, the benches, the
offset samples and the layout all run on every CI pass. The smoke search fails when trial 0 is
infeasible under the search's rules, naming each miss (design review DR18), and when trial 0 is
not laid out and kept among the candidates; it passes when no other trial is feasible.

## The committed design

The design sized from nothing (below) met every rule of the search, but with its input at the
top of the slew step, 0.75 V, at 1.08 V and 125 C its loop gain read 58.08 dB on the schematic
(loop_ends, doc/benches.md). The tail rises with the input under n1, so M2's VDS falls from
0.38 V to 0.25 V, and the output follows the input, so M6 (L = 0.4 um) keeps only 0.33 V. The
search judges the gain with the input at vcm_v only (search:dc_gain_ends), so the variables were
chosen again from grids of the model's variables, each sizing run through the loop bench at both
ends and the rows' benches on the schematic at all 35 corners, and given to the search as its
start.

| variable | sized from nothing | committed |
|---|---|---|
| bias current, ratio_tail, ratio_second | 11.6 uA, 1, 5 | 12.2 uA, 2, 6 |
| gm/ID of pair, mirror, second stage, bias | 20.0, 20.4, 20.3, 9.6 | 20.0, 22.0, 24.0, 9.6 |
| L of pair, mirror, second stage, bias | 1.74, 0.73, 0.4, 4.0 um | 2.0, 0.73, 0.4, 4.0 um |
| Cc, Rz x gm6 | 0.50 pF, 8.0 | 1.00 pF, 5.3 |

The mirror's higher gm/ID lowers VSG3, so n1 sits higher above the tail, and the second stage's
raises gm6/gds6 at the same length. The wider M6 loads n1, and the higher currents keep the second
pole above the crossover. A longer M6 alone reached 59.60 dB at L = 0.6 um with 46.8 deg of phase
margin. The second stage's gm/ID of 24 is above the top of the search's range (22), so a search
from nothing cannot reach this design.

`cutline size specs/two_stage.yaml --start tests/cases/vars/two_stage_ends.yaml --trials 1`
simulated trial 0 at all 35 judged corners, where it met every rule of the search, and kept it
(study two_stage-t1-9b60d5aa252c, 490 ngspice runs in 38 s on 6 jobs). `cutline adopt` with the
same start and trials copied it. Its box is 55.73 x 35.93 um = 2002.6 um2, against 1370 um2 for
the design sized from nothing. The sign-off at commit 36044cf (`make signoff`, extracted, 35
corners) ended SIGNOFF PASS with the seven faults caught, m6_half now by dc_gain_ends (the gain
at the common mode keeps 61 dB with M6 halved). Each row at its worst corner:

| row | worst, extracted | where |
|---|---|---|
| dc_gain (>= 60 dB) | 62.77 dB | ff_125_1v08 |
| dc_gain_ends (>= 60 dB) | 60.69 dB | ff_125_1v08 |
| ugf (>= 20 MHz) | 21.88 MHz | ss_125_1v08 |
| phase_margin (>= 55 deg) | 57.34 deg | ff_125_1v08 |
| supply_current (<= 150 uA) | 114.4 uA | ff_m40_1v32 |
| offset_3sigma (<= 10 mV) | 3.23 mV | ff_125 |
| area (<= 3000 um2) | 2002.6 um2 | layout box |
| gain_margin (>= 10 dB) | 11.39 dB | ff_wcs_m40 |
| headroom (>= 50 mV) | 68.6 mV | ss_125_1v08 |
| psrr_1k (stretch, >= 60 dB) | 70.20 dB | ss_m40_1v08 |
| slew_rate (stretch, >= 10 V/us) | 16.09 V/us | ss_125 |
| noise_1m (stretch, <= 30 nV/rtHz) | 24.61 nV/rtHz | ss_125_1v32 |

## Sized from nothing

`make size SEED=N JOBS=2` ran from nothing at seeds 1, 2 and 3 at the same time on the 8-core
machine, on a clone of commit 1878e57 (the code of this change), with no committed design and no
START. Each phase one stopped at 24 designs that met every rule by the model; all eight benched
at seeds 2 and 3 passed at every judged corner, and seven of eight at seed 1 (trial 851 had
51.99 mV of headroom at ss_125_1v08 against 55 mV). Phase two's trial 0, the pick, met every
rule at all 35 corners, so each run's first feasible design came after the 840 runs of the
benched eight and the 105 of trial 0.

| seed | phase one: trials, first meeting every rule, pick (box estimate) | phase two: kept trial, box estimate, measured box | candidates' measured boxes (trial 0 included) | ngspice runs, wall time |
|---|---|---|---|---|
| 1 | 903, trial 424, trial 813 (2021 um2) | 1835, 1764 um2, 2127 um2 | 2156, 2127, 2317, 2530 um2 | 9100, 66 min |
| 2 | 991, trial 816, trial 836 (2354 um2) | 1239, 2129 um2, 2131 um2 | 2195, 2131, 2152, 2638 um2 | 8380, 66 min |
| 3 | 839, trial 651, trial 692 (1893 um2) | 1451, 1582 um2, 1771 um2 | 1992, 1771, 2059, 2233 um2 | 12880, 74 min |

The least measured box is seed 3's trial 1451 of study two_stage-t2000-cd240e4282b0-p1t692: 63.29 x
27.99 um = 1771 um2, against 2799 um2 for the design it replaces. Its bias current is 11.6 uA at
ratios 1 and 5, Cc is 0.50 pF and Rz x gm6 is 8.0. The spec's seed is therefore 3. This design was
committed until its re-size above, and it misses dc_gain_ends. `make adopt`, `make layout` and
`signoff run signoff/two_stage.toml` on it ended SIGNOFF PASS at all 35 corners with the five
faults caught: m6_half by dc_gain (58.36 dB at ss_125_1v08), cc_quarter by phase_margin (10.21 deg
at ff_m40_1v32), open_output_via by lvs, short_spacing by drc (M3.b) and no_guard_ring by drc
(LU.b). `make JOBS=6` on a fresh clone of commit 2bc9365, the commit that holds this design and
seed, repeated the search trial for trial: phase one picked trial 692 of
two_stage-p1-t4000-ff0b9d6578a4, phase two kept trial 1451 at 1771 um2 after 12880 ngspice runs
(2006 s for the search on 6 jobs), and `make adopt` left designs/ as committed.

Extracted figures at every corner and crossing of that sign-off (signoff's values.csv; the least
headroom is the op bench's, on the schematic):

| corner | DC gain (dB) | UGF (MHz) | PM (deg) | gain margin (dB) | supply (uA) | least headroom (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 63.83 | 32.42 | 66.52 | 14.84 | 83.85 | 110.37 |
| tt_m40 | 64.92 | 43.83 | 64.41 | 12.84 | 83.96 | 114.07 |
| tt_125 | 62.33 | 23.18 | 66.62 | 17.00 | 83.77 | 104.94 |
| ss_m40 | 64.87 | 44.28 | 68.75 | 12.36 | 83.05 | 75.43 |
| ss_125 | 62.25 | 21.90 | 72.25 | 16.74 | 83.09 | 65.28 |
| ff_m40 | 65.01 | 44.40 | 58.74 | 13.20 | 84.87 | 151.42 |
| ff_125 | 62.31 | 24.70 | 60.56 | 17.01 | 84.46 | 113.98 |
| ss_bcs_m40 | 64.87 | 42.08 | 60.79 | 13.68 | 83.05 | 75.43 |
| ss_bcs_125 | 62.25 | 23.66 | 61.34 | 17.38 | 83.09 | 65.28 |
| ff_wcs_m40 | 65.01 | 47.51 | 65.41 | 11.88 | 84.87 | 151.42 |
| ff_wcs_125 | 62.31 | 23.04 | 71.53 | 16.34 | 84.46 | 113.98 |
| sf_m40 | 65.16 | 43.15 | 64.64 | 12.97 | 83.50 | 95.82 |
| sf_125 | 62.45 | 22.91 | 66.77 | 17.12 | 83.43 | 86.67 |
| fs_m40 | 64.69 | 44.65 | 64.14 | 12.69 | 84.40 | 131.63 |
| fs_125 | 62.18 | 23.48 | 66.47 | 16.88 | 84.10 | 122.39 |
| sf_wcs_m40 | 65.16 | 44.93 | 67.57 | 12.27 | 83.50 | 95.82 |
| sf_wcs_125 | 62.45 | 22.15 | 72.04 | 16.66 | 83.43 | 86.67 |
| fs_wcs_m40 | 64.69 | 46.70 | 66.70 | 11.99 | 84.40 | 131.63 |
| fs_wcs_125 | 62.18 | 22.75 | 71.76 | 16.42 | 84.10 | 122.39 |
| sf_bcs_m40 | 65.16 | 42.53 | 59.94 | 13.59 | 83.50 | 95.82 |
| sf_bcs_125 | 62.45 | 23.89 | 61.13 | 17.31 | 83.43 | 86.67 |
| fs_bcs_m40 | 64.69 | 43.83 | 59.64 | 13.32 | 84.40 | 131.63 |
| fs_bcs_125 | 62.18 | 24.45 | 60.79 | 17.08 | 84.10 | 122.39 |
| tt_m40_1v08 | 63.06 | 43.00 | 64.53 | 12.85 | 83.94 | 111.07 |
| tt_125_1v08 | 60.70 | 23.00 | 66.54 | 16.96 | 83.76 | 96.53 |
| ss_m40_1v08 | 62.99 | 43.34 | 69.01 | 12.37 | 83.04 | 72.37 |
| ss_125_1v08 | 60.59 | 21.73 | 72.13 | 16.70 | 83.07 | 61.13 |
| ff_m40_1v08 | 63.19 | 43.63 | 58.82 | 13.20 | 84.85 | 148.51 |
| ff_125_1v08 | 60.74 | 24.50 | 60.51 | 16.95 | 84.45 | 110.13 |
| tt_m40_1v32 | 66.45 | 44.60 | 64.28 | 12.84 | 83.97 | 116.70 |
| tt_125_1v32 | 63.66 | 23.34 | 66.71 | 17.05 | 83.78 | 108.57 |
| ss_m40_1v32 | 66.43 | 45.17 | 68.49 | 12.35 | 83.07 | 78.11 |
| ss_125_1v32 | 63.62 | 22.05 | 72.35 | 16.77 | 83.10 | 69.00 |
| ff_m40_1v32 | 66.51 | 45.11 | 58.67 | 13.21 | 84.88 | 153.97 |
| ff_125_1v32 | 63.59 | 24.87 | 60.61 | 17.06 | 84.47 | 114.02 |

The stretch rows of that sign-off: psrr_1k 59.69 dB at ss_125_1v08 (missed, at least 60),
slew_rate 10.08 V/us at ss_125_1v08 on the follower bench of the time, whose rate was a linear
rate (17.47 V/us at ss_m40_1v08 on the slew bench that replaced it, doc/benches.md), noise_1m
35.49 nV/rtHz at ss_125_1v32 (missed, at most 30).

The search has changed since, and `make` from nothing now gives another design. `make JOBS=6` on a
fresh clone of commit 2f6abd2 ran phase one two_stage-p1-t4000-b7a1feb5baa8 for 2247 trials until
24 designs met every rule by the model. Seven of its eight least box estimates passed at every
judged corner, and trial 2033 missed the guarded headroom (54.79 mV at ss_125_1v08). Phase two kept
trial 1680 of study two_stage-t2000-fa355b98c054-p1t2233 (10.0 uA at ratios 1 and 8, Cc 0.38 pF, Rz
x gm6 18.3, gm/ID of the second stage 22), with a measured box of 1841 um2, after 6330 ngspice runs
in 2143 s on 6 jobs. Its sign-off ended SIGNOFF FAIL on dc_gain_ends, 58.525 dB at ss_125_1v08 and
under 60 dB at 3 of 35 corners, and on the fault m6_half, which that row must catch. The stretch
rows psrr_1k (59.70 dB) and noise_1m (39.32 nV/rtHz) were missed as well.

## The design before, begun from a given design

The design committed before the one sized from nothing came from `make size JOBS=8
START=tests/cases/vars/two_stage_centre.yaml` on the 8-core machine: 2000 complete trials, study two_stage-t2000-16311e8e54e1, 7335 ngspice runs
in 1043 s. Trial 0, the design begun from, met every rule at all 35 corners. Of the other 1999
trials, 7 stopped at the Routh check and 1857 at the model's screen (first misses: 600 on UGF,
557 on phase margin, 330 on gain, 158 on gain margin, 141 on headroom, 50 on supply current, 21
on area). The other 135 were simulated at the 15 corners; 102 were feasible, the first at trial
236, and the 33 others all missed UGF on the bench, where the model with its +1.5 MHz offset had
read enough. The 7335 runs are 105 for trial 0 (35 x 3), 6075 for the simulated trials
(135 x 45), 315 for the three candidates at all 35 corners and 840 for their offset (3 x 7 x 40).

| trial | box estimate | measured box | worst offset (40 samples) |
|---|---|---|---|
| 1627 | 2050 um2 | 2799 um2 (79.56 x 35.18 um, kept) | 4.28 mV at ss_125 |
| 1393 | 2030 um2 | 2828 um2 | met |
| 1653 | 2058 um2 | 2885 um2 | met |

`make adopt START=tests/cases/vars/two_stage_centre.yaml` copied it, and `signoff run
signoff/two_stage.toml` after `make layout` ended SIGNOFF PASS at all 35 corners, with every
planted fault caught: m6_half by dc_gain (58.29 dB at ss_125_1v08), cc_quarter by phase_margin
(15.84 deg at ff_m40), open_output_via by lvs, short_spacing by drc (M3.b) and no_guard_ring by
drc (LU.b). doc/crossings.md gives every corner and crossing.

The kept design draws a bias current of 13.4 uA at ratios 1 and 5, has Cc 0.66 pF and Rz x gm6
of 12.1, and its pair is 17.14 um / 1.97 um at gm/ID 19.8. Against the design it replaces, each
rule at its worst corner over all 35, extracted:

| rule | replaced (trial 983), extracted | design centre, schematic | design centre, extracted | past the guard band there |
|---|---|---|---|---|
| dc_gain (>= 60 dB) | 59.54 dB, ss_125 at 1.08 V | 60.70 dB, ss_125_1v08 | 60.68 dB, ss_125_1v08 | 0.18 dB |
| ugf (>= 20 MHz) | 23.85 MHz, ss_125 at 1.08 V | 22.57 MHz, ss_125_1v08 | 22.50 MHz, ss_125_1v08 | 0.70 MHz at ss_125 |
| phase_margin (>= 55 deg) | 53.90 deg, ff_wcs_m40 | 59.07 deg, ff_wcs_m40 | 58.03 deg, ff_wcs_m40 | 0.53 deg |
| supply_current (<= 150 uA) | 104.8 uA, ff_m40 | 97.91 uA, ff_m40_1v32 | 97.85 uA, ff_m40_1v32 | 47.15 uA |
| offset_3sigma (<= 10 mV) | 4.40 mV, ff_125 | 4.28 mV, ss_125 (\|mean\| + 3 sigma) | signoff's row: 2.76 mV at ff_m40, its values -4.90 to 2.76 mV | |
| gain_margin (>= 10 dB) | 7.87 dB, ss_m40 | 11.32 dB, fs_wcs_m40 | 11.47 dB, fs_wcs_m40 | 0.47 dB |
| headroom (>= 50 mV) | 5.3 mV, tail at ss_125 (schematic) | 60.87 mV, M2 at 0.75 V, ss_125_1v08 | 60.56 mV, the same | 5.56 mV |
| area (<= 3000 um2) | 1849.3 um2 | 2798.9 um2 | 2798.9 um2 | |

The replaced design's figures at the crossings are from the runs in doc/crossings.md (the 1.08
V runs covered the seven corners of the specification, the 1.2 V runs 16 crossings), and its
gain margin and headroom are from its sign-off and op bench; it was never run at 1.32 V or at
the 1.08 V crossings at -40 C with wcs passives.

The design centre cost 950 um2 of area (1849 to 2799 um2, 51 %), still 201 um2 under the
3000 um2 row. Most of it is in the second stage and the bias: the output devices are 134.5 um
of M6 and 42.3 um of M7 at L 4.25 um (the replaced design's M7 was shorter), the tail and bias
diode are long for headroom at low VDSsat, and Cc is larger for the phase margin at ff_wcs_m40.
These causes are read from the two netlists; no run has split the area by device.

## Guard bands against extraction

Each guard band must exceed its rule's loss from schematic to extracted netlist at the last
sign-off. The losses below are the largest over the judged corners of (schematic - extracted)
for a min rule and (extracted - schematic) for a max rule, from the sign-off of the replaced
design (seven corners; doc/crossings.md and the table of the section below), of the
design-centre design (35 corners, doc/crossings.md) and of the committed design (35 corners,
signoff run at 36044cf against its sizing.json).

| rule | loss, replaced design | loss, design centre | loss, committed design | guard band, spec corners | guard band, crossings |
|---|---|---|---|---|---|
| dc_gain | 0.02 dB | 0.02 dB | 0.02 dB (ss_125_1v08) | 1 dB | 0.5 dB |
| ugf | 0.5 MHz | 0.77 MHz (ss_m40_1v32) | 0.31 MHz (ss_bcs_125) | 2 MHz | 1 MHz |
| phase_margin | 2.18 deg | 1.29 deg (fs_m40) | 1.85 deg (fs_wcs_m40) | 3 deg | 2.5 deg |
| supply_current | 0.07 uA | none (extracted 0.04 to 0.07 uA lower) | none (0.04 to 0.07 uA lower) | 10 uA | 5 uA |
| offset_3sigma | 0.32 mV (4.08 to 4.40 mV) | not compared: the search's figure is \|mean\| + 3 sigma and signoff's row prints another (above) | not compared | 1 mV | not judged |
| gain_margin | none (extracted 0.005 to 0.13 dB higher) | none (0.03 to 0.22 dB higher) | 0.27 dB (ff_m40) | 1 dB | 1 dB |
| headroom | not run on the replaced design | 0.92 mV (fs_125) | not compared | 5 mV | 5 mV |

Every band exceeds every loss. The narrowest is the crossings' phase-margin band, 2.5 deg
against 2.18 deg.

### The design it replaced

The search was run again after the spec's conditions, each corner's supply and the ranges
drawn from the spec came in, because the benches, the model and the spec's hash changed the
study's name. At 300 trials (seed 1, the code of commit c5b529d run with `cutline size
specs/two_stage.yaml --jobs 8`) it found no feasible design, as shown above: the model stopped
every trial and no ngspice run was made (design review S7). The budget in the spec was then
raised to 1000 trials, and to 2000 with the design centre.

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

The search then held every device in saturation at the common mode but asked no headroom, so the
op bench left 5.3 mV at ss_125 (design:tail_headroom, now removed), and it did not judge the crossings
outside the specification, where the extracted phase margin was 53.90 deg at ff_wcs_m40
(doc/crossings.md).

## Two specs of the project's own

The client's several chips need blocks other than the default, so we wrote two specifications a
group could order, specs/buf_5p.yaml and specs/amp_lp.yaml, and brought them through the same
chain a user would run (README, "A spec of your own"). Both keep the default's seven corners and
0.6 V common mode, and both take the default's design centre: the 0.6 V to 0.75 V slew step, 50
mV of headroom, 10 dB of gain margin and the same 28 crossings, guard bands and simulated
crossings, which were measured on two_stage, not on these blocks.

| spec | load | dc_gain | ugf | phase_margin | supply_current | offset_3sigma | area |
|---|---|---|---|---|---|---|---|
| buf_5p.yaml, a buffer for a heavy load | 5 pF | >= 60 dB | >= 10 MHz | >= 60 deg | <= 200 uA | <= 10 mV | <= 4500 um2 |
| amp_lp.yaml, a low-power amplifier for integrators | 0.5 pF | >= 66 dB | >= 3 MHz | >= 60 deg | <= 30 uA | <= 10 mV | <= 3000 um2 |

Both were run as `make size SPEC=specs/NAME.yaml JOBS=4`, at the same time on the 8-core
machine, on the code of this change, with 3000 trials each, then `make adopt`, `make signoff`.
Earlier starts, each stopped by us before its budget, on code that changed between them:
first, with one model offset at every corner, buf_5p simulated one trial in about 350, its
closest trials held to a phase margin at ff_125 that the -5 deg offset set 6 deg above what the
bench needs, and amp_lp, after it was refused before any trial because its Cc range ended at 0.3
pF (0.6 times the load; the range now reaches at least 1.2 pF), simulated 23 trials in about
520, every one short of UGF at ss_125_1v08 on the bench though the two_stage offsets had passed
it; then, with offsets by temperature and then with learned offsets, neither simulated a trial
in about 470 and 560 trials, while a rule with no figure at some corner read as a miss of one
guard band (section "How a trial is judged"). The runs below are the fourth.

| | buf_5p | amp_lp |
|---|---|---|
| study | buf_5p-t3000-958ed4435c2e | amp_lp-t3000-81d90ac05f30 |
| wall time, ngspice runs | 2542 s, 19020 | 3022 s, 30855 |
| trials simulated, feasible | 397, 333 (the first at trial 698) | 660, 325 (the first at trial 761) |
| stopped by the model (first miss) | 1219 UGF, 504 gain, 459 phase margin, 229 headroom, 158 gain margin, 24 supply current, 10 Routh | 910 gain, 608 phase margin, 420 gain margin, 288 UGF, 87 headroom, 18 supply current, 9 Routh |
| simulated and infeasible (misses) | 64 (33 UGF, 16 headroom, 9 phase margin, 7 gain, 2 gain margin) | 335 (264 headroom, 32 gain margin, 26 phase margin, 25 UGF, 19 gain) |
| kept trial, measured box | 2360, 1719 um2 (estimate 1602 um2) | 2983, 2035 um2 (estimate 1470 um2) |
| bias current, ratios, Cc, Rz x gm6 | 8.5 uA, 1 and 5, 0.76 pF, 13.3 | 1.45 uA, 1 and 10, 0.19 pF, 17.9 |
| sign-off (`make signoff SPEC=...`) | SIGNOFF PASS at 35 corners, 5 faults caught | SIGNOFF PASS at 35 corners, 5 faults caught |

Each block's worst figure after extraction over the 35 corners, with the margin past the guard
band at that corner (signoff's values.csv; schematic figures from designs/NAME/sizing.json):

| rule | buf_5p, extracted | past the band | amp_lp, extracted | past the band |
|---|---|---|---|---|
| dc_gain | 60.75 dB, ff_125_1v08 | 0.25 dB | 66.72 dB, ff_125_1v08 | 0.22 dB |
| ugf | 11.36 MHz, ss_125_1v08 | 0.36 MHz | 4.69 MHz, ss_125_1v08 | 0.69 MHz |
| phase_margin | 64.34 deg, ff_wcs_m40 | 1.84 deg | 61.98 deg, ff_125 | -1.02 deg: 1.98 deg over the limit, inside the 3 deg band |
| supply_current | 62.15 uA, ff_m40 | 127.8 uA | 18.28 uA, ff_m40_1v32 | 6.72 uA |
| offset_3sigma (signoff's row, seven corners) | 6.00 mV, ff_125 | | 5.36 mV, ff_125 | |
| gain_margin | 13.59 dB, ff_wcs_m40 | 2.59 dB | 14.70 dB, ff_wcs_m40 | 3.70 dB |
| headroom | 57.01 mV, M5 at 0.6 V, ss_125_1v08 | 2.01 mV | 55.73 mV, M5 at 0.6 V, ss_125_1v08 | 0.73 mV |
| area | 1718.7 um2 of 4500 | | 2035.3 um2 of 3000 | |

amp_lp lost 1.69 to 1.93 deg of phase margin to extraction at every corner, less than its 3 deg
guard band, so the extracted 61.98 deg meets the row with 1.98 deg to spare but sits inside the
band the search held; its other losses are under 0.31 MHz, 0.01 dB and 0.1 mV. buf_5p lost at
most 0.68 deg, 0.03 MHz and 0.45 mV. Planted faults, as for two_stage: m6_half caught by dc_gain
(58.76 dB for buf_5p, 64.27 dB for amp_lp, at ss_125_1v08), cc_quarter by phase_margin (17.49
deg at ff_m40_1v32; 28.22 deg at fs_bcs_125), open_output_via by lvs, short_spacing by drc
(M3.b), no_guard_ring by drc (LU.b).

On amp_lp the op bench stopped 264 of the 660 simulated trials on headroom that the model had
passed, so the model's headroom reads high for that block's small currents (it is not among the
learned offsets; pending row model:two_stage:headroom_small); on buf_5p it stopped 16.

### buf_5p at every corner and crossing

Extracted, with the schematic in brackets, as in doc/crossings.md.

| corner | DC gain (dB) | UGF (MHz) | PM (deg) | gain margin (dB) | supply (uA) | least headroom (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 63.87 (63.88) | 18.04 (17.98) | 76.91 (77.21) | 17.46 (17.30) | 61.36 (61.38) | 107.76 M5 cm (108.19) |
| tt_m40 | 64.92 (64.93) | 26.68 (26.55) | 69.89 (70.41) | 14.94 (14.79) | 61.40 (61.43) | 114.23 M5 cm (114.65) |
| tt_125 | 62.39 (62.40) | 11.77 (11.78) | 77.98 (78.14) | 20.28 (20.12) | 61.34 (61.36) | 97.76 M5 cm (98.20) |
| ss_m40 | 64.86 (64.87) | 28.52 (28.46) | 69.05 (69.72) | 14.13 (13.98) | 60.66 (60.69) | 78.02 M5 cm (78.43) |
| ss_125 | 62.38 (62.39) | 11.47 (11.46) | 83.62 (83.90) | 19.51 (19.35) | 60.78 (60.79) | 60.64 M5 cm (61.07) |
| ff_m40 | 65.00 (65.01) | 25.44 (25.29) | 67.97 (68.22) | 15.76 (15.61) | 62.15 (62.18) | 149.33 M5 cm (149.76) |
| ff_125 | 62.23 (62.22) | 12.26 (12.28) | 71.67 (71.74) | 21.04 (20.87) | 61.92 (61.94) | 104.36 M4 cm (104.47) |
| ss_bcs_m40 | 64.86 (64.87) | 23.74 (23.64) | 70.93 (71.30) | 16.31 (16.17) | 60.66 (60.69) | 78.02 M5 cm (78.43) |
| ss_bcs_125 | 62.38 (62.39) | 11.65 (11.68) | 72.36 (72.54) | 21.54 (21.37) | 60.78 (60.79) | 60.64 M5 cm (61.07) |
| ff_wcs_m40 | 65.00 (65.01) | 30.52 (30.41) | 64.34 (64.81) | 13.59 (13.44) | 62.15 (62.18) | 149.33 M5 cm (149.76) |
| ff_wcs_125 | 62.23 (62.22) | 12.26 (12.23) | 82.65 (82.85) | 19.02 (18.86) | 61.92 (61.94) | 104.36 M4 cm (104.47) |
| sf_m40 | 65.14 (65.14) | 26.11 (25.96) | 70.46 (70.94) | 15.11 (14.95) | 61.03 (61.06) | 97.12 M5 cm (97.54) |
| sf_125 | 62.44 (62.44) | 11.58 (11.59) | 78.06 (78.20) | 20.43 (20.26) | 61.06 (61.08) | 80.60 M5 cm (81.03) |
| fs_m40 | 64.71 (64.72) | 27.35 (27.23) | 69.26 (69.81) | 14.75 (14.61) | 61.77 (61.80) | 130.75 M5 cm (131.17) |
| fs_125 | 62.30 (62.31) | 11.97 (11.98) | 77.90 (78.10) | 20.13 (19.97) | 61.62 (61.64) | 114.24 M5 cm (114.69) |
| sf_wcs_m40 | 65.14 (65.14) | 28.82 (28.71) | 67.57 (68.13) | 14.05 (13.89) | 61.03 (61.06) | 97.12 M5 cm (97.54) |
| sf_wcs_125 | 62.44 (62.44) | 11.63 (11.61) | 83.27 (83.48) | 19.42 (19.25) | 61.06 (61.08) | 80.60 M5 cm (81.03) |
| fs_wcs_m40 | 64.71 (64.72) | 30.17 (30.12) | 65.88 (66.48) | 13.69 (13.55) | 61.77 (61.80) | 130.75 M5 cm (131.17) |
| fs_wcs_125 | 62.30 (62.31) | 12.07 (12.06) | 83.03 (83.30) | 19.12 (18.96) | 61.62 (61.64) | 114.24 M5 cm (114.69) |
| sf_bcs_m40 | 65.14 (65.14) | 24.03 (23.90) | 69.81 (70.07) | 16.23 (16.08) | 61.03 (61.06) | 97.12 M5 cm (97.54) |
| sf_bcs_125 | 62.44 (62.44) | 11.78 (11.80) | 72.08 (72.19) | 21.44 (21.27) | 61.06 (61.08) | 80.60 M5 cm (81.03) |
| fs_bcs_m40 | 64.71 (64.72) | 25.08 (24.96) | 69.17 (69.52) | 15.87 (15.73) | 61.77 (61.80) | 130.75 M5 cm (131.17) |
| fs_bcs_125 | 62.30 (62.31) | 12.13 (12.16) | 71.95 (72.10) | 21.14 (20.98) | 61.62 (61.64) | 114.24 M5 cm (114.69) |
| tt_m40_1v08 | 63.13 (63.14) | 26.12 (25.96) | 70.33 (70.83) | 14.96 (14.81) | 61.39 (61.42) | 111.48 M5 cm (111.90) |
| tt_125_1v08 | 60.84 (60.85) | 11.68 (11.68) | 77.88 (78.03) | 20.27 (20.10) | 61.34 (61.35) | 79.94 M1 hi (80.21) |
| ss_m40_1v08 | 63.03 (63.04) | 27.90 (27.81) | 69.71 (70.38) | 14.16 (14.01) | 60.65 (60.68) | 75.21 M5 cm (75.62) |
| ss_125_1v08 | 60.78 (60.79) | 11.36 (11.35) | 83.52 (83.77) | 19.51 (19.34) | 60.77 (60.79) | 57.01 M5 cm (57.44) |
| ff_m40_1v08 | 63.25 (63.25) | 24.95 (24.78) | 68.20 (68.42) | 15.77 (15.62) | 62.14 (62.17) | 146.65 M5 cm (147.09) |
| ff_125_1v08 | 60.75 (60.75) | 12.17 (12.18) | 71.60 (71.65) | 21.01 (20.84) | 61.91 (61.93) | 94.67 M1 hi (94.93) |
| tt_m40_1v32 | 66.40 (66.40) | 27.18 (27.08) | 69.51 (70.04) | 14.93 (14.79) | 61.41 (61.44) | 116.66 M5 cm (117.08) |
| tt_125_1v32 | 63.64 (63.64) | 11.85 (11.86) | 78.08 (78.26) | 20.31 (20.15) | 61.35 (61.37) | 100.93 M5 cm (101.37) |
| ss_m40_1v32 | 66.37 (66.38) | 29.07 (29.05) | 68.48 (69.15) | 14.11 (13.96) | 60.67 (60.69) | 80.50 M5 cm (80.91) |
| ss_125_1v32 | 63.67 (63.68) | 11.55 (11.54) | 83.73 (84.03) | 19.53 (19.37) | 60.78 (60.80) | 63.89 M5 cm (64.32) |
| ff_m40_1v32 | 66.44 (66.44) | 25.87 (25.75) | 67.77 (68.05) | 15.77 (15.63) | 62.16 (62.19) | 151.69 M5 cm (152.12) |
| ff_125_1v32 | 63.40 (63.38) | 12.34 (12.36) | 71.75 (71.84) | 21.08 (20.92) | 61.92 (61.94) | 103.39 M4 cm (103.50) |

### amp_lp at every corner and crossing

| corner | DC gain (dB) | UGF (MHz) | PM (deg) | gain margin (dB) | supply (uA) | least headroom (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 69.96 (69.94) | 6.54 (6.75) | 68.63 (70.47) | 17.13 (16.69) | 18.05 (18.05) | 105.08 M5 cm (105.17) |
| tt_m40 | 71.05 (71.04) | 8.12 (8.39) | 71.18 (72.98) | 15.66 (15.31) | 18.08 (18.08) | 111.52 M5 cm (111.60) |
| tt_125 | 68.42 (68.38) | 5.01 (5.17) | 66.06 (67.93) | 18.69 (18.11) | 18.03 (18.03) | 95.36 M5 cm (95.45) |
| ss_m40 | 70.96 (70.95) | 7.77 (8.03) | 75.87 (77.71) | 15.12 (14.80) | 17.88 (17.88) | 75.26 M5 cm (75.35) |
| ss_125 | 68.36 (68.35) | 4.70 (4.85) | 69.94 (71.85) | 18.22 (17.65) | 17.88 (17.88) | 58.48 M5 cm (58.57) |
| ff_m40 | 71.14 (71.11) | 8.56 (8.85) | 66.32 (68.05) | 16.22 (15.85) | 18.28 (18.27) | 146.96 M5 cm (147.05) |
| ff_125 | 68.13 (67.98) | 5.36 (5.54) | 61.98 (63.79) | 19.19 (18.59) | 18.19 (18.19) | 95.38 M4 cm (95.39) |
| ss_bcs_m40 | 70.96 (70.95) | 8.20 (8.50) | 66.44 (68.29) | 16.66 (16.22) | 17.88 (17.88) | 75.26 M5 cm (75.35) |
| ss_bcs_125 | 68.36 (68.35) | 5.16 (5.35) | 62.04 (63.93) | 19.71 (19.06) | 17.88 (17.88) | 58.48 M5 cm (58.57) |
| ff_wcs_m40 | 71.14 (71.11) | 8.16 (8.43) | 75.87 (77.58) | 14.70 (14.46) | 18.28 (18.27) | 146.96 M5 cm (147.05) |
| ff_wcs_125 | 68.13 (67.98) | 4.90 (5.04) | 69.99 (71.81) | 17.71 (17.20) | 18.19 (18.19) | 95.38 M4 cm (95.39) |
| sf_m40 | 71.27 (71.25) | 7.98 (8.24) | 71.08 (72.86) | 15.84 (15.51) | 17.98 (17.98) | 94.17 M5 cm (94.25) |
| sf_125 | 68.43 (68.36) | 4.94 (5.10) | 66.08 (67.93) | 18.85 (18.28) | 17.96 (17.96) | 77.96 M5 cm (78.05) |
| fs_m40 | 70.83 (70.82) | 8.27 (8.55) | 71.30 (73.12) | 15.46 (15.10) | 18.18 (18.17) | 128.43 M5 cm (128.52) |
| fs_125 | 68.31 (68.29) | 5.07 (5.24) | 66.05 (67.93) | 18.53 (17.94) | 18.11 (18.11) | 112.31 M5 cm (112.40) |
| sf_wcs_m40 | 71.27 (71.25) | 7.81 (8.06) | 75.71 (77.47) | 15.11 (14.84) | 17.98 (17.98) | 94.17 M5 cm (94.25) |
| sf_wcs_125 | 68.43 (68.36) | 4.74 (4.88) | 69.96 (71.80) | 18.12 (17.59) | 17.96 (17.96) | 77.96 M5 cm (78.05) |
| fs_wcs_m40 | 70.83 (70.82) | 8.11 (8.39) | 75.99 (77.80) | 14.73 (14.43) | 18.18 (18.17) | 128.43 M5 cm (128.52) |
| fs_wcs_125 | 68.31 (68.29) | 4.86 (5.02) | 69.99 (71.87) | 17.80 (17.25) | 18.11 (18.11) | 112.31 M5 cm (112.40) |
| sf_bcs_m40 | 71.27 (71.25) | 8.24 (8.52) | 66.30 (68.07) | 16.63 (16.24) | 17.98 (17.98) | 94.17 M5 cm (94.25) |
| sf_bcs_125 | 68.43 (68.36) | 5.19 (5.37) | 62.06 (63.90) | 19.60 (18.98) | 17.96 (17.96) | 77.96 M5 cm (78.05) |
| fs_bcs_m40 | 70.83 (70.82) | 8.52 (8.82) | 66.43 (68.24) | 16.25 (15.84) | 18.18 (18.17) | 128.43 M5 cm (128.52) |
| fs_bcs_125 | 68.31 (68.29) | 5.32 (5.51) | 61.98 (63.83) | 19.29 (18.65) | 18.11 (18.11) | 112.31 M5 cm (112.40) |
| tt_m40_1v08 | 69.26 (69.25) | 8.06 (8.32) | 70.95 (72.69) | 15.71 (15.39) | 18.08 (18.07) | 109.39 M5 cm (109.48) |
| tt_125_1v08 | 66.88 (66.86) | 4.99 (5.15) | 65.99 (67.83) | 18.73 (18.16) | 18.03 (18.03) | 92.67 M5 cm (92.76) |
| ss_m40_1v08 | 69.15 (69.14) | 7.71 (7.96) | 75.62 (77.42) | 15.18 (14.87) | 17.88 (17.88) | 73.09 M5 cm (73.17) |
| ss_125_1v08 | 66.77 (66.76) | 4.69 (4.83) | 69.86 (71.73) | 18.26 (17.71) | 17.88 (17.88) | 55.73 M5 cm (55.81) |
| ff_m40_1v08 | 69.39 (69.36) | 8.49 (8.77) | 66.09 (67.78) | 16.27 (15.93) | 18.28 (18.27) | 144.89 M5 cm (144.98) |
| ff_125_1v08 | 66.72 (66.63) | 5.34 (5.51) | 61.91 (63.69) | 19.22 (18.63) | 18.19 (18.19) | 95.92 M4 cm (95.93) |
| tt_m40_1v32 | 72.50 (72.48) | 8.17 (8.46) | 71.40 (73.24) | 15.61 (15.25) | 18.08 (18.08) | 113.40 M5 cm (113.49) |
| tt_125_1v32 | 69.63 (69.58) | 5.02 (5.19) | 66.14 (68.03) | 18.67 (18.07) | 18.03 (18.03) | 97.77 M5 cm (97.86) |
| ss_m40_1v32 | 72.43 (72.42) | 7.81 (8.09) | 76.09 (77.99) | 15.07 (14.73) | 17.89 (17.88) | 77.19 M5 cm (77.27) |
| ss_125_1v32 | 69.64 (69.62) | 4.71 (4.87) | 70.03 (71.96) | 18.19 (17.61) | 17.89 (17.88) | 60.95 M5 cm (61.03) |
| ff_m40_1v32 | 72.54 (72.49) | 8.62 (8.93) | 66.53 (68.31) | 16.17 (15.79) | 18.28 (18.28) | 148.80 M5 cm (148.89) |
| ff_125_1v32 | 69.19 (68.99) | 5.37 (5.56) | 62.05 (63.88) | 19.17 (18.56) | 18.19 (18.19) | 94.93 M4 cm (94.94) |

### Two more specs, sized from nothing

To show that a spec unlike the committed ones sizes from nothing, we wrote two more into
tests/cases/specs/, each at least three times away from every committed spec in load and twice
in its supply-current row, with the default's corners, common mode, slew step and design centre
(the crossings' guard bands scaled to their rows). Neither is adopted or signed off; the figures
are the schematic's at all 35 judged corners, from the pick.

| spec | load | dc_gain | ugf | phase_margin | supply_current | offset_3sigma | area | trials |
|---|---|---|---|---|---|---|---|---|
| drv_15p.yaml, a driver for a long line or a large sampling array | 15 pF | >= 60 dB | >= 5 MHz | >= 60 deg | <= 400 uA | <= 10 mV | <= 9000 um2 | 1200 |
| amp_150f.yaml, an integrator amplifier for a small switched-capacitor stage | 0.15 pF | >= 60 dB | >= 2 MHz | >= 60 deg | <= 12 uA | <= 10 mV | <= 2500 um2 | 1200 |

Each ran as `make size SPEC=tests/cases/specs/NAME.yaml JOBS=1` on a clone of commit 1878e57,
alongside the three seeds above, at seed 1.

| | drv_15p | amp_150f |
|---|---|---|
| phase one: trials, first meeting every rule, benched that passed, pick | 503, trial 147, 8 of 8, trial 319 (3166 um2) | 343, trial 186, 7 of 8, trial 256 (1243 um2) |
| phase two: feasible trials, kept trial, measured box | 440 of 1200, trial 1014, 2926 um2 (64.27 x 45.52 um) | 580 of 1200, trial 1083, 1006 um2 (41.59 x 24.20 um) |
| ngspice runs, wall time | 23275, 132 min | 29305, 154 min |
| bias current, ratios, Cc, Rz x gm6 | 12.0 uA, 1 and 2, 2.25 pF, 11.0 | 0.8 uA, 3 and 8, 0.25 pF, 1.4 |
| dc_gain, worst | 61.45 dB, ss_125_1v08 | 61.88 dB, ss_125_1v08 |
| ugf, worst | 5.86 MHz, ss_bcs_125 | 9.04 MHz, ss_125 |
| phase_margin, worst | 62.91 deg, ff_wcs_m40 | 65.91 deg, ff_125 |
| supply_current, worst | 49.43 uA, ff_125 | 10.06 uA, ff_125 |
| offset_3sigma (40 samples), worst | 3.80 mV, ss_m40 | 8.41 mV, ss_125 |
| gain margin, worst | 19.37 dB, ff_wcs_m40 | 16.17 dB, ff_125_1v08 |
| least headroom | 65.07 mV, M5 at 0.6 V, ss_125_1v08 | 77.36 mV, M5 at 0.6 V, ss_m40_1v08 |

amp_150f's trial 189 was the benched one that failed, on headroom at ss_125_1v08 (48.31 mV
against 55 mV), the small-current case of model:two_stage:headroom_small.

## Box estimate on drawn sizings

`make box-check` (scripts/box-check) draws ten sizings evenly over the search's space of the
default spec (seed 29, sizes from the model at tt_27), lays each out with the layout script and
puts the model's box estimate beside the drawn box. Run at commit 354d45e:

| sizing | drawn box | estimate | estimate / box - 1 |
|---|---|---|---|
| 0 | 13638 um2 | 13591 um2 | -0.3 % |
| 1 | 2651 um2 | 2630 um2 | -0.8 % |
| 2 | 9605 um2 | 9593 um2 | -0.1 % |
| 3 | 3402 um2 | 3383 um2 | -0.6 % |
| 4 | 2796 um2 | 2775 um2 | -0.8 % |
| 5 | 9757 um2 | 9744 um2 | -0.1 % |
| 6 | 4535 um2 | 4516 um2 | -0.4 % |
| 7 | 1495 um2 | 1489 um2 | -0.4 % |
| 8 | 1253 um2 | 1270 um2 | +1.4 % |
| 9 | 15274 um2 | 15243 um2 | -0.2 % |

Every estimate is within 1.4 % of its box, against the 10 % the search needs. The sizings were
not judged against the spec, so most of them would fail it.
