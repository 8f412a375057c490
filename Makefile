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

unit: extract

unit:
	$(PYTHON) -m pytest -q tests

# --- Sign-off and benches ----------------------------------------------------------
signoff:
	$(SIGNOFF) run $(CONFIG)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

convert: extract
	$(PYTHON) benches/convert.py --field $(FIELD)

# --- Datasheet tables ---------------------------------------------------------------
tables:
	$(PYTHON) tools/tables.py build/signoff/mdc/spec/values.csv doc/results.md --run $(RUN)

# --- Layout ----------------------------------------------------------------------
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png extract

layout:
	mkdir -p build/layout
	rm -f build/layout/mop_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mop_core.tcl < /dev/null > build/layout/mop_core.log 2>&1 || (tail -20 build/layout/mop_core.log; false)
	test -s build/layout/mop_core.gds

# Extracted core for the main job and the sensor test
extract: layout
	$(SIGNOFF) extract signoff/mop_core.toml mop_core

layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/layout/mop_core.gds doc/mop_core_layout.png

clean:
	rm -rf build
