# timing repair after the clock tree, with the port budgets on the tree
set ::clock_tree_built 1
read_sdc $::env(AZFLASH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
