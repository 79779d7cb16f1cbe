# ------------------------------------------------------------------------------
# Makefile  build and sign-off of rxamp
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rxamp.toml

.PHONY: all tables trim-table blocks analysis pytest signoff test clean

all: tables signoff

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) -m rxamp.gmid --work build/gmid

trim-table:
	$(PYTHON) -m rxamp.trim_table

# ------------------------------------------------------------------------------
# Block runs outside sign-off
# ------------------------------------------------------------------------------

blocks:
	mkdir -p build/blocks
	$(PYTHON) benches/blocks/gain_core.py suite | tee build/blocks/gain_core.txt

analysis:
	mkdir -p build/analysis
	$(PYTHON) -m rxamp.core_analysis | tee build/analysis/core_analysis.txt

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
