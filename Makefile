SIGNOFF ?= signoff
PYTHON ?= python3
# KLayout's Python module lives in the EDA Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CONFIGS = signoff/sultank.toml signoff/gm_cell.toml signoff/varactor.toml signoff/bank.toml
CROSSINGS = ss_cold_high_vdd ff_hot_low_vdd ff_rc_high ss_rc_low tt_cold tt_hot slow_hot fast_cold

.PHONY: all main test unit layout signoff crossings clean

all: main

# Typical main bench: frequency, swing and supply current
main:
	$(SIGNOFF) sim signoff/sultank.toml main --corner tt

# What CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(LAYOUT_PYTHON) layout/core.py build/layout

# Every configuration runs even when an earlier one fails
signoff: layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Crossings of the specification's ranges, outside CI; the results go into doc/design_notes.md
crossings:
	mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim crossings/sultank_crossings.toml main op settle bands --corner $$corner --samples 0 \
	    --out build/crossings/$$corner > build/crossings/$$corner.txt 2>&1 || { echo "$$corner failed"; status=1; }; \
	done; cat build/crossings/*.txt; exit $$status

clean:
	rm -rf build
