current_design lipcom8_trim

set clk_period 25.0
set port_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ports
# trim_en and cmp are asynchronous and meet two-stage synchronisers, and rst_n
# only clears registers. They still get the same budget as the outputs, so that
# their wires stay short and hold is repaired on them.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -max [expr {$clk_period * $port_share}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs

set_load 0.01 [all_outputs]
set_output_delay -max [expr {$clk_period * $port_share}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
