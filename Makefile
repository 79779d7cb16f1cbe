# ------------------------------------------------------------------------------
# Makefile  build and sign-off of rxamp
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/gain_core.toml signoff/rxamp.toml
TRIMMED := $(SIGNOFF) sim signoff/rxamp.toml trimmed --corner tt_1v20_27c --samples 0 --out build/figures/trimmed

.PHONY: all tables trim-table layout blocks analysis compression figures pytest signoff test clean

all: tables signoff

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) -m rxamp.gmid --work build/gmid

trim-table:
	$(PYTHON) -m rxamp.trim_table

# ------------------------------------------------------------------------------
# Layout of the gain core
# ------------------------------------------------------------------------------

layout:
	$(PYTHON) layout/gain_core.py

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
# Datasheet sweeps and figures
# ------------------------------------------------------------------------------
# Both take the typical corner's netlist with the extracted core from a sim run.
# The sim exits 1 while a row of bench trimmed is missed, so that status is let
# through and the tools themselves fail when the netlist was not written.

compression: layout
	$(TRIMMED) || test $$? -eq 1
	$(PYTHON) -m rxamp.compression

figures: layout
	$(TRIMMED) || test $$? -eq 1
	$(PYTHON) -m rxamp.figures

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails if any of them fails.
signoff: layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
