# Drawn layouts, built from their Magic scripts under build/layout
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout

.PHONY: layout layout-png
all: layout

layout: $(LAYOUT_BUILD)/bectap_buffer_core.gds

# Magic can end a batch run with status 0 after a Tcl error, so the rule removes
# the old GDS first and checks the log for the script's closing line.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAYOUT_BUILD)/$*.log 2>&1 < /dev/null
	@if grep -q '^Error' $(LAYOUT_BUILD)/$*.log || ! grep -q '^layout: $* drawn' $(LAYOUT_BUILD)/$*.log; then \
	  echo "layout: Magic failed on $<, see $(LAYOUT_BUILD)/$*.log" >&2; rm -f $@; exit 1; fi
	@test -s $@
	@grep '^layout: $* drawn' $(LAYOUT_BUILD)/$*.log
	@grep -q '^layout: antenna check done' $(LAYOUT_BUILD)/$*.log || \
	  { echo "layout: no antenna check in $(LAYOUT_BUILD)/$*.log" >&2; rm -f $@; exit 1; }
	@echo "layout: antenna check with the kit's rules, $$(grep -c '^Antenna violation detected' $(LAYOUT_BUILD)/$*.log) violations" \
	  | tee -a $(LAYOUT_BUILD)/$*.log

# Picture of the drawn core for the documents, kept out of CI
layout-png: $(LAYOUT_BUILD)/bectap_buffer_core.gds
	$(PYTHON_EXE) doc/plot_layout.py
