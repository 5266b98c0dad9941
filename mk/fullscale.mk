# The buffer's benches at both full-scale trim codes, once for the records, outside CI
FULLSCALE_BUILD := build/fullscale
FULLSCALE_CODES := plus63 minus63
FULLSCALE_BENCHES := stability settle noise supply kick
FULLSCALE_CORNER ?= tt
FULLSCALE_JOBS ?= 2

.PHONY: fullscale
fullscale: all
	@for code in $(FULLSCALE_CODES); do \
	  $(PYTHON) benches/fullscale.py $$code --out $(FULLSCALE_BUILD) || exit 1; \
	done
	@status=0; for code in $(FULLSCALE_CODES); do \
	  PATH=$(VENV)/bin:$$PATH $(SIGNOFF) sim -j $(FULLSCALE_JOBS) $(FULLSCALE_BUILD)/$$code/fullscale.toml \
	    $(FULLSCALE_BENCHES) --corner $(FULLSCALE_CORNER) --out $(FULLSCALE_BUILD)/$$code/runs \
	    > $(FULLSCALE_BUILD)/$$code.log 2>&1 || status=1; \
	  grep '^row ' $(FULLSCALE_BUILD)/$$code.log | sed "s/^/$$code: /"; \
	done; exit $$status
