# cutline-sizer flow
SHELL    := /bin/bash
SPEC     ?= specs/two_stage.yaml
CELL     := $(basename $(notdir $(SPEC)))
# the floorplan and benches follow the spec's topology; the cell is named after the spec file
TOPOLOGY := $(shell sed -nE 's/^topology *[:=] *"?([a-z_]+)"?.*/\1/p' $(SPEC))
# a locked cell is judged by its committed limits; any other spec by limits written from it
SIGNOFF  := $(if $(wildcard signoff/$(CELL).limits.toml),signoff,build/signoff)
LIMITS   ?= $(SIGNOFF)/$(CELL).limits.toml
SIZE_OUT ?= build/size
PYTHON   ?= python3
JOBS     ?= 2
VENV     := build/venv
PY       := $(VENV)/bin/python
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1

.PHONY: all venv tables table-plots fidelity elements stability stability-prescan conditions check-spec signoff-files compare bench-checks \
        size phase-one size-smoke adopt views views-check views-pictures views-loop views-loop-draw veriloga va-check va-checks box-check layout lef check-layout klayout-lvs layout-checks views-checks layout-report signoff signoff-own datasheet mc400 test pending

# the design signed off is the one just sized; each step stops the chain when it fails, and
# size checks the spec against its limits first
all:
	$(MAKE) size
	$(MAKE) adopt
	$(MAKE) layout
	$(MAKE) signoff

venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test,plot]'
	touch $@

# device tables and mismatch.json; cutline rebuilds only a table whose deck or header changed
tables: venv
	$(PY) -m cutline tables --jobs $(JOBS) --out build/tables

# PNGs for doc/tables.md, written to build/tables/plots
table-plots: venv
	$(PY) -m cutline tables --jobs $(JOBS) --out build/tables --plots build/tables/plots

# the models beside ngspice at every corner, for doc/model-fidelity.md; every sizing runs, and
# the target fails after them when a run of any failed
FIDELITY := two_stage:--netlist:designs/two_stage/two_stage.spice:committed \
            two_stage:--netlist:tests/cases/hand/two_stage.spice:two_stage \
            two_stage:--vars:tests/cases/vars/two_stage_small.yaml:two_stage_small \
            two_stage:--vars:tests/cases/vars/two_stage_pmos.yaml:two_stage_pmos \
            folded_cascode:--vars:tests/cases/vars/folded_cascode.yaml:folded_cascode
fidelity: tables
	@status=0; for entry in $(FIDELITY); do \
	    IFS=: read -r spec source file name <<< "$$entry"; \
	    $(PY) -m cutline model specs/$$spec.yaml $$source $$file --simulate build/fidelity/$$name \
	        --jobs $(JOBS) || status=1; \
	done; exit $$status

# the two_stage model beside ngspice's operating point, element by element, for
# doc/model-fidelity.md
elements: tables
	$(PY) -m cutline elements specs/two_stage.yaml --netlist designs/two_stage/two_stage.spice \
	    --corner tt_27 ss_m40 ff_m40 --out build/elements

# Routh verdict against .pz and a step: the study's grid on the hand sizing at tt_27, and a grid
# off it on the committed design at ss_125 and ff_m40; fails on a row signoff/pending lacks or keeps
stability: tables
	$(PY) -m cutline stability --study study --jobs $(JOBS) --out build/stability \
	    --pending signoff/pending
	$(PY) -m cutline stability --grid tests/cases/stability/off_grid.grid --corner ss_125 \
	    --netlist designs/two_stage/two_stage.spice --jobs $(JOBS) --out build/stability/ss_125 \
	    --pending signoff/pending
	$(PY) -m cutline stability --grid tests/cases/stability/off_grid.grid --corner ff_m40 \
	    --netlist designs/two_stage/two_stage.spice --jobs $(JOBS) --out build/stability/ff_m40 \
	    --pending signoff/pending

# the wide pre-scan that placed the study's grid
stability-prescan: tables
	$(PY) -m cutline stability --study prescan --jobs $(JOBS) --out build/stability

# the closed-loop polynomials and Routh conditions as sympy prints them (about a minute)
conditions: venv
	$(PY) -m cutline stability --conditions > build/conditions.txt
	@echo "wrote build/conditions.txt"

# a spec without locked limits gets NAME.limits.toml, NAME.toml and their benches in build/signoff/
signoff-files: venv
ifeq ($(SIGNOFF),build/signoff)
	$(PY) -m cutline signoff-files $(SPEC) --out build/signoff
else
	@echo "signoff/$(CELL).limits.toml is locked; signoff/$(CELL).toml judges $(CELL)"
endif

# the spec must equal the limits that will judge it, or nothing is sized or signed off
check-spec: signoff-files
	$(PY) -m cutline check-spec $(SPEC) --limits $(LIMITS)

