# Shortest bench of each block at the crossing corners, outside CI

CROSSING_CONFIG := benches/crossings.toml
CROSSING_BUILD := build/crossings
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' $(CROSSING_CONFIG))

# Benches run at every crossing, and those also run with mismatch at one corner
CROSSING_BENCHES := bypass leakage stability offset lshift settle kick disable trim busb
CROSSING_SPREAD := lshift kick
CROSSING_SPREAD_CORNER := ss_cold
CROSSING_SAMPLES := 20

# Runs at once, and signoff's workers within each; both default to the shared machine's share
CROSSING_JOBS ?= 2
CROSSING_WORKERS ?= 1

CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),\
  $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BUILD)/runs/$(bench)/$(corner).log))
CROSSING_SPREAD_LOGS := $(foreach bench,$(CROSSING_SPREAD),$(CROSSING_BUILD)/spread/$(bench).log)
CROSSING_SIM := PATH=$(VENV)/bin:$$PATH $(SIGNOFF) sim -j $(CROSSING_WORKERS) $(CROSSING_CONFIG)

.PHONY: crossings crossing-runs test-crossings
TEST_TARGETS += test-crossings

# The runs are started afresh each time, two at a time unless CROSSING_JOBS says more.
crossings: all
	rm -rf $(CROSSING_BUILD)
	mkdir -p $(CROSSING_BUILD)
	date -u +%s > $(CROSSING_BUILD)/started
	$(MAKE) -j$(CROSSING_JOBS) crossing-runs
	date -u +%s > $(CROSSING_BUILD)/finished
	$(PYTHON) benches/crossings_table.py --config $(CROSSING_CONFIG) --runs $(CROSSING_BUILD) \
	  --benches "$(CROSSING_BENCHES)" --spread "$(CROSSING_SPREAD)" \
	  --spread-corner $(CROSSING_SPREAD_CORNER) --samples $(CROSSING_SAMPLES) --output doc/crossings.md

crossing-runs: $(CROSSING_SPREAD_LOGS) $(CROSSING_LOGS)

# A missed row makes signoff sim exit non-zero, which is noted in the log and
# left to the table, so that one miss does not stop the other runs.
# --samples 0 leaves out the mismatch rows, so the offset bench gives one operating point.
$(CROSSING_BUILD)/runs/%.log:
	@mkdir -p $(@D)
	$(CROSSING_SIM) $(firstword $(subst /, ,$*)) --corner $(notdir $*) --samples 0 \
	  --out $(CROSSING_BUILD)/runs/$* > $@.part 2>&1 || echo "signoff sim exited with $$?" >> $@.part
	mv $@.part $@

$(CROSSING_BUILD)/spread/%.log:
	@mkdir -p $(@D)
	$(CROSSING_SIM) $* --corner $(CROSSING_SPREAD_CORNER) --samples $(CROSSING_SAMPLES) \
	  --out $(CROSSING_BUILD)/spread/$* > $@.part 2>&1 || echo "signoff sim exited with $$?" >> $@.part
	mv $@.part $@

test-crossings: | venv
	$(PYTHON) -m pytest -q tests/test_crossings_table.py
