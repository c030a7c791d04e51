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

# the reset is released between clk rises
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min [expr {0.4 * $period}] [get_ports rst_n]

# start is asynchronous and meets a two-stage synchroniser, so it keeps a setup bound only
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports start]
set_input_delay -clock clk -min 0 [get_ports start]
set_false_path -hold -from [get_ports start]

# switch gates and the register interface take their levels within a fifth of the period
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
