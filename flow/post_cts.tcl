# PORT BUDGETS AGAINST THE BUILT TREE
set ::clock_tree_built 1
read_sdc $::env(ISO_CFG_SDC)

# REPAIR
estimate_parasitics -placement
repair_timing_helper
detailed_placement
