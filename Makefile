SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3
CONFIG := signoff/sisgap.toml
VENV := build/venv
TYPICAL := dc tempco psrr wakeup supply
BLOCKS := pnp pairs ratios

.PHONY: all typical blocks corners test pytest signoff clean

all: typical

# typical corner, no mismatch: vref, tempco, psrr, wake-up and supply current
typical:
	@for bench in $(TYPICAL); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# block benches over temperature at every corner
blocks:
	@for corner in tt slow fast hot cold; do \
	  for bench in $(BLOCKS); do $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; done; \
	done

test: pytest signoff

pytest: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest==9.2.0

clean:
	rm -rf build
