# =============================================================================
# Makefile  benches, tests and datasheet tables of the Coomag converter
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  ?= signoff/mdc.toml
CORNER  ?= tt_27C_1v80
BENCH   ?= mop_loop
FIELD   ?= 50
RUN     ?= latest

.PHONY: help test unit signoff bench convert tables records clean run-name crossings mismatch trim-sweep offset-transient \
	mismatch-corners crossings-record mismatch-record trim-sweep-record offset-transient-record noise-split \
	noise-split-record

# --- Help --------------------------------------------------------------------
# Every target carries its line after a double hash
help: ## lists every target
	@grep -hE '^[a-z][a-z-]*:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z-]+):.*## (.*)/\1\t\2/' \
		| awk -F '\t' '{ printf "  make %-26s %s\n", $$1, $$2 }'

# --- Tests -------------------------------------------------------------------
test: unit ## the tests of the project's code, after make extract

unit: extract ## the same as make test
	$(PYTHON) -m pytest -q tests

# --- Sign-off and benches ----------------------------------------------------------
signoff: extract ## signoff run on CONFIG (signoff/mdc.toml), whole, about 25 min on 8 cores
	$(SIGNOFF) run $(CONFIG)

bench: extract ## one bench of CONFIG at one corner: make bench BENCH=mop_loop CORNER=tt_27C_1v80
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

convert: ## the main job, one reading at FIELD mT (default 50) at typical
	$(PYTHON) -m benches.convert --field $(FIELD)

# --- Datasheet tables ---------------------------------------------------------------
VALUES := build/signoff/mdc/spec/values.csv

tables: run-name ## doc/results.md from the values of the last make signoff: make tables RUN=name
	@test -s $(VALUES) || { echo "make tables: no $(VALUES); run make signoff first (about 25 min), then make tables RUN=name" >&2; exit 1; }
	$(PYTHON) -m tools.tables $(VALUES) doc/results.md --run $(RUN)

# Renews the sweep records in doc/results.md and keeps its table, for when the values of
# the sign-off run are not at hand
records: ## renews the sweep records in doc/results.md, keeping its table
	$(PYTHON) -m tools.tables doc/results.md --records-only

# --- Sweeps outside CI ---------------------------------------------------------------
# Each target runs its sweep, then writes doc/records/<target>.md through its -record
# target, which can be run again on the same build folder. The times of every run go
# to a .time file beside its folder (wall, user and system seconds).
SWEEP_CORNERS ?= tt_27C_1v80 ss_m40C_1v62 ff_125C_1v98
JOBS          ?= 5
TIMED          = /usr/bin/time -f "%e %U %S" -o
MISMATCH_DIR  ?= build/mismatch
MISMATCH_RUN  ?=
MISMATCH_CODES = $(if $(MISMATCH_RUN),--mismatch $(MISMATCH_DIR) --mismatch-run $(MISMATCH_RUN))
COMMIT         = { git rev-parse --short HEAD; git status --porcelain --untracked-files=no | grep -q . && echo dirty || echo clean; }

run-name: ## checks that RUN=name is given, for the targets that write a record
	@test "$(origin RUN)" = "command line" || test "$(origin RUN)" = "environment" \
		|| { echo "give the run a name: make $(MAKECMDGOALS) RUN=name" >&2; exit 1; }

crossings: run-name extract ## every block's shortest bench at the corner crossings, outside CI: RUN=name
	rm -rf build/crossings && mkdir -p build/crossings
	$(COMMIT) > build/crossings/commit
	$(TIMED) build/crossings/sim.time $(SIGNOFF) sim crossings/crossings.toml mop_loop ota_loop startup offset mop_headroom \
		--out build/crossings/sim -j $(JOBS); echo $$? > build/crossings/sim.exit
	$(TIMED) build/crossings/convert.time $(SIGNOFF) sim crossings/crossings.toml convert \
		--corner tt_27C_1v80,ss_m40C_1v62,ff_125C_1v62,ss_27C_1v80_rclow,ff_27C_1v80_rchigh \
		--out build/crossings/convert -j 5; echo $$? > build/crossings/convert.exit
	$(MAKE) --no-print-directory crossings-record

