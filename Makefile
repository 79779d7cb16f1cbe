# ------------------------------------------------------------------------------
# Makefile  build and sign-off of rxamp
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rxamp.toml

.PHONY: all tables trim-table blocks layout pytest signoff test clean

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
