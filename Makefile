SIGNOFF ?= signoff
PYTHON ?= python3
# KLayout's Python module lives in the EDA Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CONFIGS = signoff/sultank.toml signoff/gm_cell.toml signoff/varactor.toml signoff/bank.toml
CROSSINGS = ss_cold_high_vdd ff_hot_low_vdd ff_rc_high ss_rc_low tt_cold tt_hot slow_hot fast_cold

.PHONY: all main test unit layout figures signoff crossings calmismatch qspread trimmed enable clean FORCE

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

# Every configuration runs at once, and each prints its report when it ends. One that fails does not
# stop the others, and make then fails.
signoff: layout
	$(MAKE) -k -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%: FORCE
	$(SIGNOFF) run signoff/$*.toml

# Crossings of the specification's ranges, outside CI, one run a corner (make -j4 crossings runs four
# at once); the results go into doc/design_notes.md
crossings: $(CROSSINGS:%=build/crossings/%.txt)
	cat $^

build/crossings/%.txt: FORCE
	mkdir -p build/crossings
	$(SIGNOFF) sim crossings/sultank_crossings.toml main op settle bands --corner $* --samples 0 -j 2 \
	  --out build/crossings/$* > $@ 2>&1 || { cat $@; exit 1; }

# One line of figures for every run folder that $(1) names, read from the log $(2) in it, with the
# figures $(3), in run order into $(4), where a run that printed no figure shows "none"
define figure_lines
for run in $$(ls -d $(1) | sort -V); do \
  awk -v run=$$(basename $$run) -v wanted="$(3)" \
    'BEGIN { count = split(wanted, names); line = run } \
     $$2 == "=" { value[$$1] = $$3 } \
     END { for (i = 1; i <= count; i++) line = line " " names[i] " " (names[i] in value ? value[names[i]] : "none"); print line }' \
    $$run/$(2); \
done | tee $(4)
endef

# One line of figures for every calibration run under $(1)/runs, in $(1)/samples.txt
CALIBRATION_FIGURES = code amplitude_mv amplitude_error_pct status_faults loop_below_mv loop_above_mv vthr_first_mv vthr_drift_mv core_ma
calibration_lines = $(call figure_lines,$(1)/runs/spec/calibration/*,command.log,$(CALIBRATION_FIGURES),$(1)/samples.txt)

# Calibration at tt under 10 mismatch samples of the whole macro, outside CI, three runs at a time,
# the nominal run included
calmismatch:
	rm -rf build/calmismatch
	mkdir -p build/calmismatch
	status=0; \
	$(SIGNOFF) sim calmismatch/sultank_calmismatch.toml calibration --corner tt -j 3 --out build/calmismatch/runs \
	  > build/calmismatch/sim.txt 2>&1 || status=1; \
	$(call calibration_lines,build/calmismatch); \
	grep '^row ' build/calmismatch/sim.txt; \
	exit $$status

# The calibration bench with the inductor's Q at 9 and 15 at every corner, outside CI, six runs at once
QSPREAD_JOBS ?= 6
QSPREAD_CORNERS = tt_q9,slow_q9,fast_q9,tt_q15,slow_q15,fast_q15

qspread:
	rm -rf build/qspread
	mkdir -p build/qspread
	status=0; \
	$(SIGNOFF) sim qspread/sultank_qspread.toml calibration --corner $(QSPREAD_CORNERS) --samples 0 -j $(QSPREAD_JOBS) \
	  --out build/qspread/runs > build/qspread/sim.txt 2>&1 || status=1; \
	$(call calibration_lines,build/qspread); \
	grep '^row ' build/qspread/sim.txt; \
	exit $$status

# Every bench that reads the tail code, at the codes that the calibration bench lands on, outside CI.
# The calibration, threshold and logic benches do not read trim_code, so they are left out.
TRIMMED_CORNERS = tt_trimmed,slow_trimmed,fast_trimmed
TRIMMED_BENCHES = main op startup tuning bands settle pushing model

trimmed:
	rm -rf build/trimmed
	mkdir -p build/trimmed
	status=0; \
	$(SIGNOFF) sim trimmed/sultank_trimmed.toml $(TRIMMED_BENCHES) --corner $(TRIMMED_CORNERS) -j 8 \
	  --out build/trimmed/runs > build/trimmed/sim.txt 2>&1 || status=1; \
	grep '^row ' build/trimmed/sim.txt; \
	exit $$status

# The enable conditions, outside CI. The re-enable bench holds en low for each of REENABLE_LOW after an
# on period at every corner, and for REENABLE_EDGE at the other end of the temperature range too (-40 and
# 85 C), and reads the settled current with en low; the settle bench then compares the frequency after
# enable with a part whose bias sits at its DC operating levels. One line a run in build/enable/runs.txt.
REENABLE_LOW = 200n,225n,250n,275n,300n,325n,350n,400n,500n,600n,800n,1000n
REENABLE_EDGE = 275n,300n,325n,350n,400n
REENABLE_FIGURES = t_low_ns delay_at_rise_v oneshot_ns restart_t90_ns restart_hold_pct idd_restart_ma f_restart_offset_mhz restarted idd_low_start_ua idd_low_settled_ua

enable: layout
	rm -rf build/enable
	mkdir -p build/enable
	status=0; \
	$(SIGNOFF) sim enable/sultank_enable.toml reenable --corner tt,slow,fast --at t_low=$(REENABLE_LOW) -j 8 \
	  --out build/enable/corners > build/enable/corners.txt 2>&1 || status=1; \
	$(SIGNOFF) sim enable/sultank_enable.toml reenable --corner tt,slow,fast --at temp=-40,85 --at t_low=$(REENABLE_EDGE) -j 8 \
	  --out build/enable/temperatures > build/enable/temperatures.txt 2>&1 || status=1; \
	$(SIGNOFF) sim enable/sultank_enable.toml settle_operating --corner tt,slow,fast -j 3 \
	  --out build/enable/settle > build/enable/settle.txt 2>&1 || status=1; \
	$(call figure_lines,build/enable/corners/spec/reenable/* build/enable/temperatures/spec/reenable/*,post.log,$(REENABLE_FIGURES),build/enable/runs.txt); \
	grep '^settle_operating' build/enable/settle.txt; \
	exit $$status

FORCE:

clean:
	rm -rf build
