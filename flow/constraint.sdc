current_design trim_ctrl

set clk_period 20.0
set io_fraction 0.2
set derate 0.05

create_clock -name clk -period $clk_period [get_ports clk]

# rst_n is timed like the other inputs, so that its release meets recovery and removal
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# RESET FILTERS
# A filter's delay chain only holds off the assertion of its reset. The release passes through the
# gate's other input, so the chain is no path for recovery and removal.
set_false_path -through [get_pins {*/reset_filter/gate/B}]
