# Controller for the ngspice benches (d_cosim runs it in Icarus)
IVERILOG ?= iverilog
RTL_SOURCES := rtl/bectap_ctrl.sv

.PHONY: rtl
rtl: build/rtl/bectap_ctrl.vvp

build/rtl/bectap_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL_SOURCES)

# Directed sequences: key framing and the ready delay
.PHONY: test-rtl
TEST_TARGETS += test-rtl

build/tests/ctrl_sequences.vvp: $(RTL_SOURCES) tests/ctrl_sequences_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

test-rtl: build/tests/ctrl_sequences.vvp
	vvp -n $< | tee build/tests/ctrl_sequences.log
	grep -q '^[0-9]* passed, 0 failed$$' build/tests/ctrl_sequences.log
