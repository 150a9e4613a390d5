# armorlane build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
CHANNEL := build/channel/channel.sp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
LAYOUT := build/layout/rx_frontend.mag
EXTRACTION := build/layout/rx_frontend.spice
# Python with KLayout's module, for the layout plot
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: setup channel lane model match tia ctle deskew offset clock offset200 crossings test signoff pending tables budget train flow windows layout cells datasheet clean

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

# Drawn front end, from its script alone
$(LAYOUT): layout/rx_frontend.tcl
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) $(CURDIR)/layout/rx_frontend.tcl </dev/null >magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	@test -s $@ || { tail -n 20 $(dir $@)magic.log; echo "make: Magic wrote no $@"; exit 1; }
	@echo "make: drew $@"

# Its extraction with each set of parallel fingers as one device, for the benches
$(EXTRACTION): $(LAYOUT) layout/merge_fingers.py $(VENV)/stamp $(addprefix circuits/,rx_frontend.sp rx_tia.sp rx_ctle.sp)
	signoff extract signoff/rx_frontend.toml rx_frontend
	$(PY) layout/merge_fingers.py build/extracted/rx_frontend.spice $@

# DRC, LVS, extraction and the block's row, then match and ctle on the extraction at tt
layout: $(EXTRACTION) $(CHANNEL)
	signoff run signoff/rx_frontend.toml
	signoff sim signoff/armorlane.toml match --corner tt
	signoff sim signoff/armorlane.toml ctle --corner tt
	$(KLAYOUT_PYTHON) layout/plot.py $(dir $(LAYOUT))rx_frontend.gds doc/figures/frontend_layout.png

# Benches at one corner
lane model match tia ctle deskew offset clock: $(CHANNEL) $(EXTRACTION)
	signoff sim signoff/armorlane.toml $@ --corner $(CORNER)

# The offset bench with 200 mismatch samples, outside CI (about 2 CPU hours at the 30-sample runs' rate); JOBS=N keeps it to N cores
offset200: $(CHANNEL) $(EXTRACTION)
	signoff sim signoff/armorlane.toml offset --corner tt --samples 200 --out build/signoff/offset200 $(if $(JOBS),-j $(JOBS))

# Each block's shortest bench at every crossing of the specification's ranges, outside CI, into doc/crossings.md
crossings: $(CHANNEL) $(EXTRACTION)
	$(PY) benches/crossings.py

# Tests, then sign-off of every configuration
test: $(CHANNEL) $(EXTRACTION)
	$(PY) -m pytest
	$(MAKE) --no-print-directory signoff

# The configurations run side by side, each line marked with its configuration. Each has a new block store
# (model/block_store.py), so the lane and model benches simulate a block deck once a corner. The logic flow, the
# longest single run, starts at once beside them: signoff queues the flow bench after the simulations, and the bench
# waits for this run (ARMORLANE_FLOW_RUN) instead of starting its own.
FLOW_RUN := $(CURDIR)/build/flow
signoff: $(CHANNEL) $(EXTRACTION)
	@rm -rf $(FLOW_RUN); mkdir -p $(FLOW_RUN); \
	echo "== flow/run.sh, beside the configurations (build/flow/run.log)"; \
	{ flow/run.sh >$(FLOW_RUN)/run.log 2>&1; echo $$? >$(FLOW_RUN)/run.status; } & \
	flow=$$!; echo $$flow >$(FLOW_RUN)/run.pid; \
	pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  store=$(CURDIR)/build/block_store/$$name; rm -rf $$store; \
	  echo "== signoff run $$config"; \
	  ARMORLANE_FLOW_RUN=$(FLOW_RUN) ARMORLANE_BLOCK_STORE=$$store \
	    bash -o pipefail -c "signoff run $$config 2>&1 | sed -u 's/^/$$name: /'" & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	wait $$flow; \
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

# The kit's OpenROAD flow on the wire slice and both logic tops, a thread a core each, and its figures
flow: $(VENV)/stamp
	$(PY) benches/flow.py

# The flow's boundary windows, measured on transistors at ss and ff, into flow/boundary_windows.tcl
windows: $(VENV)/stamp
	$(PY) flow/boundary_windows.py

# Cell count of the wire slice and its parts, the receive top's own logic around the sixteen slices (kept as black
# boxes), and the transmit top: Yosys onto sky130_fd_sc_hd at typical, outside the flow
TYPICAL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PARTS := armorlane_rx_wire armorlane_rx_lane armorlane_rx_fifo armorlane_rx_train armorlane_rx_registers \
	armorlane_rx_sequencer armorlane_rx armorlane_tx
cells:
	@mkdir -p build/cells
	@for part in $(PARTS); do \
	  blackbox=""; [ $$part = armorlane_rx ] && blackbox="--blackboxed-module armorlane_rx_wire"; \
	  yosys -q -l build/cells/$$part.log -p "read_slang rtl/*.sv --top $$part $$blackbox; read_liberty -lib $(TYPICAL_LIBERTY); \
	    synth -top $$part; dfflibmap -liberty $(TYPICAL_LIBERTY) -dont_use *lpflow*; \
	    abc -liberty $(TYPICAL_LIBERTY) -dont_use *lpflow*; opt_clean; stat -liberty $(TYPICAL_LIBERTY)" >/dev/null \
	    || { echo "cells: Yosys failed on $$part"; exit 1; }; \
	  count=$$(sed -n 's/^ *\([0-9][0-9]*\) .*cells$$/\1/p' build/cells/$$part.log | tail -n 1); \
	  [ -n "$$count" ] || { echo "cells: no count in build/cells/$$part.log"; exit 1; }; \
	  if [ $$part = armorlane_rx ]; then echo "cells: $$part $$count, the 16 wire slices among them as black boxes"; \
	  else echo "cells: $$part $$count"; fi; \
	done

# Device tables at tt, ss and ff into doc/tables/ (generated; each file names its commit)
tables: $(VENV)/stamp
	$(PY) benches/tables.py

# Not built yet; it stands in signoff/pending
datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
