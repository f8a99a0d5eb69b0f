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
set data_inputs [list [get_ports rst_n] [get_ports start] [get_ports trim] [get_ports fuse*]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $data_inputs [get_ports cmp]]
set_input_delay [expr 0.2 * $clk_period] -clock clk $data_inputs
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# The comparator output is asynchronous to the tester clock and enters through the
# two-stage synchroniser, so it gets a bound on its wire to the first stage instead of
# a clocked budget.
set_max_delay 5.0 -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
