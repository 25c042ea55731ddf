PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export MPLCONFIGDIR ?= /tmp/athwart-matplotlib
export PIP_NO_CACHE_DIR = 1
export PIP_DISABLE_PIP_VERSION_CHECK = 1

.PHONY: setup test signoff check lane osc deser logic crossings

# SET-UP
setup:
	@command -v patch >/dev/null || (apt-get update -q && apt-get install -y -q patch)
	@command -v iverilog >/dev/null || (apt-get update -q && apt-get install -y -q iverilog)
	$(PYTHON) -m pip install -q -r requirements.txt

# TESTS
test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# SIGN-OFF
signoff: setup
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
