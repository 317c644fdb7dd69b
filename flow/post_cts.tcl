# REPAIR AFTER THE TREE
# The flow unsets SDC_FILE before this stage, so the constraints come in as FLOW_SDC.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
