# Transmit clock PLL: set-up, benches and tests

SHELL := /bin/bash
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
export TMPDIR ?= /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/txpll_logic_cosim.so
# Bench runs at once in each configuration's sign-off run, each with one ngspice process at
# a time. Most decks are merged and hold about 1 GB, and at most three decks of the whole dco
# (about 3.5 GB each) run together, which keeps the run in memory without swap.
SIGNOFF_JOBS ?= 10
SIGNOFF_WORKERS ?= 1
SIGNOFF_HEAVY ?= 3
RTL := $(wildcard rtl/*.sv rtl/*.v)
PYTHON_EXE ?= /opt/eda/bin/python3
CORE_GDS := build/gds/osc_core.gds
CORE_LVS := build/core/osc_core.lvs.spice

.PHONY: all deps cosim lock test pytest test-rtl signoff pending unit osc osc-full div pd power handoff loop logic band-channel core-flat core-lvs-schematic core-forms core-reach core-gds core-png plots clean

all: lock

# Set-up
deps: $(VENV)/.installed

$(VENV)/.installed: tools/install-deps
	tools/install-deps
	touch $@

cosim: $(COSIM)

$(COSIM): $(RTL) | deps
	mkdir -p build/cosim && rm -rf build/cosim/txpll_logic_cosim*
	cd build/cosim && ngspice vlnggen -- --top-module txpll_logic_cosim -I$(CURDIR)/rtl $(CURDIR)/rtl/txpll_logic_cosim.v > vlnggen.log 2>&1 || { tail -40 vlnggen.log; exit 1; }
	test -f $@

# Main job: the lock check at the typical corner
lock: deps cosim
	signoff sim signoff/txpll.toml lock --corner tt

# Tests: product measurement code, logic, then sign-off of every configuration
# pytest runs beside the sign-off run and prints when both are done
test: deps cosim
	@mkdir -p build; rm -f build/pytest.log; \
	( python3 -m pytest -q tests > build/pytest.log 2>&1; echo $$? > build/pytest.status ) & \
	$(MAKE) --no-print-directory signoff; signoff_status=$$?; \
	wait; cat build/pytest.log; \
	test "$$(cat build/pytest.status)" = 0 && test $$signoff_status = 0

pytest:
	python3 -m pytest -q tests

test-rtl: deps
	python3 -m pytest -q tests/test_rtl.py

# Configurations run side by side, each into its own log, which is printed when its run
# ends. In series the core's checks would come before the lock bench, which ends the run.
signoff: $(CORE_GDS) $(CORE_LVS)
	@mkdir -p build; status=0; declare -A runs; \
	for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "signoff run $$config, log in $$log"; \
	  TXPLL_WORKERS=$(SIGNOFF_WORKERS) TXPLL_HEAVY_SLOTS=$(SIGNOFF_HEAVY) \
	    signoff run -j $(SIGNOFF_JOBS) $$config > $$log 2>&1 & \
	  runs[$$!]=$$config; \
	done; \
	while (( $${#runs[@]} )); do \
	  pid=; wait -n -p pid; code=$$?; \
	  test -n "$$pid" || { echo "lost track of a signoff run"; status=1; break; }; \
	  config=$${runs[$$pid]}; unset "runs[$$pid]"; \
	  echo; echo "signoff run $$config ended with exit status $$code:"; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  test $$code = 0 || status=1; \
	done; \
	echo; $(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "Pending rows (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending || true

# One target a bench, typical corner
unit: deps
	signoff sim signoff/txpll.toml unit --corner tt --samples 20

OSC_TT := build/signoff/txpll.sim.osc/spec/osc/tt

osc: deps
	signoff sim signoff/txpll.toml osc --corner tt
	python3 -m txpll.plots tuning $(OSC_TT)/band_curve.csv doc/plots/tuning_tt.png

# Every band in the curve, and the local gains at all eight quarter ends in all three drift
# states, outside CI (about six CPU-hours a corner), from the header and cell netlist of an
# osc run at the same corner, which it runs first. `make osc-full` runs tt and
# `make osc-full OSC_CORNER=ss` runs ss. The corner's supply and temperature are the specification's.
# OSC_FULL_WORKERS sets the decks at a time of the --all run (two by default).
OSC_CORNER ?= tt
OSC_FULL_ENV_tt := SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27
OSC_FULL_ENV_ss := SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.71 SIGNOFF_TEMP=125
OSC_FULL_ENV_ff := SIGNOFF_PROCESS=ff SIGNOFF_VDD=1.89 SIGNOFF_TEMP=-40
OSC_FULL_WORKERS ?= 2
OSC_RUN = build/osc-full-run-$(OSC_CORNER)/spec/osc/$(OSC_CORNER)
osc-full: deps
	test -n "$(OSC_FULL_ENV_$(OSC_CORNER))" || { echo "OSC_CORNER must be tt, ss or ff"; exit 1; }
	signoff sim signoff/txpll.toml osc --corner $(OSC_CORNER) --out build/osc-full-run-$(OSC_CORNER)
	rm -rf build/osc-full-$(OSC_CORNER) && mkdir -p build/osc-full-$(OSC_CORNER)
	env SIGNOFF_CORNER=$(OSC_CORNER) $(OSC_FULL_ENV_$(OSC_CORNER)) SIGNOFF_SEED= \
	  SIGNOFF_HEADER=$(OSC_RUN)/header.spice SIGNOFF_NETLIST=$(OSC_RUN)/cells.spice \
	  SIGNOFF_DIR=$(CURDIR)/build/osc-full-$(OSC_CORNER) python3 benches/osc.py --all --workers $(OSC_FULL_WORKERS)

div: deps
	signoff sim signoff/txpll.toml div --corner tt

power: deps
	signoff sim signoff/txpll.toml power --corner tt

# The hand-off bench as CI runs it: the frequency form at tt with the 20 mismatch samples of
# the capacitance form, then the frequency form at ss and ff. One deck a run keeps two ngspice
# runs.
handoff: deps
	TXPLL_WORKERS=1 signoff sim signoff/txpll.toml handoff --corner tt -j 2 --out build/handoff-tt
	TXPLL_WORKERS=1 signoff sim signoff/txpll.toml handoff --corner ss,ff --samples 0 -j 2 --out build/handoff

# Block measurements, ISF, .noise and the phase-domain model at typical
loop: deps
	signoff sim signoff/txpll.toml loop --corner tt --out build/loop

pd: deps
	signoff sim signoff/txpll.toml pd --corner tt --samples 20 -j 2

logic: deps
	signoff sim signoff/txpll.toml logic --corner tt

# Band devices split into series segments against the drawn array, at ss (band 80) and ff
# (band 255) on merged decks, outside CI. One deck a corner at a time keeps two ngspice runs.
band-channel: deps
	TXPLL_WORKERS=1 signoff sim benches/band_channel/band_channel.toml band_channel --corner ss,ff \
	  --samples 0 -j 2 --out build/band-channel

# The core in the flat form that its extraction will take (net x1/n as x1_n, devices renumbered),
# and the osc, loop and lock benches at tt on it beside their runs on the cell files, outside CI
CORE_FLAT := build/core/osc_core.flat.spice
CORE_FORM_BENCHES := osc loop lock

$(CORE_FLAT): cells/osc_core.spice cells/osc_stage.spice cells/fine_unit.spice txpll/core.py | deps
	python3 -m txpll.core cells/osc_core.spice cells/osc_stage.spice cells/fine_unit.spice --out $@

core-flat: $(CORE_FLAT)

# The core's schematic for LVS, without the wire estimates that its extraction replaces
$(CORE_LVS): cells/osc_core.spice cells/osc_stage.spice cells/fine_unit.spice txpll/core.py | deps
	python3 -m txpll.core --lvs cells/osc_core.spice cells/osc_stage.spice cells/fine_unit.spice --out $@

core-lvs-schematic: $(CORE_LVS)

# The core bench at tt on the drawn core's extraction, or on its LVS schematic with
# CORE_REACH_FLAGS=--schematic
CORE_REACH_FLAGS ?=
core-reach: deps $(CORE_GDS) $(CORE_LVS)
	signoff sim signoff/core.toml core --corner tt $(CORE_REACH_FLAGS)

# The drawn core, written by its klayout script
$(CORE_GDS): layout/osc_core.py
	mkdir -p $(@D)
	$(PYTHON_EXE) layout/osc_core.py $@

core-gds: $(CORE_GDS)

# The layout's picture in the docs
core-png: $(CORE_GDS)
	$(PYTHON_EXE) layout/plot.py $(CORE_GDS) doc/plots/osc_core_layout.png

core-forms: deps cosim $(CORE_FLAT)
	@status=0; \
	for bench in $(CORE_FORM_BENCHES); do \
	  signoff sim signoff/txpll.toml $$bench --corner tt --schematic -D core=cells/osc_core.spice \
	    --out build/core-forms/cells/$$bench || status=1; \
	  signoff sim signoff/txpll.toml $$bench --corner tt --schematic -D core=$(CORE_FLAT) \
	    --out build/core-forms/flat/$$bench || status=1; \
	done; \
	exit $$status

# Plots from the last tt runs of the osc and lock benches
plots: deps
	python3 -m txpll.plots tuning $(OSC_TT)/band_curve.csv doc/plots/tuning_tt.png
	python3 -m txpll.lock_plot $(LOCK_TT)/lock/settle_cycles.csv doc/plots/lock_tt.png

clean:
	rm -rf build .pytest_cache

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
# (osc in its CI form). Results are recorded in doc/notes/crossings.rst.
# These runs use spare cycles of a shared machine, so they run niced, with one ngspice a
# corner and one deck of the whole dco at a time.
CROSSINGS := ss_cold,ff_hot_low,ss_passives_low,ff_passives_high
.PHONY: crossings
crossings: deps
	@status=0; \
	for bench in pd unit div osc; do \
	  TXPLL_WORKERS=1 TXPLL_HEAVY_SLOTS=1 nice -n 19 \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 2 \
	    --out build/crossings/$$bench || status=1; \
	done; \
	exit $$status
