# snap: the TDC centre too close to the arming boundary

Bench: `benches/snap_tb.sp` at tt (`signoff sim`, schematic), and tdc_tb's offset_ps at tt.

- Failure: with one kit buf_1 in the replica path (ARM to the replica gate), the CKV edge that puts the TDC at
  code 4 came 277 ps after FREF_DLY (STQ - FREF_DLY 541 ps, CKQ - CKV 298 ps, TDC offset 34 ps), while the
  arming boundary lay between 99 ps (the latest CKV rise passed over) and 168 ps (the earliest taken). The margin,
  110 to 178 ps, was about half the TDC window at tt (4 steps, 110 to 117 ps): an edge at the low end of the
  window could fall before the boundary and be passed over, so CKG would take the next edge, one period late.
- Cause: the replica path had only the flop and gate delays that the CKG path has, plus about 90 ps; the
  arming time (ARM's clk-to-Q plus the capture flop's setup) is about as long as that.
- First fix, short: a second buf_1 added only 54 ps (a buf_1 into a buf_1 is fast): STQ - FREF_DLY 595 ps, centre
  at 329 ps, margin 161 to 230 ps against a half window of 117 ps (4 steps of 29 ps): a guard of only 44 ps at tt,
  less at fast.
- Fix kept: three kit buf_1 (xdly1..3): STQ - FREF_DLY 651 ps, CKQ - CKV 298 ps, TDC offset 32 ps, so the centre
  sits 384 ps after FREF_DLY, 216 to 285 ps past the boundary (snap_tb and tdc_tb at tt). The slow and fast runs
  check the margin against half the window there.
- Rule kept: the window's CKV edges must come later than the boundary by more than half the window, and the edge
  before them must come before it (margin + half window < one CKV period, 667 ps at 1.5 GHz).
