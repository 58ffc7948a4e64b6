# snap_tb: two misses of the bench itself at the slow corner

Bench: `benches/snap_tb.sp` (`signoff sim`, schematic). Neither was a fault of the cell.

## 1. Every cycle skipped: a count of 1 that was not 1
- Failure: at slow the run was voided (division by zero): no cycle was taken as having a CKG, though
  ckg_per_cycle_min and _max both printed 1 (at tt and fast the same deck ran).
- Cause: the count of edges in a cycle was `mean(r)*length(r)`, which came out as 1 - 1e-16, so
  `if nc ge 1` was false everywhere; echo rounds it to 1.
- Fix: `floor(mean(r)*length(r) + 0.5)` for the CKG and STB counts (see also tdc-bench-csparam.md).

## 2. A cycle with no START rise
- Failure: the mean FREF_DLY-to-START delay came out as 3e10 ps at slow: in one cycle START did not rise.
- Cause: the operating point left one snap with its START flop set; nothing clears it before the first STB, so
  the first reference cycle had START high from t = 0. From any power-up state the cell is clean after one
  reference cycle (each of the four flops is cleared by the first STB, and an early CKG or ARM leads to that
  STB within the cycle); the logic waits 2048 cycles (WAIT_BIAS) before it reads the TDC.
- Fix: the bench runs 17 reference cycles and does not count the first.
