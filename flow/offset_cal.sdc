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
# of the 3.10 ns loop at ss, 85 C, level_up and the comparator take 2.79 ns and
# the kit buffers and the gate the rest, which the flow times itself. cmp_clk
# must leave within the flop's 0.43 ns and the buffer's 0.12 ns, so its output
# delay is 4 - 0.55 ns and cmp arrives 0.55 + 2.79 ns after the edge.
set_output_delay {*}$outside -max 3.45 [get_ports cmp_clk]
set_output_delay {*}$outside -min 0.0 [get_ports cmp_clk]
set_input_delay {*}$outside -max 3.34 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

# rst_n, en and cal_req are asynchronous and synchronised inside, so their hold
# is not checked and no delay cells are added on them
set_input_delay -clock clk 0.8 [get_ports {rst_n en cal_req}]
set_false_path -hold -from [get_ports {rst_n en cal_req}]

# level shifters and the dac settle from these pins within the cycle
set_output_delay {*}$outside -max 1.0 [get_ports {pwr_en fc half code[*] ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {pwr_en fc half code[*] ready}]
