SIGNOFF ?= signoff
CONFIG := signoff/hohband.toml
BENCHES := sparam noise supply pulse iip3 antenna
VENV := build/venv
SYSTEM_PYTHON := $(firstword $(wildcard /usr/bin/python3) python3)
PYTHON := $(VENV)/bin/python

KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk

.PHONY: all typical test unit signoff pending layout noise-shares

all: typical

# the whole amplifier at the typical corner, one table per bench
typical:
	@set -e; for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt; \
	    cat build/signoff/hohband.sim.$$bench/spec/table.md; echo; \
	done

test: unit signoff pending

$(PYTHON): tests/requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r tests/requirements.txt
	touch $(PYTHON)

# known-answer tests of the benches' own measurements
unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# the sign-off exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR
signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the drawn core, and each drawn block alone for its own checks
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/hohband_core.py

# shares of the noise factor by device group, on the schematic
noise-shares:
	$(SIGNOFF) sim -j 2 sweeps/schematic.toml noise_shares --corner tt,slow_hot --schematic
