current_design ullsi_ec

set clk_period 24.414
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# quantizer code
# therm changes when phi1 falls, half a period after the rising edge of clk, and settles 3 ns
# later. The window is widened by 0.5 ns on each side for the clock generator's delay to phi1.
set_input_delay -clock clk -max [expr {$clk_period / 2 + 3.5}] [get_ports {therm[*]}]
set_input_delay -clock clk -min [expr {$clk_period / 2 - 0.5}] [get_ports {therm[*]}]

# coefficients and reset
set_input_delay -clock clk -max $io_budget [get_ports {m1[*] m2[*] rst_n}]
set_input_delay -clock clk -min 0 [get_ports {m1[*] m2[*] rst_n}]

# corrected output
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
