# ------------------------------------------------------------------------------
# Makefile  build and sign-off of rxamp
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rxamp.toml

.PHONY: all tables trim-table pytest signoff test clean

all: tables signoff

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) -m rxamp.gmid --work build/gmid

trim-table:
	$(PYTHON) -m rxamp.trim_table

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
