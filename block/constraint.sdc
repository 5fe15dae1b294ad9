# The domino cells evaluate while clk is high, and every flip-flop runs on its inverse, so the
# ports are timed against clk's fall. The period is chosen in the manual (Block, Timing).
set period 4.0
create_clock -name clk -period $period [get_ports clk]
set_input_delay [expr {0.2 * $period}] -clock clk -clock_fall [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $period}] -clock clk -clock_fall [all_outputs]
