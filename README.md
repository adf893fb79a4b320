# cutline-sizer

Sizes least-area op-amps on IHP SG13G2 (kit ihp-sg13g2, 1.2 V CMOS) from a specification
file, lays them out from the kit's PCells, and signs them off with `signoff`. Python 3.11.
The committed two_stage design was begun from a given design (doc/search.md, "The committed
design"). `make` on a fresh clone sizes from nothing and gives another design, which misses the
project's row dc_gain_ends (signoff/pending).

## Two commands

| command | does |
|---|---|
| `make` | the main job on specs/two_stage.yaml: checks the spec against the limits that will judge it, sizes (`make size`), adopts the sizing into designs/two_stage/ (`make adopt`), lays it out and runs `signoff run signoff/two_stage.toml`, in that order, and stops with the reason when a step fails or no design is feasible |
| `make test` | builds build/venv and the device tables, runs the tests, the stability studies, phase one of a search from nothing on the model until its first design that meets every rule (2000 trials at most), a smoke search of the spec's ci_trials into build/size/ (never adopted), lays out the committed design, runs the layout rule script and the kit's KLayout LVS on every adopted block (`make layout-checks`), compares every adopted block's xschem schematic with its sized netlist and runs its loop-gain testbench beside loop.sp (`make views-checks`), writes two_stage's LEF (`make lef`), runs `signoff run signoff/two_stage.toml` and signs off every other adopted block, prints signoff/pending |

`signoff` is a tool the project needs: the project's own checks never stand in for it, and only
a last line SIGNOFF PASS means signed off.

The project needs `signoff`, ngspice, KLayout, Magic, netgen, xschem, OpenVAF and the kit in
$PDK_ROOT/ihp-sg13g2 (PDK_ROOT default /opt/pdk). They are installed with the machine, not by
the project. CI runs .ci/run: it installs what it uses, checks those tools, runs `make test`,
and fails if anything under designs/ changed.

Start KLayout through scripts/klayout-run (for example `scripts/klayout-run -r
src/cutline/layout/two_stage.py -rd netlist=designs/two_stage/two_stage.spice -rd gds=x.gds`).
The kit's PCell library writes fixed file names in the temporary folder, so two runs that share
one break each other, and the layout script stops when it is not given a folder of its own.

`make tables JOBS=N` builds the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos (360 ngspice
decks, about 40 s on 8 cores), the Pelgrom coefficients and the finger geometry of the overlaps
and junctions into build/tables/; doc/tables.md
says what is swept. VGS and VDS run to 1.4 V, so a 1.32 V corner lies inside, and a lookup
outside the grid raises, naming the device. It runs only the decks of tables that are missing or stale, and CI builds
all of them. `make table-plots` also writes their plots.

`cutline model specs/two_stage.yaml --vars FILE` sizes two_stage from design variables (gm/ID,
L and finger width per device group, bias current, mirror ratios, Cc, Rz x gm6; examples in
tests/cases/vars/) and prints the sizes, the area and the model's figures at every corner with
each broken headroom or saturation constraint, every corner at its own supply.
`--netlist FILE` reads a sized netlist instead, `--write FOLDER` writes the netlist,
bias.spice and conditions.spice (never under designs/), and `--simulate FOLDER` also runs the
benches at every corner and prints the model beside ngspice at the spec's conditions. It exits
1 when a run fails. The same
command sizes the folded cascode from specs/folded_cascode.yaml. `make fidelity` does this for
the committed design, three other sizings and the folded cascode, and fails after all of them
when a run of any failed (the range deck fails on the PMOS-pair sizing, model:two_stage:pmos_range);
doc/model-fidelity.md holds the result. `make elements` runs `cutline elements`: at tt_27, ss_m40
and ff_m40 it puts every element of every device of the committed design (gm, gmb, gds, the
charge matrix, overlaps, junctions, Cc and Rz) beside ngspice's operating point, the model's loop
with each group of elements taken from ngspice beside the loop bench, and the model's
closed-loop poles and zeros beside .pz of the linearised deck, into build/elements/elements.md.

`make stability` runs the stability study (doc/stability.md) three times: the study's own grid,
96 points of Cc x CL x Rz on the hand sizing (tests/cases/hand/two_stage.spice, not the committed
design) at tt_27, and the grid of tests/cases/stability/off_grid.grid, 90 points on the committed
design (designs/two_stage/) at ss_125 and again at ff_m40; 1104 ngspice runs, about 70 s on 8
cores. For each point it
sets the Routh verdict of the small-signal model, with its parameters read from ngspice's
operating point, beside ngspice's .pz and a closed-loop step, and prints how many points agree,
with the least damped root of the sizing model's nodal matrix on the same values beside them.
The Routh verdict is the band of doc/stability.md: stable only when every root lies left of
-0.01 |p|, unstable only when one lies right of +0.01 |p|, marginal between, and a marginal point
is never counted as agreement. A run that fails leaves its point undecided with the reason. It
fails when a point that does not agree lacks its stability:pz_agreement row in signoff/pending,
or when a row names a point that now agrees or is no longer on the grid.

Another grid, design or corner: `cutline stability --grid FILE --corner NAME --netlist FILE`. A
grid file has one line an axis, `cc_pf`, `cl_pf` and `rz_kohm` followed by their values (Rz 0 is a
short); `#` starts a comment. The corner is one of the spec's (`--spec`, default
specs/two_stage.yaml), crossings included. Cc and Rz are drawn from the kit's cmim and rppd at
tt_27, as the layout draws them, and simulated at the corner. The results go to
build/stability/GRID/ (table.md, grid.png, study.json), and `--pending signoff/pending` checks the
rows stability:pz_agreement:GRID:POINT, where the point's name carries its corner.

