# Design-review findings

The findings DR1-DR11 of "Design review of the architecture (one round, before any code)",
with the test or run of this project that covers each. Status: open until the issue that
builds its fix lands; built: the test or run named exists and passes in CI; part: some of it is built.

| id | finding | covered by | status |
|---|---|---|---|
| DR1 | stability model too low in order: no mirror node, grid without unstable points | none yet | open |
| DR2 | .pz read as the truth: partial or far poles, absolute zero test | none yet | open |
| DR3 | build steps write committed files in designs/ | .ci/run fails on a new or changed file under designs/ (`git diff --exit-code designs/` at its end); the LEF's [[rebuilt]] entry: none yet (views:lef pending) | part |
| DR4 | widths off the PCell's contact grid | tests/test_layout_grid.py: w=1.165u ng=4 is refused, naming XM5 and its 291.25 nm finger; model outputs over the search space: none yet | part |
| DR5 | m6_half cannot fail both gain and UGF | one [[fault]] m6_half in signoff/two_stage.toml, fails = spec:dc_gain; the patch halves M6's ng (20 to 10) | built |
| DR6 | input common mode and slew step outside the input range | tests/test_spec.py holds the step at 0.5 V to 0.7 V; slew bench at every corner: none yet | open |
| DR7 | phase margin wrapped, wrong 0 dB crossing | tests/test_loop_measures.py: pm -10 deg prints negative, three crossings read the last, no downward crossing fails; tests/test_loop_probe.py compares the probe with open-loop AC | built |
| DR8 | a failed check read as a pass or hidden in pending | signoff/pending has no two_stage wildcard; make klayout-lvs and its open-via fault: none yet (layout:klayout_lvs pending) | part |
| DR9 | search modes (resume, workers, changed spec) change the result | none yet | open |
| DR10 | Miller capacitor left unconnected | signoff's lvs matches cap_cmim w=22u l=22u (within 1 %) with PLUS on nz, MINUS on out; fault open_output_via (Cc's via to out removed) must fail lvs | built |
| DR11 | the area row has no evaluator in the search | none yet | open |

## Second review (cases read from the plan, nothing simulated by the reviewer)

Each case below held for the plan. The run named is the shortest one that shows it here.

| case | what fails under the plan | run here | status |
|---|---|---|---|
| 1 | `make` sizes into build/size/ but lays out and signs off designs/, the old amplifier, and can print SIGNOFF PASS for a sizing never laid out | none: there is no search yet, so the committed hand sizing is the one `make` signs off | not built: the rule is in the Makefile's comment and signoff/pending (search:make_flow) |
| 2 | the benches fix the bias current (10 uA into ibias); a PMOS-pair sizing (current out of the pin) or a 5 uA sizing is judged at the wrong bias, and nothing tells the user the value or direction | tests/test_supply_offset.py: supply.sp reads 105 uA on a 100 uA cell with 5 uA into the pin and with 5 uA out of it | fixed for the benches: designs/two_stage/bias.spice holds the signed current and every bench reads it; the search and the datasheet: not built (search:bias_current, views:datasheet) |
| 3 | the search minimises the sum of W x L (about 40 % of the box) while the area row is the box, so a larger layout can win | none: no search yet | not built: the rule is in signoff/pending (search:objective_box) |
