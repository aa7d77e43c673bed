current_design almon_block

set period 4.0
create_clock -name clk -period $period [get_ports clk]
set_input_delay [expr {0.2 * $period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