`make conditions` writes the closed-loop polynomials and their Routh conditions, as sympy prints
them, to build/conditions.txt. The search calls `cutline.stability.check.sizing` on each trial
before simulating it, and a trial marginal or unstable at any corner is infeasible.

`make size JOBS=N` runs the least-area search of doc/search.md from nothing, in two phases.
Phase one searches the same design variables on the model alone (TPE, then CMA-ES) until 24
designs meet every rule at every judged corner by the model, and the benches then run its eight
least box estimates at all 35 corners; phase two begins from the least of them that passed, or
`cutline size` stops naming the closest design and its misses. `START=FILE` begins from a given
design instead and skips phase one, `START=none` is the default, and `SEED=N` replaces the
spec's seed. Phase two is Optuna's TPE sampler over the
two_stage model's design variables, the model and the Routh check before any simulation, then
the op, supply and loop benches at the spec's seven corners and eight of its crossings for each
trial the model passes, in batches of the spec's size. Every trial is judged at the spec's
corners and its 28 crossings (process against passives, skewed processes, 1.08 V and 1.32 V)
for the binding rows and the spec's design centre: 50 mV of VDS over VDSsat for every device
but the bias diode at the common mode and both ends of the slew step, and 10 dB of gain margin,
each with its guard band. Trial 0 is phase one's pick (or the START design), simulated
at all 35 corners. The bias current, Cc and the length caps are drawn from the spec's
supply-current row, load and gain row. Before the first trial the model probes 39 designs of
that space, and a spec whose corners the tables do not cover, or whose rows no probe reaches,
is refused with the row and the best figure found. The best three feasible trials by the
model's box estimate get the offset bench over 40 mismatch samples at every corner and are
laid out, and the least measured box is kept. It writes build/size/STUDY/ (STUDY is the cell,
the trial budget and a hash of the spec as read, the tables, the model, the benches and the
design begun from, ending in p1tN when it began at trial N of phase one) with two_stage.spice, bias.spice, conditions.spice and sizing.json. When no
design is feasible it exits 1 and names what stopped most trials and the closest trial with
each of its misses. The search from nothing that sized the previous committed design took 74 min
and 12,880 ngspice runs on 2 jobs (seed 3, study two_stage-t2000-cd240e4282b0-p1t692,
doc/search.md, "Sized from nothing"). `make adopt` checks sizing.json against the three files
and the spec, and copies the four into designs/two_stage/. Besides `make veriloga`, it is the
only rule that writes designs/.
A search stopped by a kill or Ctrl-C goes on from where it stopped when the same command is
run again: the trials it left running are asked again, and it ends with the same trials as a
run that was not stopped. `cutline size SPEC --storage postgresql://USER@HOST:PORT/DB --worker K`
runs worker K of one study on each of several machines (sampler seed + K); `cutline size SPEC
--storage URL` without --worker then picks the design once the budget is complete. SQLite in the
study's folder is the default storage (doc/search.md, "Stopping, resuming and several workers").
`make phase-one` runs `cutline phase-one SPEC --trials 2000 --stop 1`: phase one alone, on the
model, up to a fixed count of trials and stopping at the first that meets every rule, which fails
when none does (CI runs it on the default spec).
`make compare JOBS=N` runs `cutline compare`: the model-guided search against plain Optuna over
raw widths and lengths, on one spec, budget and three seeds (doc/search.md).
`make bench-checks` runs `cutline bench-checks`: each bench of the committed design at tt_27
beside a second simulation or a hand calculation (open-loop gains for PSRR and CMRR, I5/Cc and
the smaller of I5/Cc and I7/(CL + Cc) for the slew edges of two_stage, buf_5p and amp_lp and the
model's slew rate beside them, the linearised loop's poles and zeros for settling, VDSsat of the
output devices for the swing, 16kT/(3 gm1) (1 + gm3/gm1) for the noise), written to
build/benchcheck/checks.md; doc/benches.md holds the figures.
`make check-spec` stops on any difference between the spec and signoff/CELL.limits.toml.
`scripts/fault-patches` writes the netlist faults cc_quarter and m6_half from the adopted
netlist, and a test fails when they are stale.
`make veriloga SPEC=...` writes designs/NAME/NAME.va, a Verilog-A macromodel of a signed-off
block (DC gain, two poles and a zero, slew rates, output range, offset and supply current at
tt_27), from its last signoff run in build/signoff/NAME/. `make va-check SPEC=...` compiles it
with OpenVAF into build/va/NAME.osdi and runs it beside the sized netlist at tt_27, failing on a
figure out of its limit ("xschem views of the blocks", section "Verilog-A macromodel").

