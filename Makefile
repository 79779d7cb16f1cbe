# ------------------------------------------------------------------------------
# Makefile  build and sign-off of rxamp
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
OPENVAF ?= openvaf
CONFIGS := signoff/gain_core.toml signoff/rxamp.toml signoff/rxamp_crossings.toml
TRIMMED := $(SIGNOFF) sim signoff/rxamp.toml trimmed --corner tt_1v20_27c --samples 0 --out build/figures/trimmed

.PHONY: all tables trim-table sweeps model layout wiring blocks analysis compression figures pytest signoff test clean

all: tables signoff

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) -m rxamp.gmid --work build/gmid

# The table comes from the model fitted by bench model at typical.
trim-table: model layout
	$(SIGNOFF) sim signoff/rxamp.toml model --corner tt_1v20_27c --out build/trim_table/sim
	$(PYTHON) -m rxamp.trim_table --parameters build/trim_table/sim/spec/model/tt_1v20_27c/model_parameters.json \
		--centre build/trim_table/sim/spec/model/tt_1v20_27c/trim_centre.json \
		--work build/trim_table/runs

model: build/model/rxamp.osdi

build/model/rxamp.osdi: model/rxamp.va
	mkdir -p build/model
	$(OPENVAF) model/rxamp.va -o $@

# ------------------------------------------------------------------------------
# Long sweeps of the model, outside CI
# ------------------------------------------------------------------------------
# Each corner's model is fitted by bench model at that corner, then swept over
# temperature and code, and over input amplitude at the code that bench
# trimmed gives the corner's part, into results/

SWEEP_CORNERS := tt_1v20_27c:1.2:27:6 ss_1v08_m20c:1.08:-20:11 ff_1v32_85c:1.32:85:5 ff_1v08_85c:1.08:85:5

sweeps: model layout
	mkdir -p results
	status=0; for entry in $(SWEEP_CORNERS); do \
		corner=$${entry%%:*}; rest=$${entry#*:}; supply=$${rest%%:*}; rest=$${rest#*:}; \
		temperature=$${rest%%:*}; code=$${rest#*:}; \
		$(SIGNOFF) sim signoff/rxamp.toml model --corner $$corner --out build/sweeps/sim_$$corner || status=1; \
		$(PYTHON) -m rxamp.sweeps --parameters build/sweeps/sim_$$corner/spec/model/$$corner/model_parameters.json \
			--corner $$corner --supply $$supply --temperature $$temperature --code $$code \
			--work build/sweeps/runs || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Layout of the gain core
# ------------------------------------------------------------------------------

layout:
	$(PYTHON) layout/gain_core.py

# Wire loads of the extracted core against their budgets, and its bandwidth
# over the schematic's at typical. The sim exits 1 while a row of bench
# trimmed is missed, so that status is let through.
CODE ?= 6

wiring: layout
	$(SIGNOFF) run signoff/gain_core.toml
	$(SIGNOFF) sim signoff/rxamp.toml trimmed --corner tt_1v20_27c --samples 0 --out build/wiring/sim || test $$? -eq 1
	$(PYTHON) layout/wiring.py --sim build/wiring/sim/spec/trimmed/tt_1v20_27c --code $(CODE)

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
signoff: layout model
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
