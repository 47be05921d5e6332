SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/sisgap.toml
VENV := build/venv
TYPICAL := dc tempco psrr wakeup supply
BLOCKS := pnp pairs bias bias_rtc

.PHONY: all typical blocks corners test pytest signoff records crossings offset hold mismatch core clean

all: typical

# typical corner, no mismatch: vref, tempco, psrr, wake-up and supply current
typical:
	@for bench in $(TYPICAL); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# block benches over temperature at every corner
blocks:
	@for corner in tt slow fast hot cold; do \
	  for bench in $(BLOCKS); do $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; done; \
	done
	@for corner in tt slow; do $(SIGNOFF) sim $(RECORDS) ratios --corner $$corner --samples 0 || exit 1; done

# runs recorded outside CI, each printed and kept in build/records
RECORDS := records/records.toml
CROSSINGS := ss_hot ff_cold ff_rhigh_cold ff_rhigh_hot ss_rlow_cold ss_rlow_hot sf_hot sf_cold_high fs_cold fs_hot
CROSSING_BENCHES := dc tempco psrr core_loop buffer_loop wakeup

records: crossings offset hold mismatch

crossings:
	@mkdir -p build/records
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do $(SIGNOFF) sim $(RECORDS) $$bench --corner $$corner --samples 0 | head -1; done; \
	done | tee build/records/crossings.txt

offset:
	@mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) wakeup_offset --corner slow --samples 0 --at offset=1.7e-3,-1.7e-3 | tee build/records/offset.txt

hold:
	@mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) startup_hold --corner cold --samples 0 | tee build/records/hold.txt

mismatch:
	@mkdir -p build/records
	$(SIGNOFF) sim $(CONFIG) dc --corner tt --samples 200 | tee build/records/mismatch.txt

# drawn core: layout, its picture, and its own sign-off run
core: build/gds/sisgap_core.gds
	$(SIGNOFF) run signoff/sisgap_core.toml

build/gds/sisgap_core.gds: layout/sisgap_core.py
	$(PYTHON_EXE) layout/sisgap_core.py

doc/sisgap_core_layout.png: build/gds/sisgap_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/gds/sisgap_core.gds $@

test: pytest signoff

pytest: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: build/gds/sisgap_core.gds
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run signoff/sisgap_core.toml
	$(SIGNOFF) run $(CONFIG)

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest==9.2.0

clean:
	rm -rf build
