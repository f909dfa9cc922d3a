# port budgets count from the built tree, so read the constraints again before repair
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)

# the loads that the constraints set are timed only once the parasitics are estimated again
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
