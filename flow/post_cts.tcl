# Repair after the clock tree, with the tree's latencies and the project's SDC (SDC_FILE is unset by this step).
set ::clock_tree_built 1
read_sdc $::env(DABREL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
