# hubiq_ctrl timing
current_design hubiq_ctrl

set period 20.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# test_en_in is asynchronous and meets the synchroniser, and rst_n is expected to be released
# synchronously. Both keep the plain input delay so that their first flops stay timed.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay $io_delay -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_transition 0.2 [get_ports clk]

# the router and trim bank drivers
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]

set_max_fanout 8 [current_design]
