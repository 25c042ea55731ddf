PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export MPLCONFIGDIR ?= /tmp/athwart-matplotlib
export PIP_NO_CACHE_DIR = 1
export PIP_DISABLE_PIP_VERSION_CHECK = 1

.PHONY: setup test layout ami ami-data signoff check lane osc deser logic model flow lane-parameters offset offset-corners crossings ibis

# SET-UP
setup:
	@command -v patch >/dev/null || (apt-get update -q && apt-get install -y -q patch)
	@command -v iverilog >/dev/null || (apt-get update -q && apt-get install -y -q iverilog)
	@command -v g++ >/dev/null || (apt-get update -q && apt-get install -y -q g++)
	@command -v cc >/dev/null || (apt-get update -q && apt-get install -y -q gcc)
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

# IBIS-AMI MODEL
# The receiver model's table is generated from ami/front_tt.json, which
# ami-data copies from the model bench's run at tt. ami-data also writes the
# parameter file's defaults from tests/cases/lane_tt.json (lane-parameters).
AMI_BUILD := build/ami
ami:
	$(PYTHON) ami/make_table.py $(AMI_BUILD)/athwart_rx_table.h
	g++ -std=c++17 -O2 -fPIC -shared -Wall -Wextra -I$(AMI_BUILD) -o $(AMI_BUILD)/athwart_rx_x86_64.so ami/athwart_rx.cpp
	cp ami/athwart_rx.ami ibis/athwart_rx.ibs $(AMI_BUILD)/

ami-data: setup layout
	rm -f $(MODEL_RUNS)/tt/ami_front.json
	signoff sim signoff/athwart_lane.toml model --corner tt || echo "model bench at tt exited non-zero"
	@test -f $(MODEL_RUNS)/tt/ami_front.json || { echo "no ami_front.json at tt"; exit 1; }
	cp $(MODEL_RUNS)/tt/ami_front.json ami/front_tt.json
	$(PYTHON) ami/make_ami.py ami/athwart_rx.ami

# SIGN-OFF
signoff: setup layout ami
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# BENCHES AT THE TYPICAL CORNER
lane: setup layout ami
	signoff sim signoff/athwart_lane.toml lane --corner tt

osc: setup layout
	signoff sim signoff/athwart_lane.toml osc --corner tt

deser: setup
	signoff sim signoff/athwart_lane.toml deser --corner tt

logic: setup
	signoff sim signoff/athwart_lane.toml logic --corner tt

# CROSSED CORNERS, OUTSIDE CI
crossings: setup
	$(PYTHON) -m benches.crossings

model: setup layout
	signoff sim signoff/athwart_lane.toml model --corner tt

# LOGIC THROUGH THE STOCK FLOW
flow: setup
	signoff sim signoff/athwart_lane.toml flow

# LANE PARAMETERS FROM THE MODEL
# The model bench writes its parameters before the logic trains on them, so
# they are copied even when the training step fails.
MODEL_RUNS := build/signoff/athwart_lane.sim.model/spec/model
lane-parameters: setup layout
	@for corner in tt ss_hot ss_cold ff_cold; do \
	  rm -f $(MODEL_RUNS)/$$corner/lane_parameters.json; \
	  signoff sim signoff/athwart_lane.toml model --corner $$corner || echo "model bench at $$corner exited non-zero"; \
	  test -f $(MODEL_RUNS)/$$corner/lane_parameters.json || { echo "no parameters at $$corner"; exit 1; }; \
	  cp $(MODEL_RUNS)/$$corner/lane_parameters.json tests/cases/lane_$$corner.json; \
	done

# IBIS MODEL
# The bench writes its corner's record before it reads the IBIS file, so the
# file can be written again after the pad changes, or for the first time.
IBIS_RUNS := build/signoff/athwart_lane.sim.ibis/spec/ibis
IBIS_RECORDS := build/ibis
ibis: setup
	@mkdir -p $(IBIS_RECORDS)
	@for corner in tt ss_hot ff_cold; do \
	  rm -f $(IBIS_RUNS)/$$corner/pad_corner.json $(IBIS_RECORDS)/$$corner.json; \
	  signoff sim signoff/athwart_lane.toml ibis --corner $$corner || echo "ibis bench at $$corner exited non-zero"; \
	  test -f $(IBIS_RUNS)/$$corner/pad_corner.json || { echo "no pad record at $$corner"; exit 1; }; \
	  cp $(IBIS_RUNS)/$$corner/pad_corner.json $(IBIS_RECORDS)/$$corner.json; \
	done
	$(PYTHON) -m ibis.make_ibis --typ $(IBIS_RECORDS)/tt.json --min $(IBIS_RECORDS)/ss_hot.json \
		--max $(IBIS_RECORDS)/ff_cold.json --out ibis/athwart_rx.ibs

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
