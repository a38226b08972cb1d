# Transmit clock PLL: set-up, benches and tests

SHELL := /bin/bash
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
export TMPDIR ?= /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/txpll_cosim.so
# Bench runs at once in a whole sign-off run, each with one ngspice process at a time. A dco
# deck holds about 3 GB, so this keeps the run in memory, and ten slots let the long lock
# runs start once the detector's mismatch samples are done.
SIGNOFF_JOBS ?= 10
SIGNOFF_WORKERS ?= 1
RTL := $(wildcard rtl/*.sv rtl/*.v)

.PHONY: all deps cosim lock lock-full test pytest test-rtl signoff pending unit osc osc-full div pd power handoff logic plots clean

all: lock

# Set-up
deps: $(VENV)/.installed

$(VENV)/.installed: tools/install-deps
	tools/install-deps
	touch $@

cosim: $(COSIM)

$(COSIM): $(RTL) | deps
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module txpll_cosim -I$(CURDIR)/rtl $(CURDIR)/rtl/txpll_cosim.v > vlnggen.log 2>&1 || { tail -40 vlnggen.log; exit 1; }
	test -f $@

# Main job: the lock check at the typical corner
lock: deps cosim
	signoff sim signoff/txpll.toml lock --corner tt

# Whole-transistor settling run at typical, outside CI (days of CPU); it takes the
# header and cell netlist that `make lock` leaves
LOCK_TT := build/signoff/txpll.sim.lock/spec/lock/tt
lock-full: deps cosim
	test -f $(LOCK_TT)/header.spice || $(MAKE) lock
	env SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_SEED= \
	  SIGNOFF_HEADER=$(LOCK_TT)/header.spice SIGNOFF_NETLIST=$(LOCK_TT)/cells.spice \
	  SIGNOFF_DIR=$(CURDIR)/build/lock-full python3 benches/lock.py --full --steps 200

# Tests: product measurement code, logic, then sign-off of every configuration
test: deps cosim
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory signoff

pytest:
	python3 -m pytest -q tests

test-rtl: deps
	python3 -m pytest -q tests/test_rtl.py

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  TXPLL_WORKERS=$(SIGNOFF_WORKERS) signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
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

# Every band at typical, outside CI (about two and a half hours), from the header and
# cell netlist that the osc run above wrote
osc-full: osc
	rm -rf build/osc-full && mkdir -p build/osc-full
	env SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_SEED= \
	  SIGNOFF_HEADER=$(OSC_TT)/header.spice SIGNOFF_NETLIST=$(OSC_TT)/cells.spice \
	  SIGNOFF_DIR=$(CURDIR)/build/osc-full python3 benches/osc.py --all

div: deps
	signoff sim signoff/txpll.toml div --corner tt

power: deps
	signoff sim signoff/txpll.toml power --corner tt

handoff: deps
	signoff sim signoff/txpll.toml handoff_c --corner tt --samples 20 -j 2

pd: deps
	signoff sim signoff/txpll.toml pd --corner tt --samples 20 -j 2

logic: deps
	signoff sim signoff/txpll.toml logic --corner tt

# Plots from the last tt runs of the osc and lock benches
plots: deps
	python3 -m txpll.plots tuning $(OSC_TT)/band_curve.csv doc/plots/tuning_tt.png
	python3 -m txpll.lock_plot $(LOCK_TT)/lock/settle_cycles.csv doc/plots/lock_tt.png

clean:
	rm -rf build .pytest_cache

# Co-simulation library of txpll_logic, the register-driven logic
LOGIC_COSIM := build/logic-cosim/txpll_logic_cosim.so
.PHONY: cosim-logic
cosim-logic: $(LOGIC_COSIM)

$(LOGIC_COSIM): $(RTL) | deps
	rm -rf build/logic-cosim && mkdir -p build/logic-cosim
	cd build/logic-cosim && ngspice vlnggen -- --top-module txpll_logic_cosim -I$(CURDIR)/rtl $(CURDIR)/rtl/txpll_logic_cosim.v > vlnggen.log 2>&1 || { tail -40 vlnggen.log; exit 1; }
	test -f $@
