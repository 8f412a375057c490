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

.PHONY: test unit signoff bench convert tables clean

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

clean:
	rm -rf build
