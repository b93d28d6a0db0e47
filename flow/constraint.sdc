current_design igurin_bist

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

set macro_inputs [get_ports {mem_ce mem_we mem_a[*] mem_d[*]}]
set tester_inputs [get_ports {rst_n test_mode}]
set tester_outputs [get_ports {done fail}]
set system_inputs [get_ports {sys_ce sys_we sys_a[*] sys_d[*]}]

# tester and system side
set_input_delay [expr {0.2 * $clk_period}] -clock clk $tester_inputs
set_input_delay [expr {0.2 * $clk_period}] -clock clk $system_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk $tester_outputs

# macro latches: 1.0 ns setup before and 0.3 ns hold after the rising edge
set_output_delay -max 1.0 -clock clk $macro_inputs
set_output_delay -min -0.3 -clock clk $macro_inputs

# macro read access
set_input_delay -max 4.0 -clock clk [get_ports {mem_q[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {mem_q[*]}]
