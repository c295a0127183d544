set period 31.25

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# en is launched by a register on the falling clk edge
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports en]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports en]
set_input_delay -clock clk -max 2.0 [get_ports fs_sel]
set_input_delay -clock clk -min 0.0 [get_ports fs_sel]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# en is released on the same falling edge that clocks mid1, mid2 and primed.
# Their removal checks are cut because each of them samples its own reset
# value in slot 7, where en is released, so the release cannot change them.
set_false_path -hold -from [get_ports en] -fall_to [get_clocks clk]
