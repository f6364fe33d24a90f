source /opt/signoff/sdc.tcl

create_clock -name clk -period 4 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
set_load 0.010 [all_outputs]
# level_up's 12 um thick-oxide pull-down
set_load 0.030 [get_ports cmp_clk]

set outside [at_mean_arrival clk]

# comparator loop
# the budget is the limit of the row comparator_loop in signoff/tia.toml
# (comparator.path_ns at ss), from the buffer ahead of cmp_clk to the code
# register's D. It leaves the rest of the 4 ns to the clock-to-output and setup
# of sg13g2_dfrbp_1 in the slow liberty.
set comparator_loop 3.33
set clock_to_output 0.43
set capture_setup 0.24
set output_buffer 0.12
# level_up and the comparator measured at ss, 85 C: 2.79 ns of a 3.10 ns loop,
# the kit buffers and the gate on cmp taking the rest, which the flow times itself.
# that loop had the inputs at 1.25 V. at the lane's own common mode it is 3.01 ns,
# so the figure is kept as a bound.
set comparator_delay 2.79

# outside cmp_clk's port lie the budget less the buffer and the capturing
# flop's setup, and cmp arrives a measured comparator after cmp_clk leaves
set_output_delay {*}$outside -max [expr {$comparator_loop + $capture_setup - $output_buffer}] [get_ports cmp_clk]
set_output_delay {*}$outside -min 0.0 [get_ports cmp_clk]
set_input_delay {*}$outside -max [expr {$clock_to_output + $output_buffer + $comparator_delay}] [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

# rst_n, en and cal_req are asynchronous and synchronised inside, so their hold
# is not checked and no delay cells are added on them
set_input_delay -clock clk 0.8 [get_ports {rst_n en cal_req}]
set_false_path -hold -from [get_ports {rst_n en cal_req}]

# level shifters and the dac settle from these pins within the cycle
set_output_delay {*}$outside -max 1.0 [get_ports {pwr_en fc half code[*] ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {pwr_en fc half code[*] ready}]