# least-area search into $(SIZE_OUT)/STUDY/; fails when no design is feasible. It begins from
# nothing (phase one on the model, its least boxes on the benches) unless START names a design,
# a sizing.json or a file of design variables; SEED replaces the spec's seed.
START ?=
SEED ?=
SIZE_FLAGS = $(if $(START),--start $(START)) $(if $(SEED),--seed $(SEED))
size: tables check-spec
	$(PY) -m cutline size $(SPEC) --jobs $(JOBS) --out $(SIZE_OUT) $(SIZE_FLAGS)

# phase one alone on the model, up to a fixed count of trials and stopping at the first design
# that meets every rule; fails when none does
PHASE_ONE_TRIALS ?= 2000
PHASE_ONE_STOP ?= 1
phase-one: tables check-spec
	$(PY) -m cutline phase-one $(SPEC) --trials $(PHASE_ONE_TRIALS) --stop $(PHASE_ONE_STOP) --jobs $(JOBS) \
	    --out build/phase-one

# each bench of the committed design beside a second simulation or a hand calculation at tt_27
bench-checks: tables
	$(PY) -m cutline bench-checks --out build/benchcheck

# the model-guided search against plain Optuna, three seeds (doc/search.md); it never adopts
COMPARE_SPEC ?= tests/cases/specs/compare_10m.yaml
COMPARE_TRIALS ?= 600
compare: tables
	$(PY) -m cutline compare $(COMPARE_SPEC) --trials $(COMPARE_TRIALS) --seeds 1 2 3 --jobs $(JOBS) \
	    --out build/compare

# CI's search on the spec's ci_trials; it never adopts
size-smoke: tables check-spec
	$(PY) -m cutline size $(SPEC) --smoke --jobs $(JOBS) --out $(SIZE_OUT)

# with views, which it calls, and veriloga the only rules that write designs/. The adopted netlist
# is laid out again and its LEF written before the copy.
adopt: venv
	$(PY) -m cutline adopt $(SPEC) --out $(SIZE_OUT) $(SIZE_FLAGS)
	$(MAKE) views SPEC=$(SPEC)
	$(MAKE) lef SPEC=$(SPEC)
	cp build/lef/$(CELL).lef designs/$(CELL)/$(CELL).lef
	$(PY) scripts/fault-patches $(CELL)

# the xschem schematic and symbol of an adopted block, drawn from its sized netlist
views: venv
	$(PY) -m cutline views $(SPEC)

# xschem's netlist of the schematic against the sized netlist; needs xschem and the kit
views-check: venv
	$(PY) -m cutline views-check $(SPEC)

# the views again and their SVGs in doc/views/
views-pictures: venv
	$(PY) -m cutline views $(SPEC) --pictures doc/views

# the loop-gain testbench of the block's symbol, netlisted by xschem, against loop.sp at tt_27
views-loop: venv
	$(PY) -m cutline views-loop $(SPEC)

# benches/two_stage/xschem/loop_tb.sch drawn again from loop.sp, and its SVG in doc/views/
views-loop-draw: venv
	$(PY) -m cutline views-loop-draw --picture doc/views/loop_tb.sch.svg

# the Verilog-A macromodel of a signed-off block, written from the tt_27 figures of its last signoff
# run in build/signoff/CELL/
veriloga: venv
	$(PY) -m cutline veriloga $(SPEC)

# the macromodel compiled into build/va/CELL.osdi and run beside the sized netlist at tt_27; SCALE
# multiplies parameters of the model for one run (SCALE=pole1_hz=2)
SCALE ?=
va-check: venv
	$(PY) -m cutline va-check $(SPEC) $(foreach item,$(SCALE),--scale $(item))

# the model's box estimate against the drawn box on ten sizings drawn over the search's space
box-check: tables
	$(PY) scripts/box-check 10 29