Every bench reads the operating conditions from designs/two_stage/conditions.spice (load
`cload_pf`, input common mode `vcm_v`, the input range `step_lo_v` to `step_hi_v` that the
design centre's headroom holds, and the slew bench's output step `slew_lo_v` to `slew_hi_v`),
written from the spec, and the bias current from bias.spice beside it, so no deck holds a load,
common mode or bias of its own. `cutline conditions SPEC --out FOLDER` writes the file for a
spec. A deck can be run on its own from its folder, because ngspice looks for its
`../../designs` include in the working folder first: copy the kit's .spiceinit (from
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice) into build/spiceinit/, set PDK=ihp-sg13g2,
PDK_ROOT=/opt/pdk and SPICE_USERINIT_DIR=$PWD/build/spiceinit, and run `cd benches/two_stage &&
ngspice -b loop.sp`. Run this way, a deck uses the tt sections, 1.2 V and the committed design.
Signoff and the search set each corner's sections, temperature and supply; the search's decks
name every design file by an absolute path, and signoff supplies its own cell and models. The
slew and headroom benches are commands (`python3 benches/two_stage/slew.py [CELL]`) that signoff
runs with its header, netlist and folder in SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.

`signoff` ends on one verdict line:

| last line | means |
|---|---|
| SIGNOFF PASS | every check passed: only this is signed off |
| SIGNOFF OPEN | every failing item is listed in signoff/pending; exit 0, CI passes, not signed off |
| SIGNOFF FAIL, SIGNOFF ERROR | a failure not in signoff/pending, or a configuration it can't read; CI fails |

## A spec of your own

A block is named after its spec file: specs/NAME.yaml gives the cell NAME in the netlist
(`.subckt NAME`), every bench's instance, the GDS top cell, the area figure NAME.area_um2 and
designs/NAME/. The topology in the spec chooses the floorplan and the benches. The steps, in the
order `make SPEC=specs/NAME.yaml JOBS=N` runs them:

