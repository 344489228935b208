# test_seq, 20 MHz system clock
current_design test_seq

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
# strobe, trim_strobe, trim_data and rst_n are asynchronous and only meet their synchronisers.
# They get an ordinary input delay so that the path to the first flop is bounded like any
# other. ftune_in only passes the trim mux to ftune, and gets the same budget.
set inputs [list [get_ports strobe] [get_ports trim_strobe] [get_ports trim_data] \
    [get_ports rst_n] [get_ports {ftune_in[*]}]]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
