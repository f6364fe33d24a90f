create_clock -name clk -period 4 [get_ports clk]
# row comparator_loop
set comparator_loop 3.33
set_output_delay -clock clk -max [expr {$comparator_loop + 0.12}] [get_ports cmp_clk]