1. Write specs/NAME.yaml, a copy of specs/two_stage.yaml with your load, common mode, input
   range (slew_step_v), the slew bench's output step (slew_output_v, a quarter to three quarters
   of the supply when left out), rows, corners and search settings (specs/buf_5p.yaml and specs/amp_lp.yaml are the
   project's own). The names two_stage and folded_cascode are locked: such a spec must equal
   signoff/NAME.limits.toml, and `make` stops at check-spec naming each difference.
2. `make signoff-files SPEC=...` (run by every later step) writes build/signoff/NAME.limits.toml
   from the spec, and build/signoff/NAME.toml with the design centre's rows, the crossings,
   NAME's copies of the benches and the planted faults. Each file says that cutline wrote it.
3. `make size SPEC=...` checks the spec against those limits and searches. A spec the space
   cannot reach is refused before the first trial with the row and the best figure found
   ("phase_margin: the model's best over 39 designs of the space is ... which misses ...").
   When no trial is feasible it exits 1 with what stopped the trials and the closest trial.
4. `make adopt SPEC=...` copies the kept design into designs/NAME/ and writes its netlist
   faults into tests/faults/NAME/ (`scripts/fault-patches NAME`), which build/signoff/NAME.toml
   plants; a test fails while they are missing or stale. After a search that kept none it says
   "the search kept no design:" and the search's reason; without a search, "no such study".
   After the copy it draws the xschem schematic and symbol, designs/NAME/NAME.sch and NAME.sym
   (`make views SPEC=...`), and `make views-check SPEC=...` has xschem netlist the schematic and
   compares it with the sized netlist, naming each difference ("xschem views of the blocks").
   Last it lays the block out and copies its block LEF to designs/NAME/NAME.lef.
5. `make layout SPEC=...` draws build/gds/NAME.gds, `make lef SPEC=...` writes build/lef/NAME.lef
   from it ("xschem views of the blocks", section LEF), and `make signoff SPEC=...` makes both and
   runs `signoff run build/signoff/NAME.toml`, which compares the committed LEF with the one just
   built. `make test` signs off every adopted block of specs/.
6. `make check-layout SPEC=...` runs the layout rule script on build/gds/NAME.gds (guard rings,
   matched centroids, dummies), and `make klayout-lvs SPEC=...` the kit's run_lvs.py against the
   sized netlist, passing only on the kit's match line (doc/layout.md). Both are planted faults
   of every block's sign-off.
7. After a sign-off that passed, `make veriloga SPEC=...` writes the block's macromodel from the
   run and `make va-check SPEC=...` checks it. A test fails while the model names another netlist
   than the committed one, so a block adopted again needs both.

`cutline size specs/NAME.yaml --smoke` before NAME has a committed design says "designs/NAME/
sizing.json does not exist: no committed design to begin from" and searches without one.

## Datasheets

`make datasheet SPEC=specs/NAME.yaml` writes datasheets/NAME.md and its plots in
datasheets/NAME/ from the report of the last sign-off run in build/signoff/NAME/. Every figure
and limit in its tables is signoff's, never the model's. It refuses a report whose verdict is not
PASS, a netlist, bias.spice, conditions.spice or GDS that is not the file the run read (by the
hashes in report.json), and a worst figure that the run's values.csv puts at another corner.
report.json records no commit or date of its run, so both are given, and the commit is checked
against the hashes of the run's inputs that are in the repository:

```
make mc400 SPEC=specs/two_stage.yaml
make datasheet SPEC=specs/two_stage.yaml RUN_COMMIT=345b52c RUN_DATE=2026-12-25
```

The loop gain and noise plots need waveforms that signoff did not keep, so make datasheet runs
signoff's own deck of each corner again (spec/BENCH/CORNER/run.sp beside its extracted
cells.spice) into build/datasheet/NAME/, and it stops unless each run prints the report's
figures again to within 1e-4. The slew plot uses the waveforms that signoff kept, and the layout
picture is drawn from build/gds/NAME.gds. The datasheets and their PNGs are committed, and each
says in its first line that make datasheet wrote it.

`make mc400 SPEC=...` runs the offset bench at tt_27 over seeds 1 to 400 (MC_SAMPLES), one
ngspice run at a time, on the extracted netlist of the last sign-off run, into
build/mc400/NAME/. Its deck loads the kit's mismatch sections of the MOS devices, rppd and the
MIM capacitor, as signoff's does, so seeds 1 to 40 repeat signoff's 40 samples at tt_27, and
the run stops when one of them does not. The datasheet puts its mean and sigma beside signoff's
40, each sigma with its 95 % chi-square interval. Run it before make datasheet, or the datasheet
says that no long run was made. On one core the 400 samples take about 2 to 3 minutes a block.

