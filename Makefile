# Transmit clock PLL: set-up, benches and tests

SHELL := /bin/bash
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
export TMPDIR ?= /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/txpll_cosim.so
RTL := $(wildcard rtl/*.sv rtl/*.v)

.PHONY: all deps cosim lock lock-full test pytest test-rtl signoff pending unit osc div pd logic plots clean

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

# Whole-transistor settling run at typical, outside CI
lock-full: deps cosim
	python3 benches/lock.py --full --corner tt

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
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "Pending rows (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending || true

# One target a bench, typical corner
unit: deps
	signoff sim signoff/txpll.toml unit --corner tt --samples 20

osc: deps
	signoff sim signoff/txpll.toml osc --corner tt

div: deps
	signoff sim signoff/txpll.toml div --corner tt

pd: deps
	signoff sim signoff/txpll.toml pd --corner tt --samples 20 -j 2

logic: deps
	signoff sim signoff/txpll.toml logic --corner tt

plots: deps
	python3 -m txpll.plots all

clean:
	rm -rf build .pytest_cache
