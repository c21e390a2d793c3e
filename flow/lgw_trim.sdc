current_design lgw_trim

set period 500.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# tester ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.02 $outputs

# Give the tester a fifth of the period on each side, because it drives every input, por_n among
# them, from the clock and strobes the outputs before the next edge. Keep the minimum delays at
# zero, because a tester may move its inputs right at the edge.
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
