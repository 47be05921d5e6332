SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/sisgap.toml
VENV := build/venv
TYPICAL := dc tempco psrr wakeup supply
BLOCKS := pnp pairs bias bias_rtc

.PHONY: all typical blocks corners model model-records pd-trip test pytest signoff records crossings offset hold mismatch core datasheet-data plots characteristics clean

all: typical

# typical corner, no mismatch: vref, tempco, psrr, wake-up and supply current
typical: build/gds/sisgap_core.gds
	@for bench in $(TYPICAL); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# block benches over temperature at every corner
blocks: build/gds/sisgap_core.gds
	@for corner in tt slow fast hot cold; do \
	  for bench in $(BLOCKS); do $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; done; \
	done
	@for corner in tt slow; do $(SIGNOFF) sim $(RECORDS) ratios --corner $$corner --samples 0 || exit 1; done

# runs recorded outside CI, each printed and kept in build/records
RECORDS := records/records.toml
CROSSINGS := ss_hot ff_cold ff_rhigh_cold ff_rhigh_hot ss_rlow_cold ss_rlow_hot sf_hot sf_cold_high fs_cold fs_hot
CROSSING_BENCHES := dc tempco psrr core_loop buffer_loop wakeup

records: crossings offset hold mismatch model-records pd-trip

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

# supply steps over 10 ms on the model fitted at tt, and a PD toggle train at
# slow on the fitted model and the transistors
model-records: build/model/sisgap.osdi
	@mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) model_steps --corner tt --samples 0 | tee build/records/model_steps.txt
	$(SIGNOFF) sim $(RECORDS) model_pdtrain --corner slow --samples 0 | tee build/records/model_pdtrain.txt

pd-trip:
	@mkdir -p build/records
	@for corner in tt slow cold ss_hot ff_rhigh_hot; do $(SIGNOFF) sim $(RECORDS) pd_trip --corner $$corner --samples 0 | head -1; done | tee build/records/pd_trip.txt

mismatch: build/gds/sisgap_core.gds
	@mkdir -p build/records
	$(SIGNOFF) sim $(CONFIG) dc --corner tt --samples 200 | tee build/records/mismatch.txt

# drawn core: layout, its picture, and its own sign-off run
core: build/gds/sisgap_core.gds
	$(SIGNOFF) run signoff/sisgap_core.toml

build/gds/sisgap_core.gds: layout/sisgap_core.py
	$(PYTHON_EXE) layout/sisgap_core.py

doc/sisgap_core_layout.png: build/gds/sisgap_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/gds/sisgap_core.gds $@

# behavioural model, compiled from source on every build
model: build/model/sisgap.osdi

build/model/sisgap.osdi: model/sisgap.va
	@mkdir -p build/model
	openvaf model/sisgap.va -o $@

# datasheet plots: one run a curve, its vector file, printed figures and values kept in build/datasheet
DATASHEET := build/datasheet
PLOTS_VENV := build/plots-venv
DATASHEET_RUNS := $(foreach corner,tt slow fast hot cold,tempco:$(corner) tempco_rtc:$(corner) model:$(corner)) \
  wakeup:tt wakeup:slow psrr:tt core_loop:tt buffer_loop:tt
DATASHEET_SOURCES := $(CONFIG) signoff/sisgap.limits.toml $(wildcard cells/*.spice) benches/tempco_rtc.py \
  $(wildcard model/*.py) model/sisgap.va build/model/sisgap.osdi \
  $(foreach bench,tempco tempco_rtc wakeup psrr core_loop buffer_loop,benches/$(bench).sp)

datasheet-data: $(DATASHEET)/runs.txt

$(DATASHEET)/runs.txt: build/gds/sisgap_core.gds $(DATASHEET_SOURCES)
	@mkdir -p $(DATASHEET)
	@rm -f $@ $@.part
	@for run in $(DATASHEET_RUNS); do \
	  bench=$${run%:*}; corner=$${run#*:}; \
	  folder=build/signoff/sisgap.sim.$$bench/spec; \
	  rm -f $(DATASHEET)/$$bench.$$corner.* $$folder/$$bench/$$corner/$$bench.dat $$folder/values.csv; \
	  echo "$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 > $(DATASHEET)/$$bench.$$corner.txt \
	    || { cat $(DATASHEET)/$$bench.$$corner.txt; echo "error: $$bench failed at $$corner" >&2; exit 1; }; \
	  head -1 $(DATASHEET)/$$bench.$$corner.txt; \
	  for file in $$folder/$$bench/$$corner/$$bench.dat $$folder/values.csv; do \
	    [ -s $$file ] || { echo "error: $$file is missing, see $(DATASHEET)/$$bench.$$corner.txt" >&2; exit 1; }; \
	  done; \
	  cp -p $$folder/$$bench/$$corner/$$bench.dat $(DATASHEET)/$$bench.$$corner.dat; \
	  cp -p $$folder/values.csv $(DATASHEET)/$$bench.$$corner.values.csv; \
	  echo "$$bench $$corner" >> $@.part; \
	done
	@mv $@.part $@

plots: datasheet-data $(PLOTS_VENV)/installed.txt
	$(PLOTS_VENV)/bin/python doc/plots.py $(DATASHEET) doc

# the datasheet's electrical characteristics from the last sign-off run; RUN names it
characteristics:
	@[ -n "$(RUN)" ] || { echo "error: give RUN=\"words naming the sign-off run\"" >&2; exit 1; }
	$(PYTHON) doc/characteristics.py build/signoff/sisgap/spec/values.csv signoff/sisgap.limits.toml $(CONFIG) --run "$(RUN)"

$(PLOTS_VENV)/installed.txt:
	$(PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install -q matplotlib==3.11.2
	$(PLOTS_VENV)/bin/pip freeze > $@

test: pytest signoff

pytest: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: build/gds/sisgap_core.gds build/model/sisgap.osdi
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run signoff/sisgap_core.toml
	$(SIGNOFF) run $(CONFIG)

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest==9.2.0

clean:
	rm -rf build
