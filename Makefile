CONFIGS := primitives
CELLS := $(wildcard cells/*.py)
SOURCES := $(wildcard epitile/*.py)

export PDK_ROOT ?= /opt/pdk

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

.PHONY: all test unit signoff handcheck pending clean

all: build/.cells

build/.cells: $(CELLS) $(SOURCES)
	$(environment)
	$(PYTHON) -m epitile build $(CELLS)
	@touch $@

test: all unit signoff handcheck pending

unit:
	$(environment)
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

handcheck:
	$(environment)
	$(PYTHON) benches/nand_hand.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
