current_design hublume_ctrl

set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comp_out settles within 200 ns of the falling edge that raises clkc, and falls back as clkc
# falls on the next rising edge
set_input_delay -clock clk -max [expr {0.5 * $period + 200.0}] [get_ports comp_out]
set_input_delay -clock clk -min 0.0 [get_ports comp_out]

# rst_n is asynchronous and only reaches the two-stage reset synchroniser
set_false_path -from [get_ports rst_n]

set outputs [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
