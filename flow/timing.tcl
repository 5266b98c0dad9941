# Final timing of one corner on the routed layout and its extracted parasitics
foreach name {BECTAP_RESULTS BECTAP_CORNER_LIB BECTAP_SDC BECTAP_LOAD} {
    if {![info exists ::env($name)]} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}
set results $::env(BECTAP_RESULTS)

read_liberty $::env(BECTAP_CORNER_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC is read with the tree built, so that the port budgets count from it.
# The SPEF is then read again, because a load set after it is timed wrongly.
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
source $::env(BECTAP_SDC)
read_spef $results/6_final.spef

# Reports
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# Figures
set antenna_nets [check_antennas]
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "antenna_nets = $antenna_nets"
