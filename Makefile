SIGNOFF ?= signoff
CONFIG := signoff/hohband.toml
BENCHES := sparam noise supply pulse iip3 compression antenna coil edge model
VENV := build/venv
SYSTEM_PYTHON := $(firstword $(wildcard /usr/bin/python3) python3)
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_hot slow_cold fast_cold fast_hot
TEMPERATURES := tt_m20c tt_m5c tt_10c tt_25c tt_40c tt_55c tt_70c tt_85c
empty :=
space := $(empty) $(empty)
comma := ,
IIP3_SWEEP := $(SIGNOFF) sim sweeps/schematic.toml iip3_sweep --corner tt --schematic --samples 0
COMPRESSION_SWEEP := $(SIGNOFF) sim sweeps/compression.toml compression_sweep --corner tt --samples 0
CROSSINGS := slow_cold_hivdd fast_hot_lovdd slow_fastrc_hot slow_fastrc_cold fast_slowrc_hot fast_slowrc_cold

KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk

.PHONY: all typical test unit signoff bias-spread pending layout layout-png wiring wiring-budget noise-shares kit-rules \
	crossings touchstone model-sweeps iip3 resistance compression

all: typical

# the whole amplifier at the typical corner, one table per bench, without the mismatch samples
typical: layout $(PYTHON)
	@set -e; for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0; \
	    cat build/signoff/hohband.sim.$$bench/spec/table.md; echo; \
	done

test: unit kit-rules wiring-budget signoff bias-spread pending

$(PYTHON): tests/requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r tests/requirements.txt
	touch $(PYTHON)

# known-answer tests of the benches' own measurements
unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, on the core drawn from source
# the sign-off exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR
signoff: layout $(PYTHON)
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# the spread of the stage currents on the schematic, which stands in for the extracted run of
# bias_q2_mismatch while the extracted netlist merges the four instances of Q2 (signoff/pending)
bias-spread: layout
	$(SIGNOFF) sim $(CONFIG) sparam --corner tt --schematic

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the drawn core, and each drawn block alone for its own checks
# The kit's PCell loader writes its preprocessed modules under one fixed name in the temporary
# folder and deletes them after loading, so two drawings at once (the sign-off builds its faults
# side by side) can lose each other's file. Each drawing gets a temporary folder of its own.
layout:
	@set -e; scratch=$$(mktemp -d); \
	TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/hohband_core.py \
	    && status=0 || status=$$?; rm -rf $$scratch; exit $$status

# the picture of the core in doc/, drawn from the GDS
layout-png: layout
	$(KLAYOUT) -zz -rd gds=build/gds/hohband_core.gds -rd png=doc/hohband_core.png -r layout/plot.py

# extracted wiring of the rf nets, from the netlist of the last signoff run
wiring:
	$(SYSTEM_PYTHON) layout/wiring.py build/signoff/hohband/netlists/hohband_core.spice rfin emit n1 n2 c3 rfout

# resistance of the drawn emitter and base wiring of q1 and qr1 against its budget
# exits 1 on a figure over budget and 2 when a device, pin or net is not found
wiring-budget: $(PYTHON) layout
	$(PYTHON) layout/wiring.py budget build/gds/hohband_core.gds hohband_core

# shares of the noise factor by device group, on the schematic
noise-shares:
	$(SIGNOFF) sim -j 2 sweeps/schematic.toml noise_shares --corner tt,slow_hot --schematic

# LU.b and the wide-metal spacing, measured by the project on the drawn core
kit-rules: $(PYTHON) layout
	$(PYTHON) layout/kit_rules.py build/gds/hohband_core.gds hohband_core

# every bench once at each crossing, two runs at a time, the noise with mismatch at the worst crossing,
# then doc/crossings.rst from the runs
# signoff sim exits 1 when a row misses, so each run's status is kept and judged by the generator
crossings: layout $(PYTHON)
	@set -e; rm -rf build/crossings; mkdir -p build/crossings; \
	commit=$$(git describe --always --dirty --abbrev=12); \
	printf 'commit=%s\ndate=%s\n' "$$commit" "$$(date -u +%Y-%m-%d)" > build/crossings/source.txt; \
	for corner in $(CROSSINGS); do for bench in $(BENCHES); do echo $$corner $$bench; done; done | \
	xargs -n 2 -P 2 sh -c '$(SIGNOFF) sim sweeps/crossings.toml $$2 --corner $$1 --samples 0 -j 1 \
	    --out build/crossings/$$1/$$2 > build/crossings/$$1.$$2.log 2>&1; status=$$?; \
	    echo $$status > build/crossings/$$1.$$2.status; echo "crossing $$1 $$2: exit $$status"' crossing
	@$(SIGNOFF) sim sweeps/crossings.toml noise --corner slow_fastrc_hot --samples 30 -j 2 \
	    --out build/crossings/slow_fastrc_hot/noise_mismatch > build/crossings/slow_fastrc_hot.noise.mismatch.log 2>&1 \
	    && status=0 || status=$$?; echo $$status > build/crossings/slow_fastrc_hot.noise.mismatch.status; \
	    echo "crossing slow_fastrc_hot noise with 30 mismatch samples: exit $$status"
	$(SYSTEM_PYTHON) sweeps/crossings.py sweeps/crossings.toml build/crossings doc/crossings.rst