crossings-record: run-name ## doc/records/crossings.md from the last make crossings
	$(PYTHON) -m tools.crossings_record build/crossings crossings/crossings.toml doc/records/crossings.md --run $(RUN)

trim-sweep: run-name extract ## the trim searched at 27 C and the offset over temperature and supply: RUN=name
	rm -rf build/trim-sweep && mkdir -p build/trim-sweep
	$(COMMIT) > build/trim-sweep/commit
	$(TIMED) build/trim-sweep/sim.time $(SIGNOFF) sim sweeps/sweeps.toml trim_sweep \
		--corner $(shell echo $(SWEEP_CORNERS) | tr ' ' ',') --out build/trim-sweep/sim -j $(JOBS); \
		echo $$? > build/trim-sweep/sim.exit
	$(MAKE) --no-print-directory trim-sweep-record

trim-sweep-record: run-name ## doc/records/trim-sweep.md from the last make trim-sweep
	$(PYTHON) -m tools.trim_record build/trim-sweep doc/records/trim-sweep.md --run $(RUN) $(MISMATCH_CODES)

mismatch: run-name ## the offset bench's 30 mismatch samples at three corners: RUN=name
	rm -rf $(MISMATCH_DIR)
	$(MAKE) --no-print-directory mismatch-corners
	$(MAKE) --no-print-directory mismatch-record

# Runs the corners named, each into its own folder, so that the corners of one run can be
# split between calls with the cores at hand
mismatch-corners: extract ## the mismatch samples of SWEEP_CORNERS into MISMATCH_DIR, no record
	mkdir -p $(MISMATCH_DIR)
	for corner in $(SWEEP_CORNERS); do \
		rm -rf $(MISMATCH_DIR)/$$corner; \
		$(COMMIT) > $(MISMATCH_DIR)/$$corner.commit; \
		$(TIMED) $(MISMATCH_DIR)/$$corner.time $(SIGNOFF) sim signoff/mdc.toml offset --corner $$corner \
			--samples 30 --out $(MISMATCH_DIR)/$$corner -j $(JOBS); \
		echo $$? > $(MISMATCH_DIR)/$$corner.exit; \
	done

mismatch-record: run-name ## doc/records/mismatch.md from MISMATCH_DIR
	$(PYTHON) -m tools.mismatch_record $(MISMATCH_DIR) doc/records/mismatch.md --run $(RUN)

offset-transient: run-name extract ## converter readings of the worst mismatch samples at 0 mT: RUN=name
	@test -d $(MISMATCH_DIR)/tt_27C_1v80/spec/offset || { echo "make offset-transient reads the samples of make mismatch; run that first" >&2; exit 1; }
	rm -rf build/offset-transient && mkdir -p build/offset-transient
	$(COMMIT) > build/offset-transient/commit
	$(PYTHON) -m tools.transient_record pick $(MISMATCH_DIR)/tt_27C_1v80 > build/offset-transient/samples
	for n in $$(cat build/offset-transient/samples); do \
		( $(TIMED) build/offset-transient/sample_$$n.time $(PYTHON) -m benches.offset_transient \
			$(MISMATCH_DIR)/tt_27C_1v80/spec/offset/tt_27C_1v80_sample_$$n build/offset-transient/sample_$$n \
			> build/offset-transient/sample_$$n.log 2>&1; echo $$? > build/offset-transient/sample_$$n.exit ) & \
	done; wait
	$(MAKE) --no-print-directory offset-transient-record

offset-transient-record: run-name ## doc/records/offset-transient.md from the last make offset-transient
	$(PYTHON) -m tools.transient_record record build/offset-transient $(MISMATCH_DIR)/tt_27C_1v80 \
		doc/records/offset-transient.md --run $(RUN)

# One .noise run of the MOP at tt on the extracted leaves, each device's contribution grouped by
# the nets that it touches
noise-split: run-name extract ## one .noise run of the MOP, each device's share: RUN=name
	rm -rf build/noise-split && mkdir -p build/noise-split
	$(COMMIT) > build/noise-split/commit
	$(PYTHON) -m tools.noise_split build/noise-split doc/records/noise-split.md --run $(RUN)

