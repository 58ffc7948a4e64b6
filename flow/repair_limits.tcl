# ==============================================================================================================
# flow/repair_limits.tcl: an iteration limit on the flow's timing repair (after the tree and at global routing)
# ==============================================================================================================
# Sourced by flow/post_cts.tcl and as PRE_GLOBAL_ROUTE_TCL. On a path that sizing and buffering cannot close,
# repair_timing otherwise keeps trying every violating endpoint for tens of minutes (design review V34); the
# limit caps the flow's effort and eases no check: the bench still times the routed result at 0 ns.
if {[info commands orfs_repair_timing_helper] eq ""} {
  rename repair_timing_helper orfs_repair_timing_helper
  proc repair_timing_helper {args} {
    orfs_repair_timing_helper -max_iterations $::env(FLOW_REPAIR_ITERATIONS) {*}$args
  }
}
