# Controller for the ngspice benches (d_cosim runs it in Icarus)
IVERILOG ?= iverilog
RTL_SOURCES := rtl/bectap_ctrl.sv

.PHONY: rtl
rtl: build/rtl/bectap_ctrl.vvp

build/rtl/bectap_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL_SOURCES)
