# read by flow.py after the stock flow; every figure is printed on a line of its own

proc required { name } {
    if { ![info exists ::env($name)] || $::env($name) eq "" } {
        error "$name is not set"
    }
    return $::env($name)
}

set results [required FLOW_RESULTS]
set platform [required FLOW_PLATFORM_DIR]
set sdc [required FLOW_SDC]

# slack at the slow and the fast corner, routed parasitics from OpenRCX
define_corners slow fast
foreach lib [required SLOW_LIB_FILES] { read_liberty -corner slow $lib }
foreach lib [required FAST_LIB_FILES] { read_liberty -corner fast $lib }
read_db $results/6_final.odb
read_sdc $sdc
set_propagated_clock [all_clocks]
source $platform/setRC.tcl
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $results/dt_logic.spef
read_spef $results/dt_logic.spef

foreach corner {slow fast} {
    puts "slack setup $corner = [format %.4f [worst_slack -corner $corner -max]]"
    puts "slack hold $corner = [format %.4f [worst_slack -corner $corner -min]]"
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded
}

# registers without a clock, untimed endpoints, loops and clock conflicts
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks > $results/check_setup.rpt
