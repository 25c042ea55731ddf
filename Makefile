PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export MPLCONFIGDIR ?= /tmp/athwart-matplotlib
export PIP_NO_CACHE_DIR = 1
export PIP_DISABLE_PIP_VERSION_CHECK = 1

.PHONY: setup test layout signoff check lane osc deser logic model flow lane-parameters offset offset-corners crossings

# SET-UP
setup:
	@command -v patch >/dev/null || (apt-get update -q && apt-get install -y -q patch)
	@command -v iverilog >/dev/null || (apt-get update -q && apt-get install -y -q iverilog)
	$(PYTHON) -m pip install -q -r requirements.txt

# TESTS
test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# LAYOUT
# The ring core's GDS is built by its klayout.db script. PYTHON_EXE names the
# Python that carries the klayout module, and python3 stands in only if it has it.
LAYOUT_PYTHON := $(shell for candidate in "$$PYTHON_EXE" python3; do \
	[ -n "$$candidate" ] && "$$candidate" -c "import klayout.db" 2>/dev/null && { echo "$$candidate"; break; }; done)

layout:
	@test -n "$(LAYOUT_PYTHON)" || { echo "layout: no Python with the klayout module; set PYTHON_EXE" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/ring_osc.py

# SIGN-OFF
signoff: setup layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# BENCHES AT THE TYPICAL CORNER
lane: setup
	signoff sim signoff/athwart_lane.toml lane --corner tt

osc: setup
	signoff sim signoff/athwart_lane.toml osc --corner tt

deser: setup
	signoff sim signoff/athwart_lane.toml deser --corner tt

logic: setup
	signoff sim signoff/athwart_lane.toml logic --corner tt

# CROSSED CORNERS, OUTSIDE CI
crossings: setup
	$(PYTHON) -m benches.crossings

model: setup
	signoff sim signoff/athwart_lane.toml model --corner tt

# LOGIC THROUGH THE STOCK FLOW
flow: setup
	signoff sim signoff/athwart_lane.toml flow

# LANE PARAMETERS FROM THE MODEL
# The model bench writes its parameters before the logic trains on them, so
# they are copied even when the training step fails.
MODEL_RUNS := build/signoff/athwart_lane.sim.model/spec/model
lane-parameters: setup
	@for corner in tt ss_hot ss_cold ff_cold; do \
	  rm -f $(MODEL_RUNS)/$$corner/lane_parameters.json; \
	  signoff sim signoff/athwart_lane.toml model --corner $$corner || echo "model bench at $$corner exited non-zero"; \
	  test -f $(MODEL_RUNS)/$$corner/lane_parameters.json || { echo "no parameters at $$corner"; exit 1; }; \
	  cp $(MODEL_RUNS)/$$corner/lane_parameters.json tests/cases/lane_$$corner.json; \
	done

# OFFSET MISMATCH
# Twenty fixed-seed samples, one after another on one core. The corner sweep
# runs both corners whatever the first gives, keeps each one's results in its
# own folder and fails at the end if either did.
offset: setup
	signoff sim signoff/athwart_lane.toml offset --corner tt --samples 20 -j 1

offset-corners: setup
	@status=0; for corner in ss_hot ff_cold; do \
		signoff sim signoff/athwart_lane.toml offset --corner $$corner --samples 20 -j 1 \
			--out build/signoff/athwart_lane.offset.$$corner || status=1; \
	done; exit $$status
