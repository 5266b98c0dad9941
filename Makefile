# Bectap build and test entry points
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

# The kit's usual place, as in CI and the gm/ID tool
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech),)
$(error no sky130A kit under PDK_ROOT=$(PDK_ROOT); set PDK_ROOT to the folder that holds sky130A)
endif
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TEST_TARGETS :=

.PHONY: all venv read test check clean
all: venv tables rtl

venv: $(VENV)/.ready

$(VENV)/.ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy matplotlib pytest
	touch $@

include $(sort $(wildcard mk/*.mk))

# A read of the bandgap, LDO tap and VBE through the whole port at typical
read: all
	PATH=$(VENV)/bin:$$PATH $(SIGNOFF) sim signoff/bectap.toml read --corner tt

test: all $(TEST_TARGETS)

# Every test, then the whole sign-off on each configuration
check: test
	@status=0; for config in $(CONFIGS); do \
	  PATH=$(VENV)/bin:$$PATH $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
