# dtc_fine: two slips of the first draw, found by the checks of the part alone

**Merged poly contacts (KLayout npc.2).** The four slices' gate contacts sat at one height, so their nitride
openings merged across neighbouring slices and the kit's KLayout deck flagged npc.2 where Magic's rules passed.
Fix: the select contacts are staggered in height, one height a slice (layout/dtc_fine.tcl).

**A and B coupled by 2.3 fF.** The first draw ran the two tree outputs A and B side by side into the slices, so
each coupled 2.3 fF to the other: a swing on one reaches the other just when the interpolator weighs them.
Fix: the static select tracks SA run between them and slices 0 and 2 are mirror images of slices 1 and 3, so each
shared supply contact has A gates or B gates on both sides: 0.57 fF. Extracted alone (capacitance only): X 4.18,
XB 1.45, Y 0.89 fF of wiring against the schematic's estimates of 3, 1 and 2 fF; A 6.65 and B 7.23 fF beside their
MIMs.
