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

.PHONY: test unit signoff bench convert tables clean run-name crossings mismatch trim-sweep offset-transient

# --- Tests -------------------------------------------------------------------
test: unit

unit:
	$(PYTHON) -m pytest -q tests

# --- Sign-off and benches ----------------------------------------------------------
signoff:
	$(SIGNOFF) run $(CONFIG)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

convert:
	$(PYTHON) benches/convert.py --field $(FIELD)

# --- Datasheet tables ---------------------------------------------------------------
tables:
	$(PYTHON) tools/tables.py build/signoff/mdc/spec/values.csv doc/results.md --run $(RUN)

# --- Sweeps outside CI ---------------------------------------------------------------
# Each target runs its sweep, then writes doc/records/<target>.md. The times of every
# signoff call go to a .time file beside its folder (wall, user and system seconds).
SWEEP_CORNERS ?= tt_27C_1v80 ss_m40C_1v62 ff_125C_1v98
JOBS          ?= 5
TIMED          = /usr/bin/time -f "%e %U %S" -o
COMMIT         = { git rev-parse --short HEAD; git status --porcelain --untracked-files=no | grep -q . && echo dirty || echo clean; }

run-name:
	@test "$(origin RUN)" = "command line" || test "$(origin RUN)" = "environment" \
		|| { echo "give the run a name: make $(MAKECMDGOALS) RUN=name"; exit 1; }

crossings: run-name
	rm -rf build/crossings && mkdir -p build/crossings
	$(COMMIT) > build/crossings/commit
	$(TIMED) build/crossings/sim.time $(SIGNOFF) sim crossings/crossings.toml mop_loop ota_loop startup offset \
		--out build/crossings/sim -j $(JOBS); echo $$? > build/crossings/sim.exit
	$(PYTHON) tools/crossings_record.py build/crossings crossings/crossings.toml doc/records/crossings.md --run $(RUN)

trim-sweep: run-name
	rm -rf build/trim-sweep && mkdir -p build/trim-sweep
	$(COMMIT) > build/trim-sweep/commit
	$(TIMED) build/trim-sweep/sim.time $(SIGNOFF) sim sweeps/sweeps.toml trim_sweep \
		--corner $(shell echo $(SWEEP_CORNERS) | tr ' ' ',') --out build/trim-sweep/sim -j $(JOBS); \
		echo $$? > build/trim-sweep/sim.exit
	$(PYTHON) tools/trim_record.py build/trim-sweep doc/records/trim-sweep.md --run $(RUN)

mismatch: run-name
	rm -rf build/mismatch && mkdir -p build/mismatch
	$(COMMIT) > build/mismatch/commit
	for corner in $(SWEEP_CORNERS); do \
		$(TIMED) build/mismatch/$$corner.time $(SIGNOFF) sim signoff/mdc.toml offset --corner $$corner \
			--samples 30 --out build/mismatch/$$corner -j $(JOBS); \
		echo $$? > build/mismatch/$$corner.exit; \
	done
	$(PYTHON) tools/mismatch_record.py build/mismatch doc/records/mismatch.md --run $(RUN)

clean:
	rm -rf build
