# hubiq_ctrl timing
current_design hubiq_ctrl

# 50 MHz, the highest clock in the datasheet
set period 20.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# trim_in and mode_in are synchronous to clk. test_en_in is asynchronous and meets its
# synchroniser, and rst_n reaches only the clear pins of its own. Both keep the plain input delay
# so that their first flops stay timed. The reset synchroniser's output clears every other flop,
# so their recovery and removal are timed against clk.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay $io_delay -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_transition 0.2 [get_ports clk]

# the router and trim bank drivers
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]

set_max_fanout 8 [current_design]
