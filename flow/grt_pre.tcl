# ==============================================================================================================
# flow/grt_pre.tcl: PRE_GLOBAL_ROUTE_TCL, the repair limit and no pin access ahead of global routing
# ==============================================================================================================
# Detailed routing computes pin access again on the final placement (DRT-0165), so the global router's own pass
# only costs time: 7.4 CPU-minutes of 13 on this logic (build/flow-x2, 3 threads). Global routing then routes to
# the pins' shapes.
source $::env(FLOW_REPAIR_LIMITS)
proc pin_access {args} { puts "flow/grt_pre.tcl: pin access left to detailed routing" }
