PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export MPLCONFIGDIR ?= /tmp/athwart-matplotlib
export PIP_NO_CACHE_DIR = 1
export PIP_DISABLE_PIP_VERSION_CHECK = 1

.PHONY: setup test signoff check lane osc deser offset offset-corners

# SET-UP
setup:
	@command -v patch >/dev/null || (apt-get update -q && apt-get install -y -q patch)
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
