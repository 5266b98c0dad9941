# Characterisation figures of the datasheet, on the schematic, outside CI

DATASHEET_CONFIG := benches/datasheet.toml
DATASHEET_BUILD := build/datasheet
DATASHEET_BENCHES := ds_psrr ds_range ds_slew ds_isolation ds_flatness ds_kelvin
DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_JOBS ?= 2

DATASHEET_LOGS := $(foreach bench,$(DATASHEET_BENCHES),\
  $(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET_BUILD)/$(bench)/$(corner).log))
DATASHEET_SIM := PATH=$(VENV)/bin:$$PATH $(SIGNOFF) sim -j 1 $(DATASHEET_CONFIG)

.PHONY: datasheet-figures datasheet-runs test-datasheet
TEST_TARGETS += test-datasheet

# The runs start afresh, two at a time unless DATASHEET_JOBS says more. The PSRR
# and Kelvin curves of the datasheet are redrawn from them.
datasheet-figures: | venv
	rm -rf $(DATASHEET_BUILD)
	mkdir -p $(DATASHEET_BUILD)
	$(MAKE) -j$(DATASHEET_JOBS) datasheet-runs
	cat $(DATASHEET_LOGS) | grep -v '^Not a sign-off' > $(DATASHEET_BUILD)/figures.txt
	cat $(DATASHEET_BUILD)/figures.txt
	$(PYTHON) doc/plot_characterisation.py $(DATASHEET_BUILD)/ds_psrr doc/datasheet_psrr.png
	$(PYTHON) doc/plot_characterisation.py --kelvin $(DATASHEET_BUILD)/ds_kelvin doc/datasheet_kelvin.png

datasheet-runs: $(DATASHEET_LOGS)

# --schematic keeps every block on its schematic even where a layout is listed.
# A run that fails keeps its log as .part and stops the target.
$(DATASHEET_BUILD)/%.log:
	@mkdir -p $(@D)
	$(DATASHEET_SIM) $(patsubst %/,%,$(dir $*)) --corner $(notdir $*) --schematic \
	  --out $(DATASHEET_BUILD)/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

test-datasheet: | venv
	$(PYTHON) -m pytest -q tests/test_datasheet.py
