# cnt_tb: CPU over the bench budget (about 3 min a corner)

**Miss.** The first `benches/cnt_tb.sp` ran everything in one deck: 11 strobes at 900 MHz, then the stopped
reference (300 ns with no strobe, more than 256 CKV edges), then rate steps of 160 CKV cycles each.
At tt it took 7 min 24 s of CPU (figures right: count_errors 0, ref_lost_edges 245, ref_lost_clears 1).

**Cause.** About 490 transistors (counter 167, retime 116, the watchdog's five kit flip-flops 156, kit
buffers and loads 48) cost 12 to 15 ms a time point on this machine, and the rule of 50 steps a CKV cycle
fixes the points per cycle: the 270 cycles of the stopped reference alone are about 14,000 points (3 to
4 min), whatever the CKV rate.

**Fix.** The stopped reference moved to its own deck, `benches/retime_tb.sp`; the count starts at 94 by
`.ic` on the TSPC state nodes, so each rate step needs 44 cycles, not 160, to pass every carry
(127 -> 0 included). Measured after the fix (final cells), CPU of one run with other simulations sharing
the machine: cnt_tb 267 s tt, 229 s slow, 285 s fast; retime_tb 267 s tt, 237 s slow, 231 s fast. Both stay
above 3 min: open. The floor is set by the cycles that the figures need (190 for 10 strobe differences at
900 MHz, 280 for R14) at 50 steps a cycle.
