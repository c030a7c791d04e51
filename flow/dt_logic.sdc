current_design dt_logic

# The sensor clock is 100 kHz. The logic is constrained at 100 ns so that its slack says
# something; every port budget below is a fraction of the period, as at 10 us.
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.02 [all_outputs]

# q moves after the clk fall and settles before 60 % of the period
set_input_delay -clock clk -max [expr {0.6 * $period}] [get_ports q]
set_input_delay -clock clk -min [expr {0.5 * $period}] [get_ports q]

# Registers take both clk edges, so the reset must be released inside phase A, away from either.
set_input_delay -clock clk -max [expr {0.3 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min [expr {0.2 * $period}] [get_ports rst_n]

# START clocks the catch flop, which is asynchronous to clk. The catch must reach the two-stage
# synchroniser within half a period, and the clear (with the reset) must reach the catch within
# one. Neither crossing carries a hold or removal check.
create_clock -name start -period $period [get_ports start]
set_max_delay [expr {0.5 * $period}] -from [get_clocks start] -to [get_clocks clk]
set_max_delay $period -from [get_clocks clk] -to [get_clocks start]
set_false_path -hold -from [get_clocks start] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks start]

# switch gates and the register interface take their levels within a fifth of the period
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
