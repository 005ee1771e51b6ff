SIGNOFF ?= signoff
CONFIG := signoff/hohband.toml
BENCHES := sparam noise supply pulse iip3 antenna

.PHONY: all typical test signoff pending

all: typical

# the whole amplifier at the typical corner, one table per bench
typical:
	@set -e; for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt; \
	    cat build/signoff/hohband.sim.$$bench/spec/table.md; echo; \
	done

test: signoff pending

# the sign-off exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR
signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