## Where things are

| path | holds |
|---|---|
| specs/ | specification files, YAML or TOML, one schema: two_stage.yaml and folded_cascode.yaml (locked), and the project's own buf_5p.yaml (a 5 pF buffer) and amp_lp.yaml (a 0.5 pF, 30 uA amplifier for integrators) |
| src/cutline/ | the sizing tool: spec.py reads and checks a spec, kit.py gives kit paths and corners, ngspice.py runs one deck and reads its figures, conditions.py writes conditions.spice and makes a bench into a deck at one corner, tables/ builds and reads the device tables, models/ holds the gm/ID design-equation models and their comparison with ngspice, stability/ the small-signal models, the Routh check and the study, search/ the Optuna study, the ngspice pool, adopt, plain Optuna over raw sizes and the comparison of the two, benchcheck/ the benches' second checks, views/ the xschem schematic and symbol and the check of their netlist, lef.py the block LEF written from a GDS, datasheet/ reads signoff's report and writes the datasheets and the long offset run, veriloga/ the macromodels read from a signoff run, their loop fit and their check, cli.py is the `cutline` command, layout/ holds the floorplan arithmetic that the model's box estimate shares (plan.py), the placement functions on the kit's PCells (parts.py), two_stage's floorplan, the scripts that measure a GDS and draw its picture, the layout rule script (check.py) and the kit's KLayout LVS (klayout_lvs.py) |
| benches/two_stage/ | ngspice decks: loop, loop_ends (the loop at both ends of the input range, held to the gain row's limit as the own row dc_gain_ends, which the search does not judge), supply, offset, psrr, cmrr, settle, noise and swing are run by signoff at every corner on the extracted netlist (doc/benches.md), and slew.py and headroom.py are its commands for the slew and headroom rows; op and range (schematic only) by the project, for the hand document and the model comparison; pz and step (schematic only) by the stability study; check/ holds the decks of the benches' second checks; xschem/loop_tb.sch is the loop bench drawn around the block's xschem symbol, which `make views-loop SPEC=...` runs beside loop.sp at tt_27 ("xschem views of the blocks", section "Loop-gain testbench") |
| designs/two_stage/ | the committed design, written by `make adopt`: two_stage.spice, the sized netlist; bias.spice, its signed bias current, and conditions.spice, the spec's load, common mode, input range and slew bench's output step, both read by every bench; sizing.json, the search's record of it; two_stage.sch and two_stage.sym, its xschem views, written by `make views`; two_stage.lef, its block LEF, written by `make lef` and copied by `make adopt`; two_stage.va, its Verilog-A macromodel, written by `make veriloga` |
| signoff/ | two_stage.toml (sign-off set-up, with the spec's 28 crossings as corners beside the locked seven), *.limits.toml (locked copies, never edited), pending |
| tests/ | pytest; tests/cases/ holds the files the tests read, with case specs in tests/cases/specs/ and the stability study's off-grid file and planted pz.sp patches in tests/cases/stability/; tests/test_tables.py writes a tiny table of its own into tests/cases/tables/ (`cutline tables --grid tiny`), which git ignores |
| scripts/klayout-run | starts every KLayout run the project makes, each in a temporary folder of its own under build/tmp/; scripts/fault-patches writes the fault patches of the sized netlists and of two_stage's schematic; scripts/box-check lays out sizings drawn over the search's space and compares the model's box estimate with the drawn box (`make box-check`) |
| doc/ | design_review.rst (the design-review findings, their severity and the test or run that covers each), two_stage-hand.md (the hand sizing), crossings.md (the corner crossings, which the sign-off runs as corners), tables.md (the device tables and Pelgrom coefficients), model-fidelity.md (the models beside ngspice), stability.md (the Routh conditions and the study against .pz), search.md (the search, its runs and the comparison with plain Optuna), benches.md (the benches, their figures at every corner and their second checks), layout.md (the floorplan, the matched groups, the area split and the pictures in doc/layout/, which `make layout-report` writes), views.md (the xschem views, their check and the pictures in doc/views/, which `make views-pictures` writes, and the block LEF) |
| datasheets/ | NAME.md, the datasheet of each signed-off block, and its plots in NAME/, written by `make datasheet` |
| build/ | all that is built (venv, GDS, sign-off reports); never committed |
