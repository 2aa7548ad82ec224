# LATCH ENABLE BACK ON CLK
$::inibit_enable_clock connect $::inibit_clock_net

# REPAIR ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(INIBIT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
