# armorlane build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
CHANNEL := build/channel/channel.sp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup channel lane model match tia ctle deskew offset clock offset200 crossings test signoff pending tables budget train layout datasheet clean

# Python environment
$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

setup: $(VENV)/stamp

# Channel ladder and its plot
$(CHANNEL): model/channel.py $(VENV)/stamp
	$(PY) model/channel.py build/channel --plot doc/figures/channel_loss.png

channel: $(CHANNEL)

# Benches at one corner
lane model match tia ctle deskew offset clock: $(CHANNEL)
	signoff sim signoff/armorlane.toml $@ --corner $(CORNER)

# The offset bench with 200 mismatch samples, outside CI (about 10 CPU hours); JOBS=N keeps it to N cores
offset200: $(CHANNEL)
	signoff sim signoff/armorlane.toml offset --corner tt --samples 200 --out build/signoff/offset200 $(if $(JOBS),-j $(JOBS))

# Each block's shortest bench at every crossing of the specification's ranges, outside CI, into doc/crossings.md
crossings: $(CHANNEL)
	$(PY) benches/crossings.py

# Tests, then sign-off of every configuration
test: $(CHANNEL)
	$(PY) -m pytest
	$(MAKE) --no-print-directory signoff

# The configurations run side by side, each line marked with its configuration
signoff: $(CHANNEL)
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  bash -o pipefail -c "signoff run $$config 2>&1 | sed -u 's/^/$$name: /'" & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then echo "== a signoff run failed"; exit 1; fi
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Link budget and statistical eye from the model
budget: $(VENV)/stamp
	$(PY) -m model.budget $(or $(PARAMETERS),tests/cases/parameters_$(CORNER).json) --plot doc/figures/budget_eye.png

# Logic bench and its training trace
train: $(VENV)/stamp
	$(PY) benches/logic.py --corners $(foreach corner,ss ff tt,tests/cases/parameters_$(corner).json) --plot doc/figures/training_trace.png

# Not built yet; each stands in signoff/pending
tables layout datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
