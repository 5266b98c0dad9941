# ORFS configuration of the controller on sky130hd
BECTAP_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
BECTAP_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bectap_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(BECTAP_FLOW)/../rtl/bectap_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BECTAP_FLOW)/constraint.sdc
# The flow takes abc's period from the SDC's text, where it is a variable
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Two threads, to leave the other cores to the benches that run beside the flow
export NUM_CORES = 2

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BECTAP_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(BECTAP_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The port delays count from the built tree, so timing is repaired after
# the SDC has been read again in post_cts.tcl. The flow unsets SDC_FILE
# before that step, and BECTAP_SDC carries the path instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BECTAP_FLOW)/post_cts.tcl
export BECTAP_SDC = $(SDC_FILE)
