# ==============================================================================================================
# flow/config.mk: the ORFS design configuration of pll_top on the stock sky130hd platform
# ==============================================================================================================
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; maaedgepredictclock/flowbench.py runs it and passes FLOW_RTL
# (the Makefile's RTL_TOP list), PROJECT_ROOT, NUM_CORES and WORK_HOME (build/flow).

# ---- design and sources
export DESIGN_NAME     = pll_top
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(foreach f,$(FLOW_RTL),$(PROJECT_ROOT)/$(f))
export SYNTH_HDL_FRONTEND = slang
# the flow's fine-grained ABC pass costs minutes on this logic; the mapping ABC still runs (notes/tools.md)
export SYNTH_ARGS      = -noabc
export SDC_FILE        = $(PROJECT_ROOT)/flow/constraint.sdc
# read again after the tree by flow/post_cts.tcl: the flow unsets SDC_FILE by then
export FLOW_SDC        = $(SDC_FILE)

# ---- corners: the flow repairs at slow and fast, as sign-off times them (signoff help closing)
KIT_LIB                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan and placement
# utilisation and density: room for the repair buffers and for routing without long detours
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
# placement by wire length: the timing-driven passes re-time the whole logic at each step (CPU), and repair after
# the tree and at global routing does the timing
export GPL_TIMING_DRIVEN = 0
# 5 um between the die's edge, where the pins sit on met2 and met3, and the core, where the power grid ends: with
# the default 1 um, 48 met3 spacing violations between VSS and the pins outlived every pass of detailed routing
export CORE_MARGIN      = 5

# ---- repair: margins and limits (settings of the flow's own effort; the bench's limits are 0 ns slack)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0
# the worst path is always repaired; then the worst 10 % of the violating endpoints, within the iteration limit
export TNS_END_PERCENT    = 10
export FLOW_REPAIR_ITERATIONS = 100
export FLOW_REPAIR_LIMITS = $(PROJECT_ROOT)/flow/repair_limits.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/grt_pre.tcl
# the tree is built with ideal port budgets; post_cts.tcl reads the SDC again and repairs there instead
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(PROJECT_ROOT)/flow/post_cts.tcl

# ---- routing: met1 left to pin access (flow/fastroute.tcl)
export FASTROUTE_TCL   = $(PROJECT_ROOT)/flow/fastroute.tcl
# detailed routing: the stock arguments, and two access points a pin where the router asks three: pin access
# then took 220 s in place of 457 s on this logic (build/flow-x3's routed placement, one thread), with a valid pattern
# for every instance (one access point a pin left fa_2 cells without one, DRT-0085); at most 16 passes in place of
# 64 (passes 4 to 7 of flow-x5 removed 1 of 49 violations in 9 CPU-minutes): what is left is counted
export DETAILED_ROUTE_ARGS = -droute_end_iter 16 -verbose 1 -drc_report_iter_step 5 -min_access_points 2
# one detailed routing: the antenna repair after it routed twice more, each time with pin access again (build/flow-x7:
# 2,009 s of routing CPU, doc/notes/flow-bench.md); the global router's antenna repair (diodes before detailed
# routing) stays, and what check_antennas still finds after detailed routing is counted in `violations`
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# ---- reports: the bench's own (flow/sta.tcl, the DRC and antenna reports); the flow's metric reports and its IR
# drop analysis time the whole logic again at each stage
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
