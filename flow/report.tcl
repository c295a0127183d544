# One corner per session, on the routed database with extracted wires.
set results $::env(RESULTS_DIR)
set corner $::env(REPORT_CORNER)

read_liberty $::env(REPORT_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(PHASE_GEN_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(REPORT_DIR)/phase_gen_$corner.spef
read_spef $::env(REPORT_DIR)/phase_gen_$corner.spef

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# worst_slack_cmd is in seconds, format_time gives ns
puts "setup_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"
