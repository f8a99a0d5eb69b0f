# trim_sar on the 10 MHz tester clock
current_design trim_sar

# The platform reads ABC's delay target from a line of exactly this form.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester pins
# trim also reaches code and cmp_en through the mode mux, so it keeps a clocked budget
# although it enters the search through a synchroniser.
set data_inputs [list [get_ports rst_n] [get_ports trim] [get_ports fuse*]]
set async_inputs [list [get_ports start] [get_ports cmp]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $data_inputs $async_inputs]
set_input_delay [expr 0.2 * $clk_period] -clock clk $data_inputs
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# start and the comparator output are asynchronous to the tester clock and enter through
# two-stage synchronisers, so they get a bound on their wire to the first stage instead of
# a clocked budget.
set_max_delay 5.0 -from $async_inputs
set_false_path -hold -from $async_inputs
