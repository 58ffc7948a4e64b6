# ==============================================================================================================
# flow/post_cts.tcl: after the clock tree, the port budgets on the built tree and the timing repair
# ==============================================================================================================
# The SDC is read again with the tree built, so that at_mean_arrival gives the ports a reference pin
# (signoff help timing, signoff help closing); the flow's own repair at CTS is skipped
# (SKIP_CTS_REPAIR_TIMING = 1) for this one.
set ::clock_tree_built 1
source $::env(FLOW_SDC)
source $::env(FLOW_REPAIR_LIMITS)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