# the whole amplifier on the extracted core with its noise parameters, one Touchstone file per corner,
# read back by the model
touchstone: layout $(PYTHON)
	rm -rf build/touchstone
	$(SIGNOFF) sim -j 2 $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 \
	    --out build/touchstone/runs
	@set -e; for corner in $(CORNERS); do \
	    cp build/touchstone/runs/spec/model/$$corner/hohband.s2p build/touchstone/hohband_$$corner.s2p; \
	done
	$(PYTHON) model/touchstone.py $(foreach corner,$(CORNERS),build/touchstone/hohband_$(corner).s2p)

# the model over the band in 10 MHz steps at every corner and from -20 to 85 C, with the datasheet's
# curves and table in doc/
model-sweeps: layout $(PYTHON)
	rm -rf build/model-sweeps
	$(SIGNOFF) sim -j 2 sweeps/model.toml model_fine \
	    --corner $(subst $(space),$(comma),$(CORNERS) $(TEMPERATURES)) --samples 0 --out build/model-sweeps
	$(PYTHON) model/sweeps.py sweeps/model.toml build/model-sweeps/spec/model_fine doc \
	    --source "make model-sweeps at commit $$(git describe --always --dirty --abbrev=12), $$(date -u +%Y-%m-%d)"

# sparam and noise at tt and slow_hot on the core extracted with wire resistance, recorded in doc/resistance.rst
# signoff sim exits 1 when a row misses, so each run's status is kept and the record says what missed
resistance: layout
	@set -e; rm -rf build/resistance; mkdir -p build/resistance; \
	commit=$$(git describe --always --dirty --abbrev=12); \
	for bench in sparam noise; do \
	    $(SIGNOFF) sim -j 2 sweeps/resistance.toml $$bench --corner tt,slow_hot --samples 0 \
	        --out build/resistance/$$bench > build/resistance/$$bench.log 2>&1 && status=0 || status=$$?; \
	    echo $$status > build/resistance/$$bench.status; echo "resistance $$bench: exit $$status"; \
	done; \
	$(SYSTEM_PYTHON) sweeps/resistance.py sweeps/resistance.toml build/resistance doc/resistance.rst \
	    --commit $$commit --date $$(date -u +%Y-%m-%d) \
	    --command "signoff sim sweeps/resistance.toml BENCH --corner tt,slow_hot --samples 0"

# the two tones from -55 to -40 dBm at tt on the schematic, 10 dB or more below the 1 dB compression point, fitted and recorded in doc/iip3.rst
# A slope out of tolerance is written into the record as FAILED and the target still exits 0, because the
# recorded sweep gates nothing. A run or a window that cannot be read stops it before the record is written.
iip3: $(PYTHON)
	@set -e; commit=$$(git describe --always --dirty --abbrev=12); \
	$(IIP3_SWEEP) --out build/iip3; \
	$(PYTHON) sweeps/iip3.py build/iip3/spec/iip3_sweep/tt doc/iip3.rst --commit $$commit \
	    --date $$(date -u +%Y-%m-%d) --command "$(IIP3_SWEEP)"

# one tone from -45 to -22.5 dBm against -62 dBm at tt on the extracted core, recorded in doc/compression.rst
# A point below its budget or a sweep that never reaches 1 dB of compression is written into the record and
# the target still exits 0. A run or a window that cannot be read stops it before the record is written.
compression: layout $(PYTHON)
	@set -e; commit=$$(git describe --always --dirty --abbrev=12); \
	$(COMPRESSION_SWEEP) --out build/compression; \
	$(PYTHON) sweeps/compression.py build/compression/spec/compression_sweep/tt doc/compression.rst --commit $$commit \
	    --date $$(date -u +%Y-%m-%d) --command "$(COMPRESSION_SWEEP)"
