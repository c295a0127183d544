# Port delays and derates are read again once the tree exists, so that
# timing repair sees propagated clocks. SDC_FILE is unset at this step.
set ::clock_tree_built 1
read_sdc $::env(PHASE_GEN_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
