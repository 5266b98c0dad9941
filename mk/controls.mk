# Control pins of the decks that drive the port from the controller's timing

CONTROL_DECKS := $(shell grep -l '^\.include \.\./build/controls/' benches/*.sp) \
  $(shell grep -l '^\.include \.\./\.\./build/controls/' benches/model/*.sp)
CONTROL_PINS := $(patsubst benches/%.sp,build/controls/%.spice,$(CONTROL_DECKS))

.PHONY: controls test-controls
all: controls
controls: $(CONTROL_PINS)

build/controls/controls.vvp: rtl/bectap_ctrl.sv benches/lib/controls_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s bectap_controls -o $@ $^

build/controls/%.spice: benches/%.sp build/controls/controls.vvp benches/lib/controls.py | venv
	@mkdir -p $(@D)
	$(PYTHON) benches/lib/controls.py $< $@ --vvp build/controls/controls.vvp

TEST_TARGETS += test-controls

test-controls: build/controls/controls.vvp | venv
	$(PYTHON) -m pytest -q tests/test_controls.py
