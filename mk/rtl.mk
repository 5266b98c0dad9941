# Controller for the ngspice benches (d_cosim runs it in Icarus)
IVERILOG ?= iverilog
RTL_SOURCES := rtl/bectap_ctrl.sv

.PHONY: rtl
rtl: build/rtl/bectap_ctrl.vvp

build/rtl/bectap_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL_SOURCES)

# Directed sequences: key framing, the ready delay and bus B
.PHONY: test-rtl
TEST_TARGETS += test-rtl

build/tests/ctrl_sequences.vvp: $(RTL_SOURCES) tests/ctrl_sequences_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

test-rtl: build/tests/ctrl_sequences.vvp
	vvp -n $< | tee build/tests/ctrl_sequences.log
	grep -q '^[0-9]* passed, 0 failed$$' build/tests/ctrl_sequences.log

# Self-checking testbench around the model, and the reset test. The testbench is
# only compiled here, because its run needs the model's parameters from ngspice,
# which the logic bench of signoff makes.
.PHONY: test-logic
TEST_TARGETS += test-logic

build/tests/bectap_ctrl_tb.vvp: $(RTL_SOURCES) model/bectap_model.sv tests/bectap_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s bectap_ctrl_tb -o $@ $^

build/tests/bectap_ctrl_reset_tb.vvp: $(RTL_SOURCES) tests/bectap_ctrl_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s bectap_ctrl_reset_tb -o $@ $^

test-logic: build/tests/bectap_ctrl_tb.vvp build/tests/bectap_ctrl_reset_tb.vvp
	vvp -n build/tests/bectap_ctrl_reset_tb.vvp > build/tests/bectap_ctrl_reset_tb.log
	grep -E '^reset_(unknowns|trim_set|busb_closed) = ' build/tests/bectap_ctrl_reset_tb.log
	grep -q '^reset_unknowns = 0$$' build/tests/bectap_ctrl_reset_tb.log
	grep -q '^reset_trim_set = 0$$' build/tests/bectap_ctrl_reset_tb.log
	grep -q '^reset_busb_closed = 0$$' build/tests/bectap_ctrl_reset_tb.log
