# The flow bench (the logic's timing rework, design review V32 and V34): the failures on the way

*The runs below are design runs of `python3 -m maaedgepredictclock.flowbench` on the RTL at commit 68ab2a2 (rtl/ as of
b397ec9: main's logic before the timing rework's datapath and size rewrites), recorded in runs/flow-x1.txt to runs/flow-x5.txt.
Figures are the flow's own (placement or global-route parasitics) unless a run's record names flow/sta.tcl on the
extracted SPEF.*

The bench runs ORFS on the stock sky130hd platform (flow/config.mk), reads flow/constraint.sdc again after the tree
(flow/post_cts.tcl), then times 6_final.odb with its SPEF at ss_100C_1v60 and at ff_n40C_1v95 in a session each
(flow/sta.tcl, 5 % derate). Its budget is 20 CPU-minutes on one thread (design review V34).

## Failures

1. **The repair after the tree spun.** flow-x1 (3 threads) was stopped after about 7.5 CPU-minutes of
   repair_timing after the tree: 1,990 iterations over all 1,033 violating endpoints had taken the worst slack from
   −23.13 to −19.11 ns (u_ctrl.u_pd.phi to u_ctrl.u_sd.fine, design review V32), no nearer 0. Cause: the per-cycle
   path is several periods long and sizing cannot close it, while TNS_END_PERCENT 100 has the repair try every
   endpoint. Fix: an iteration limit on the flow's repair after the tree and at global routing
   (flow/repair_limits.tcl, FLOW_REPAIR_ITERATIONS 100) and TNS_END_PERCENT 10 (the worst path is always worked on).
   These are the flow's effort; the bench still times the routed result against 0 ns.
2. **ref_lost's bound counted the output budget.** In flow/constraint.sdc's first form, `set_max_delay 10
   -ignore_clock_latency -from ref_lost` reached clkout_en, which carries an output delay of 18 ns; OpenSTA subtracts
   it from the bound, so the path had −8 ns to meet and failed by 9.6 ns (a placed session on flow-x1's
   3_place.odb). Fix: a second bound from ref_lost to the two outputs that it gates, 20 ns less their output
   delays: 2 ns to clkout_en (the codes' own budget) and 14 ns to ref_lost_o; 10 ns stays to the registers.
3. **Pin access was paid twice.** In flow-x2 the global router's pin_access took 7:25 CPU-minutes, and detailed
   routing computed it again on the final placement (5:53). Fix: flow/grt_pre.tcl leaves pin access to detailed
   routing; global routing routes to the pins' shapes.
4. **Detailed routing's first pass left 10,219 violations.** In flow-x3 (one thread) pin access took 7:37 and the
   first pass 8:46 CPU-minutes, 5,184 of its violations met1 shorts, with 41 % of the wire on met1 among the pins
   and rails; its second pass was at 7,699 when the run was stopped at about 25 CPU-minutes. Fix: met1 nearly closed
   to the global router (flow/fastroute.tcl, 0.99 of its capacity off), and two access points a pin in place of three
   (DETAILED_ROUTE_ARGS -min_access_points 2: pin access 220 s in place of 457 s on flow-x3's placement; with one, three
   fa_2 instances had no valid pattern, DRT-0085).

   flow-x5 (both fixes) had 5,034 after the first pass (met1 now 21 % of the wire) and 49 after the fifth.
5. **48 violations outlived every pass.** In flow-x5 passes 4 to 7 took 9 CPU-minutes and removed one of 49: met3
   spacing between VSS and the pins at the die's right edge (prdata[26], pwdata[22], dtc_code[4], fine[7] ...).
   Cause: the power grid runs to the core's edge, 1 um (the default CORE_MARGIN) inside the die's edge, where the
   pins on met3 sit. Fix: CORE_MARGIN 5, and at most 16 passes of detailed routing (what is left is counted).
6. **Without the adder mapping nothing was gained.** flow-x6 (ADDER_MAP_FILE empty) had 26,143 cells after
   synthesis against 18,722, 462 s of CPU before routing against 309 s, and pin access 19 s shorter: the
   platform's fa/ha mapping stays.

7. **The antenna repair after routing routes three times.** flow-x7 (the committed settings) ended with 0 routing
   violations and 0 antenna nets, but after detailed routing (949 s) check_antennas found 25 nets; the flow's
   repair inserted 39 diodes and routed again, then 1 net and a third routing. Each detailed_route call computes
   pin access anew (about 4 CPU-minutes), so routing took 2,009 of the run's 2,367 CPU-seconds. Not fixed: the
   bench is over its 1,200 s on this logic (the third recorded attempt at the budget after flow-x3 and flow-x5).

## What stands
flow-x7 (runs/flow-x7.txt), extracted, 5 % derate, on the RTL before the timing rework's rewrites: violations 0, setup
−23.992 ns at slow and −1.143 ns at fast, hold +0.439 / +0.126 ns, 19,660 cells (199,732 um2), 2,367 s of CPU.
Levers not yet tried: fewer antenna violations before detailed routing (grt's antenna margin), so that one routing
suffices; the smaller logic of the logic's timing rework, part 2 (fewer cells and nets, which sets pin access and routing).
