# gm/ID tables and sizing sheets

GMID_BUILD := build/gmid
GMID_STAMP := $(GMID_BUILD)/tables/.built
GMID := PYTHONPATH=gmid $(PYTHON) -m gmid
SIZING_SHEETS := $(patsubst %.intent.csv,%.sizing.md,$(wildcard spice/*.intent.csv))

.PHONY: tables sizing test-gmid test-sizing

tables: $(GMID_STAMP)

# The sweep skips every run whose deck is unchanged, so this rule is cheap to repeat
$(GMID_STAMP): gmid/gmid/sweep.py gmid/gmid/lookup.py | venv
	$(GMID) tables --out $(GMID_BUILD)
	touch $@

sizing: $(SIZING_SHEETS)

spice/%.sizing.md: spice/%.intent.csv $(GMID_STAMP) gmid/gmid/sheet.py
	$(GMID) sheet $< $@ --tables $(GMID_BUILD)/tables

test-gmid: | venv
	$(PYTHON) -m pytest -q gmid/tests

# Netlists against their sheets; fails while a sheet or its netlist is missing
test-sizing: | venv
	$(PYTHON) -m pytest -q gmid/netlist_tests

TEST_TARGETS += test-gmid test-sizing
