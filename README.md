# cutline-sizer

Sizes least-area op-amps on IHP SG13G2 (kit ihp-sg13g2, 1.2 V CMOS) from a specification
file, lays them out from the kit's PCells, and signs them off with `signoff`. Python 3.11.
For now the committed, hand-sized two_stage design is laid out and signed off; the search
that sizes it comes later.

## Two commands

| command | does |
|---|---|
| `make` | the main job on specs/two_stage.yaml: for now, lays out and signs off the committed hand-sized design, the only sizing there is; once the search exists it will size, adopt, lay out and sign off, in that order |
| `make test` | builds build/venv, runs the tests, lays out, runs `signoff run signoff/two_stage.toml`, prints signoff/pending |

The project needs `signoff`, ngspice, KLayout, Magic, netgen and the kit in
$PDK_ROOT/ihp-sg13g2 (PDK_ROOT default /opt/pdk). They are installed with the machine, not by
the project. CI runs .ci/run: it installs what it uses, checks those tools, runs `make test`,
and fails if anything under designs/ changed.

`signoff` ends on one verdict line:

| last line | means |
|---|---|
| SIGNOFF PASS | every check passed: only this is signed off |
| SIGNOFF OPEN | every failing item is listed in signoff/pending; exit 0, CI passes, not signed off |
| SIGNOFF FAIL, SIGNOFF ERROR | a failure not in signoff/pending, or a configuration it can't read; CI fails |

## Where things are

| path | holds |
|---|---|
| specs/ | specification files, YAML or TOML, one schema |
| src/cutline/ | the sizing tool: spec.py reads and checks a spec, kit.py gives kit paths and corners, ngspice.py runs one deck and reads its figures, layout/ lays two_stage out in KLayout |
| benches/two_stage/ | ngspice decks that signoff runs |
| designs/two_stage/ | the committed design: two_stage.spice, the sized netlist; bias.spice, its bias current (10 uA into pin ibias), read by every bench |
| signoff/ | two_stage.toml (sign-off set-up), *.limits.toml (locked copies, never edited), pending |
| tests/ | pytest; tests/cases/ holds the files the tests read |
| docs/review.md | the design-review findings and the test or run that covers each |
| build/ | all that is built (venv, GDS, sign-off reports); never committed |
