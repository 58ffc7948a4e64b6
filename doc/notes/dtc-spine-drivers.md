# The tap select's spine inverters sized for their wires, and the select pairs spaced (V38)

The ten complements SEB[0..4] and SOB[0..4] are made in the tap select's spine (layout/dtc_mux.tcl,
xschem/dtc_mux.sch). With kit inv_1 there, the drawn cell missed history and latch_margin at slow:
7.01 ps and -1 ns (design run build/B-dtc, doc/notes/dtc-select-settling-spine.md, extracted; that run had
the latch redraw but not the select rebalance, which came in by the merge). Figures below are extracted
(capacitance only); runs/dtc-spine-drivers.txt holds the runs.

- Cause: each complement drives two 233 um met1 tracks (100 to 123 fF with the couplings) and 32 TG gates.
  The inv_1's 1 um p FET needed 3.7 to 5 ns at slow after SE or SO had switched, so SOB0 was still rising at
  the next FREF_P rise after the 255 -> 0 window. On top of that, SE and SO lay side by side twice (below the n
  row and above the p row, 55 fF), and so did SEB and SOB (54 fF).
- Fix, the drivers: kit inv_4 (2.30 um, the same 2.72 um row) in place of each inv_1. The spine is unchanged
  otherwise: A lies under the second track of its group (SE below, SO above), one Y strip under the third (SEB
  below, SOB above), two mcon each, and the tap cell moves to 2.30 um. The rail straps and the ties stay where
  they were. The reason for the size is beside each instance in xschem/dtc_mux.sch.
- Fix, the pairs: below the n row, SO moves down to 0.14 um over the VSS rail, with a met1 VSS shield (0.14 um,
  tied at the left strap) between SO and SE. Above the p row the order is SEB, SO, SOB, SE (it was SE, SO, SOB,
  SEB), and SE moves up to 0.14 um under the VDD rail. The inv_4's A and Y fix the second and third track of
  each group, so the upper group has no room for a shield (0.355 um between SOB and SE, where a shield needs
  0.42). The gates' li strips are 0.285 um longer at both ends, the same for every TG.
  Extracted in the cell: SE-SO 2.4 to 3.6 fF (from 55), SEB-SOB 27.4 to 29.6 fF (from 54). The pairs that are
  now neighbours: SE-SOB 17 to 19 fF and SO-SEB 27 fF. Totals: SE 118 to 132 fF (+9 to +11), SO 127 to 140 fF (+12 to
  +13: the rails and the shield), SEB 101 to 117 fF and SOB 91 to 109 fF (-6 to -8).
- The trees' balance is as recorded before (runs/dtc-select-balance.txt): every level-3 and level-4 node is
  within 0.004 / 0.007 fF of its mirror, A 74.37 and B 74.97 fF with 0.71 fF from A to B in the cell, and
  T5 = T6 = T7 = 2.74 fF.
- Drawing slip on the way: the shield's first centre lay half a grid step off, so the line came out 0.135 um
  wide and failed met1.1 (doc/notes/magic-batch-traps.md).

What it gives (signoff run signoff/dtc.toml -j 3 --out build/E-dtc, extracted):
history 0.67 / 0.71 / 0.93 ps and latch margin 5.91 / 3.23 / 7.71 ns at tt / slow / fast. At slow, every
select is within 5 % of its rail 3.15 ns after LAST at the latest (SOB0 in the 255 -> 0 window). Before, SOB0 took
7.38 ns, which is past the next rise. SE's code is the same at 0 and at 255, but SO bumped it out of its 5 % band
through the 55 fF (it read 1.98 to 2.08 ns); now SE stays in the band. SEB0 behaves the same way (5.28 ns before,
in band now). The cost is SO: the rails and the shield add 12 fF to it, so it settles 0.09 to 0.22 ns later
than before (3.06 ns at most).

Before, on commit 0ec8b62 as merged (the same benches on a copy of that tree): history 8.72 ps and latch margin
-1 ns at slow, 0.24 ps and 5.26 ns at fast.

History at fast is 0.93 ps against 1, up from 0.24 ps before. The selects are not the cause: the latest select
settles 7.7 ns before the next FREF_P rise. The two code-0 cycles before code 255 already read 0.84 ps apart
(649.24 and 650.08 ps), and the row compares the code-0 cycle after 255 (649.15 ps) with the second of them.
Under the bench's 400 ps step ceiling that spread is numerical. The same decks with a 100 ps ceiling, run by
plain ngspice in build/E-diag, read 650.02, 650.02 and 649.83 ps at fast, so history is 0.19 ps there, and 0.33 /
0.31 ps at tt / slow. They cost 123 / 114 / 133 s of CPU at tt / slow / fast, about the same as the 400 ps runs
(116 s at slow on the merged tree). benches/dtc_drawn.sp is not changed here. With a 100 ps ceiling the row
would not rest on the step.
