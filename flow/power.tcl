# typical corner at the operating clock of 100 kHz

proc required { name } {
    if { ![info exists ::env($name)] || $::env($name) eq "" } {
        error "$name is not set"
    }
    return $::env($name)
}

set results [required FLOW_RESULTS]
foreach lib [required TYPICAL_LIB_FILES] { read_liberty $lib }
read_db $results/6_final.odb
read_spef $results/dt_logic.spef

create_clock -name clk -period 10000 [get_ports clk]
set_propagated_clock [all_clocks]

# the bit toggles about every other cycle; start and the reset stay put
set_power_activity -input_ports [get_ports q] -activity 0.5
set_power_activity -input_ports [get_ports {start rst_n}] -activity 0.0

report_power -digits 6
