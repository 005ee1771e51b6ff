SIGNOFF ?= signoff
CONFIG := signoff/hohband.toml
BENCHES := sparam noise supply pulse iip3 antenna
VENV := build/venv
SYSTEM_PYTHON := $(firstword $(wildcard /usr/bin/python3) python3)
PYTHON := $(VENV)/bin/python

.PHONY: all typical test unit signoff pending kit-rules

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

# LU.b and the wide-metal spacing, measured by the project on the drawn core
kit-rules: $(PYTHON)
	$(PYTHON) layout/kit_rules.py build/gds/hohband_core.gds hohband_core