# layout from the sized netlist
layout: build/gds/$(CELL).gds
build/gds/$(CELL).gds: designs/$(CELL)/$(CELL).spice $(wildcard src/cutline/layout/*.py) scripts/klayout-run
	mkdir -p build/gds
	scripts/klayout-run -r src/cutline/layout/$(TOPOLOGY).py -rd netlist=designs/$(CELL)/$(CELL).spice \
	    -rd gds=$@ -rd cell=$(CELL)

# block LEF of the drawn cell; the kit's layer map is copied into build/ for the run
lef: build/lef/$(CELL).lef
build/lef/$(CELL).lef: build/gds/$(CELL).gds build/lef/sg13g2.map src/cutline/lef.py | $(VENV)/.done
	$(PY) -m cutline lef $< --cell $(CELL) --netlist designs/$(CELL)/$(CELL).spice --map build/lef/sg13g2.map \
	    --out $@

build/lef/sg13g2.map: $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
	mkdir -p build/lef
	cp $< $@

# the layout rule script and the kit's KLayout LVS on the drawn cell; src/ comes first, so a
# planted copy runs its own code
check-layout: layout | $(VENV)/.done
	PYTHONPATH=src $(PY) -m cutline check-layout build/gds/$(CELL).gds --cell $(CELL)

klayout-lvs: layout | $(VENV)/.done
	PYTHONPATH=src $(PY) -m cutline klayout-lvs build/gds/$(CELL).gds --netlist designs/$(CELL)/$(CELL).spice \
	    --cell $(CELL) --out build/klayout-lvs/$(CELL)

# area split and matched centroids read back from the GDS, and the picture in doc/layout/
layout-report: layout
	mkdir -p build/layout
	scripts/klayout-run -r src/cutline/layout/measure.py -rd gds=build/gds/$(CELL).gds -rd cell=$(CELL) \
	    -rd netlist=designs/$(CELL)/$(CELL).spice > build/layout/$(CELL).txt
	scripts/klayout-run -r src/cutline/layout/picture.py -rd gds=build/gds/$(CELL).gds \
	    -rd png=doc/layout/$(CELL).png -rd width=1000
	cat build/layout/$(CELL).txt

signoff: layout lef check-spec
	signoff run $(SIGNOFF)/$(CELL).toml

# datasheets/CELL.md and its plots in datasheets/CELL/, from the report of the last sign-off run in
# build/signoff/CELL/. The report records no commit or date, so RUN_COMMIT and RUN_DATE give
# them, and the commit is checked against the report's input hashes. Waveforms signoff did not
# keep come from its own decks run again into build/datasheet/CELL/.
RUN_COMMIT ?=
RUN_DATE ?=
RUN_COMMAND ?=
datasheet: venv
	$(PY) -m cutline datasheet $(SPEC) $(if $(RUN_COMMIT),--run-commit $(RUN_COMMIT)) \
	    $(if $(RUN_DATE),--run-date $(RUN_DATE)) $(if $(RUN_COMMAND),--run-command "$(RUN_COMMAND)") \
	    --command "make datasheet SPEC=$(SPEC)"

# the offset bench on the last sign-off's extracted netlist at tt_27 over seeds 1 to MC_SAMPLES,
# one ngspice run at a time, into build/mc400/CELL/
MC_SAMPLES ?= 400
mc400: venv
	$(PY) -m cutline mc400 $(SPEC) --samples $(MC_SAMPLES) --corner tt_27 \
	    --command "make mc400 SPEC=$(SPEC)$(if $(filter-out 400,$(MC_SAMPLES)), MC_SAMPLES=$(MC_SAMPLES))"

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the adopted blocks of the project's own specs: a spec in specs/ without locked limits whose
# design is committed
OWN_SPECS := $(foreach s,$(wildcard specs/*.yaml),$(if $(wildcard signoff/$(basename $(notdir $(s))).limits.toml),,$(if $(wildcard designs/$(basename $(notdir $(s)))/sizing.json),$(s))))

# every adopted own block, laid out and signed off against the files written from its spec
signoff-own:
	@for spec in $(OWN_SPECS); do \
	    $(MAKE) signoff SPEC=$$spec || exit 1; \
	done

# the layout rule script and the kit's KLayout LVS on every adopted block
layout-checks:
	@for spec in specs/two_stage.yaml $(OWN_SPECS); do \
	    $(MAKE) check-layout klayout-lvs SPEC=$$spec || exit 1; \
	done

# every adopted block's xschem netlist against its sized netlist, and its loop testbench beside loop.sp
views-checks:
	@for spec in specs/two_stage.yaml $(OWN_SPECS); do \
	    $(MAKE) views-check views-loop SPEC=$$spec || exit 1; \
	done

# every adopted block's macromodel written again from the sign-off run just made, equal to the
# committed one but for its first line, which names the run, and checked beside its netlist. A
# model is written only from a SIGNOFF PASS, so a block whose sign-off is open is passed over
# only while signoff/pending holds its row views:CELL:veriloga.
va-checks:
	@for spec in specs/two_stage.yaml $(OWN_SPECS); do \
	    cell=$$(basename $$spec .yaml); \
	    if $(PY) -c "import json, sys; sys.exit(json.load(open('build/signoff/$$cell/report.json'))['verdict'] != 'OPEN')" \
	            2>/dev/null && grep -q "^views:$$cell:veriloga " signoff/pending; then \
	        echo "va-checks $$cell: sign-off open, model not written again (signoff/pending views:$$cell:veriloga)"; \
	    else \
	        $(PY) -m cutline veriloga $$spec --out build/va/$$cell.written.va \
	            --against designs/$$cell/$$cell.va || exit 1; \
	    fi; \
	    $(MAKE) va-check SPEC=$$spec || exit 1; \
	done

# pytest exits 5 when it collects no test, which fails here too; SIGNOFF OPEN exits 0
test: venv tables
	$(PY) -m pytest -q tests; rc=$$?; [ $$rc -ne 5 ] || echo "pytest ran no test" >&2; exit $$rc
	$(MAKE) stability
	$(MAKE) phase-one
	$(MAKE) size-smoke
	$(MAKE) layout
	$(MAKE) layout-checks
	$(MAKE) views-checks
	$(MAKE) lef
	signoff run signoff/two_stage.toml
	$(MAKE) signoff-own
	$(MAKE) va-checks
	$(MAKE) pending
