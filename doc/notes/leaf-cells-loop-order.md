# The counter's and retime's bits as one leaf instanced seven times move the loop's figures

**Bench that missed.** The clean-clone CI of commit efe1fda (2026-12-23, /work/ci.log of that run; exit 2), with the
counter and retime rebuilt as leaves instanced seven times (cnt_bit and cnt_next under spice/cnt_tspc.spice,
retime_ff and retime_ctl under spice/retime.spice). Three rows that the CI of commit 483d890 met failed:
model_agreement at slow 20.66 % (17.00 before; limit 20), loop_code_trend at fast 3.19 ppm a cycle (2.87; limit 3),
settle_windows at fast 22.89 ppm (2.27; limit 20). lock_tt read 7.41 ppm against 14.96, power 10.1271 mW against
10.1324. The design review's rule for the change is the benches' figures the same within 0.1 %.

**Cause.** The circuit is the same: the flattened old and new netlists hold the same devices with the same nets
(runs/leaf-cells.txt), and cnt_tb, retime_tb and r2_timing read the same at tt (hold margin +0.0008 %). The loop's
calibration decks, which hold no counter, read the same to the digit; the first deck that holds the counter, the
pilot, read a drift of -41.07 ppm a cycle against -8.82 (pilot_error_ppm -121.54 against -123.13), and the main run
is placed from it. The subcircuits' expansion numbers the nodes and devices in another order, so the solver's
pivots and time steps differ; on this deck that moves the ring's frequency by tens of ppm (dco_step_convergence
in signoff/pending: halving the step moves it by up to 384 ppm), and the placement and the rows near their limits
move with it.

**Fix (not found).** The change is taken out: cnt_tspc and retime are again one flat leaf each (xschem/cnt_tspc.sch,
xschem/retime.sch as in commit fd649a1), and the loop bench is again the one that reproduced CI 483d890 to the digit
(runs/loopbench-split-tt.txt). A hierarchy that keeps the flat cell's node and device order, or a loop deck whose
figures hold within 0.1 % under a reordering (the step-convergence rule of design review V24), would let it in; one
attempt is recorded.
