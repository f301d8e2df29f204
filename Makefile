SIGNOFF ?= signoff
PYTHON ?= python3
# KLayout's Python module lives in the EDA Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CONFIGS = signoff/sultank.toml signoff/gm_cell.toml signoff/varactor.toml signoff/bank.toml
CROSSINGS = ss_cold_high_vdd ff_hot_low_vdd ff_rc_high ss_rc_low tt_cold tt_hot slow_hot fast_cold

.PHONY: all main test unit layout figures signoff crossings clean FORCE

all: main

# Typical main bench: frequency, swing and supply current
main: layout
	$(SIGNOFF) sim signoff/sultank.toml main --corner tt

# What CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(LAYOUT_PYTHON) layout/core.py build/layout

# Datasheet plots from a full signoff run, for example make figures RUN="signoff run of main at <commit>"
# The EDA Python has KLayout but no matplotlib, and python3 here sees both. CI does not make the plots.
figures:
	$(PYTHON) doc/figures/plots.py --root build/signoff/sultank --layout build/layout --run "$(RUN)"

# Every configuration runs even when an earlier one fails
signoff: layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Crossings of the specification's ranges, outside CI, one run a corner (make -j4 crossings runs four
# at once); the results go into doc/design_notes.md
crossings: $(CROSSINGS:%=build/crossings/%.txt)
	cat $^

build/crossings/%.txt: FORCE
	mkdir -p build/crossings
	$(SIGNOFF) sim crossings/sultank_crossings.toml main op settle bands --corner $* --samples 0 -j 2 \
	  --out build/crossings/$* > $@ 2>&1 || { cat $@; exit 1; }

FORCE:

clean:
	rm -rf build
