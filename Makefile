CONFIGS := primitives ring_tdc
CELLS := $(wildcard cells/*.py)
PLANS := $(wildcard plans/*.toml)
SOURCES := $(wildcard epitile/*.py)

export PDK_ROOT ?= /opt/pdk

# each stage of make test prints one line of wall and CPU seconds, CPU being every process it waited for
SHELL := /bin/bash
timed = TIMEFORMAT="time: $(1) %1R s wall, %1U s user, %1S s system"; time

# python environment, kept outside the work tree so that signoff's fault copies stay small
VENV ?= $(or $(HOME),/tmp)/.cache/epitile-venv
PYTHON := $(VENV)/bin/python
PINS := $(firstword $(shell cksum pyproject.toml))
STAMP := $(VENV)/.epitile-$(PINS)

# made by a shell test rather than as a target, because signoff rebuilds fault copies with make -B
define environment
	@test -f $(STAMP) || { \
	    echo "making the python environment in $(VENV)"; \
	    python3 -m venv $(VENV) && \
	    $(VENV)/bin/pip install -q --disable-pip-version-check -e ".[test]" && \
	    touch $(STAMP); }
endef

.PHONY: all test unit wide_metal signoff handcheck budget pending clean

all: build/.cells build/xschem/ring_tdc.spice

build/.cells: $(CELLS) $(PLANS) $(SOURCES)
	$(environment)
	@$(call timed,build) $(PYTHON) -m epitile build $(CELLS)
	@touch $@

test: all unit wide_metal signoff handcheck intent budget pending

# TESTS narrows the run, as a fault that one suite catches does
TESTS ?= tests

unit:
	$(environment)
	@$(call timed,unit) $(PYTHON) -m pytest -q $(TESTS)

# the kit's space rules beside wide metal lines, which the kit's deck misses where the two lines are
# one polygon (doc/misses.rst)
wide_metal: build/.cells
	$(environment)
	@$(call timed,wide metal) $(PYTHON) -m epitile.wide_metal build/gds/*.gds

signoff: all
	@for config in $(CONFIGS); do $(call timed,signoff $$config) signoff run signoff/$$config.toml || exit 1; done

handcheck:
	$(environment)
	@$(call timed,handcheck) { $(PYTHON) benches/nand_hand.py && $(PYTHON) benches/ring_hand.py && $(PYTHON) benches/pair_hand.py && $(PYTHON) benches/arbiter_hand.py && \
	    $(PYTHON) benches/arbiter_samples.py --check && $(PYTHON) benches/code_edges.py --check build/signoff/ring_tdc; }

# extracted capacitance that a ring node may carry, from studies/ring_budget: at most what keeps
# ss_hot below 72 ps, and at least what keeps ff_cold above 30 ps
RING_BUDGET_FF := 5.5
RING_LEAST_FF := 1.7

budget: all
	$(environment)
	@$(call timed,budget) { signoff extract signoff/ring_tdc.toml ring_tdc && \
	    $(PYTHON) -m epitile.budget build/extracted/ring_tdc.spice --nodes N1 N2 N3 N4 N5 N6 N7 N8 N9 \
	        --max-ff $(RING_BUDGET_FF) --min-ff $(RING_LEAST_FF); }

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# ring_tdc schematic against its placement
# xschem has ended without a netlist when HOME held no .xschem folder, and when ten or more runs
# started within a second kept undo on disk, so it gets a HOME of its own and undo in memory.
# PDK is set because the kit's xschemrc sources the files of whichever kit PDK names.
XSCHEM_HOME := build/xschem/home

build/xschem/ring_tdc.spice: $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p $(XSCHEM_HOME)/.xschem
	@rm -f $@ $(@D)/.ring_tdc.spice.partial
	HOME=$(abspath $(XSCHEM_HOME)) PDK=ihp-sg13g2 xschem --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	    --tcl 'append XSCHEM_LIBRARY_PATH :$(abspath cells); set top_is_subckt 1; set undo_type memory' \
	    -q -x -r -n -s -o $(abspath $(@D)) -N .ring_tdc.spice.partial cells/ring_tdc.sch
	@grep -q '^\.subckt ring_tdc ' $(@D)/.ring_tdc.spice.partial || { echo "xschem wrote no ring_tdc subcircuit"; exit 1; }
	@mv $(@D)/.ring_tdc.spice.partial $@

.PHONY: intent
intent: build/xschem/ring_tdc.spice build/.cells
	$(environment)
	@$(call timed,intent) $(PYTHON) -m epitile.intent build/xschem/ring_tdc.spice build/spice/ring_tdc.spice ring_tdc \
	    --report build/xschem/ring_tdc.comp.out
