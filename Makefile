PYTHON ?= python3
CONFIGS := primitives
CELLS := $(wildcard cells/*.py)
SOURCES := $(wildcard epitile/*.py)

export PDK_ROOT ?= /opt/pdk

.PHONY: all test unit signoff handcheck pending clean

all: build/.cells

build/.cells: $(CELLS) $(SOURCES)
	$(PYTHON) -m epitile build $(CELLS)
	@touch $@

test: all unit signoff handcheck pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

handcheck:
	$(PYTHON) benches/nand_hand.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
