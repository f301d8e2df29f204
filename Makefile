SIGNOFF ?= signoff
PYTHON ?= python3
# KLayout's Python module lives in the EDA Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CONFIGS = signoff/sultank.toml signoff/gm_cell.toml signoff/varactor.toml signoff/bank.toml
CROSSINGS = ss_cold_high_vdd ff_hot_low_vdd ff_rc_high ss_rc_low tt_cold tt_hot slow_hot fast_cold

.PHONY: all main test unit layout figures signoff crossings calmismatch clean FORCE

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

# Calibration at tt under 10 mismatch samples of the whole macro, outside CI, three runs at a time.
# Every run, the nominal one included, gets a line in build/calmismatch/samples.txt, and a run that
# printed no figure shows "none" there.
CALIBRATION_FIGURES = code amplitude_mv amplitude_error_pct status_faults loop_below_mv loop_above_mv vthr_first_mv vthr_drift_mv

calmismatch:
	rm -rf build/calmismatch
	mkdir -p build/calmismatch
	status=0; \
	$(SIGNOFF) sim calmismatch/sultank_calmismatch.toml calibration --corner tt -j 3 --out build/calmismatch/runs \
	  > build/calmismatch/sim.txt 2>&1 || status=1; \
	for run in $$(ls build/calmismatch/runs/spec/calibration | sort -V); do \
	  awk -v run=$$run -v wanted="$(CALIBRATION_FIGURES)" \
	    'BEGIN { count = split(wanted, names); line = run } \
	     $$2 == "=" { value[$$1] = $$3 } \
	     END { for (i = 1; i <= count; i++) line = line " " names[i] " " (names[i] in value ? value[names[i]] : "none"); print line }' \
	    build/calmismatch/runs/spec/calibration/$$run/command.log; \
	done | tee build/calmismatch/samples.txt; \
	grep '^row ' build/calmismatch/sim.txt; \
	exit $$status

FORCE:

clean:
	rm -rf build
