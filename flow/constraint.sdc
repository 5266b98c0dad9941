# bectap_ctrl at 10 MHz
set period 100.0
set io_fraction 0.2

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The output load is measured on the port's own netlist by flow/run.sh,
# which passes the file that holds it in BECTAP_LOAD.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
if {![info exists ::env(BECTAP_LOAD)] || ![file readable $::env(BECTAP_LOAD)]} {
    error "constraint.sdc: BECTAP_LOAD names no readable load file"
}
source $::env(BECTAP_LOAD)

# Port budgets
# Every request and rst_n is asynchronous to clk. The requests pass two-flop
# synchronisers, and rst_n is timed for recovery and removal. Their delays
# stand for the microcontroller's own registers on the same clock.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n test_pin sel_req[*] byp_req en_req trim_req[*] selb_req[*] busb_req}]
set_input_delay {*}$outside -max [expr {$io_fraction * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$io_fraction * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
