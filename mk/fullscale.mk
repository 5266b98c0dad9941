# The buffer's benches at both full-scale trim codes, once for the records, outside CI
FULLSCALE_BUILD := build/fullscale
FULLSCALE_CODES := plus63 minus63
FULLSCALE_BENCHES := stability settle noise supply kick
FULLSCALE_CORNER ?= tt
FULLSCALE_JOBS ?= 2

.PHONY: fullscale test-fullscale
TEST_TARGETS += test-fullscale

# Decks driven from the controller's timing get their pins from their own requests,
# written by benches/lib/controls.py into the code's folder. The kick bench's rows
# are the project's and not in the limits, so each bench's figures are printed too.
fullscale: all build/controls/controls.vvp
	@for code in $(FULLSCALE_CODES); do \
	  $(PYTHON) benches/fullscale.py $$code --out $(FULLSCALE_BUILD) \
	    --vvp build/controls/controls.vvp || exit 1; \
	done
	@status=0; for code in $(FULLSCALE_CODES); do \
	  PATH=$(VENV)/bin:$$PATH $(SIGNOFF) sim -j $(FULLSCALE_JOBS) $(FULLSCALE_BUILD)/$$code/fullscale.toml \
	    $(FULLSCALE_BENCHES) --corner $(FULLSCALE_CORNER) --out $(FULLSCALE_BUILD)/$$code/runs \
	    > $(FULLSCALE_BUILD)/$$code.log 2>&1 || status=1; \
	  grep -E '^(row |[a-z_]+ $(FULLSCALE_CORNER): )' $(FULLSCALE_BUILD)/$$code.log | sed "s/^/$$code: /"; \
	done; exit $$status

test-fullscale: build/controls/controls.vvp | venv
	$(PYTHON) -m pytest -q tests/test_fullscale.py