noise-split-record: run-name ## doc/records/noise-split.md from the last make noise-split
	$(PYTHON) -m tools.noise_split build/noise-split doc/records/noise-split.md --run $(RUN) --record-only

# --- Datasheet curves ------------------------------------------------------------------
# The model's curves come from a model bench run at typical made here; the trim curve reads the
# folder of the last make trim-sweep.
.PHONY: plots-model plots-trim area matplotlib

# matplotlib is installed before any simulation, so that a missing one stops nothing half-way
matplotlib: ## installs matplotlib for the plot targets where it is missing
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	@$(PYTHON) -c "import matplotlib" || { echo "matplotlib could not be installed"; exit 1; }

plots-model: run-name matplotlib extract ## the model's datasheet curves at typical: RUN=name
	rm -rf build/plots/$(RUN)
	$(SIGNOFF) sim $(CONFIG) model --corner tt_27C_1v80 --out build/plots/$(RUN)
	$(PYTHON) -m tools.plots model build/plots/$(RUN)/spec/model/tt_27C_1v80 --run $(RUN)

plots-trim: run-name matplotlib ## the trim curves from the last make trim-sweep: RUN=name
	@test -d build/trim-sweep/sim || { echo "make plots-trim reads the folder of make trim-sweep; run that first" >&2; exit 1; }
	$(PYTHON) -m tools.plots trim build/trim-sweep --run $(RUN)

area: $(DRAWN:%=build/signoff/%/report.json) ## the area of every leaf, from its sign-off run (run where missing)
	$(PYTHON) -m tools.area $(DRAWN)

# A leaf's sign-off run, for its area; the verdict is the leaf's own configuration's
build/signoff/%/report.json: build/layout/%.gds signoff/%.toml
	$(SIGNOFF) run signoff/$*.toml

# --- Layout ----------------------------------------------------------------------
# Every leaf with a script in layout/ is drawn and extracted, and geometry.tcl holds the scripts'
# shared helpers. A failed drawing keeps the last good GDS and prints Magic's errors.
PYTHON_EXE ?= python3
DRAWN      := $(filter-out geometry,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: layout layout-png extract floorplan

layout: $(DRAWN:%=build/layout/%.gds) ## draws every leaf with Magic into build/layout/

# A script may read its sizes from the schematic, so both are prerequisites
build/layout/%.gds: layout/%.tcl cells/%.spice layout/geometry.tcl
	tools/draw_layout.sh $*

# Extracted leaves for the converter's benches, the main job and the sensor test. The leaves whose
# drawn switches are split into many fingers are simulated from a copy with the fingers merged,
# as layout/drawn.toml names them.
MERGED := $(shell sed -n 's|^extracted *= *"build/merged/\(.*\)\.spice"|\1|p' layout/drawn.toml)

extract: $(DRAWN:%=build/extracted/%.spice) $(MERGED:%=build/merged/%.spice) ## draws and extracts every leaf

build/extracted/%.spice: build/layout/%.gds signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml $*

build/merged/%.spice: build/extracted/%.spice tools/merge_extracted.py
	$(PYTHON) -m tools.merge_extracted $*

layout-png: layout ## the leaves' pictures doc/LEAF_layout.png
	for leaf in $(DRAWN); do $(PYTHON_EXE) layout/picture.py build/layout/$$leaf.gds doc/$${leaf}_layout.png || exit 1; done

# The floorplan places every leaf beside the logic's routed block, which the flow bench writes
LOGIC_GDS := build/flow/spec/flow/$(CORNER)/orfs/results/sky130hd/mdc_logic/base/6_final.gds

$(LOGIC_GDS): rtl/mdc_logic.sv flow/config.mk flow/mdc_logic.sdc flow/flow.py
	$(SIGNOFF) sim $(CONFIG) flow --out build/flow
	@test -s $@ || { echo "the flow wrote no $@; see build/flow"; exit 1; }

floorplan: layout $(LOGIC_GDS) ## doc/floorplan.png, the leaves beside the routed logic
	$(PYTHON_EXE) -m layout.floorplan $(LOGIC_GDS) doc/floorplan.png

clean: ## removes build/
	rm -rf build
