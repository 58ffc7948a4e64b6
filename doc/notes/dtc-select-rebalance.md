# dtc_mux and the A/B route redrawn to balance (design review V37), and the tap-step row (V40)

As first drawn, the even tree's level-3 to level-5 met3 ran over the p row and the odd tree's over the p-gate
select tracks, so the odd nodes carried 17 to 21 % more wire (O3 8.05 against E3 6.90 fF, O4 10.53 against 8.67,
the select alone) and B more than A (44.0 against 41.5 fF in the cell, A to B 4.8 fF). The odd path was about
15.7 ps late at slow and the tap intervals alternated (85.8 / 117.1 ps). Figures below are extracted (Magic,
capacitance only); runs/dtc-select-balance.txt holds the runs.

## What changed
- **Levels 3 to 5 (layout/dtc_mux.tcl).** Both trees' node tracks lie on met3 over the p row, the even one 0.63 um
  below the row's middle and the odd one 0.63 um above, with met3 VSS shields at 0.24, 1.5 and 2.76 um over the
  row's bottom: each track between two shields, the odd tree the mirror image of the even one, turned over. Each
  TG output lands at the row's middle and goes down (even) or up (odd) 0.63 um to its track.
- **Risers of equal length.** A level-3 or level-4 node leaves at its midpoint for the next row; the odd node's met2
  starts below its via, under the even track, as the even node's passes under the odd track, so both risers have
  one length and each crosses the other tree's track once.
- **The gap under the p row.** Two met1 VSS lines in the n-p gap mirror the SE and SO p-gate select tracks over the
  row's middle, which the odd track sees nearer (doc/notes/dtc-select-odd-fringe.md).
- **A and B.** They leave their level-5 tracks by via3 at the mirror axis (x 115.38 and 115.02, mirror images) and
  run on met4 over their own tracks to the select's edge, each between met4 VSS shields laid over the met3 ones
  (via3 to them every 25 um), and on in the same channels in layout/dtc.tcl over the sense wires; beside the fine
  segment B rises first, A past it, a met4 VSS shield between the two rises, and met2 goes into the fine
  segment's pins. From the select's via3 both are 181.13 um long (met4 174.37 + 5.37 and 173.48 + 5.01, met2 1.39
  and 2.64). The mux's A and B pins are now met4; the pin names and order are unchanged, and so are the select
  pins' heights (the rows did not move).
- **Not changed:** the schematic (xschem/dtc_mux.sch: no size moved), levels 1 and 2 (within 0.068 / 0.058 fF of
  their mirrors, as drawn first), the fine segment, the spine's select inverters (inv_1).

## What it gives
- The select alone: E3/O3 11.18 to 11.21 fF, each node within 0.004 fF of its mirror; E4/O4 16.59 fF, within
  0.007 fF; A 54.64, B 54.66 fF, A to B 0.053 fF.
- The cell: A 74.38, B 75.06 fF, A to B 0.72 fF (from 4.82). B's 0.68 fF more is the fine segment's inputs: B's
  met2 track in the fine segment runs between SA1 and SA2 and A's between SA0 and SA1 (dtc_fine alone: A 6.65,
  B 7.23 fF), and B's met2 into it is 1.25 um longer.
- The shields cost wire: the level-3 and level-4 nodes carry 62 and 91 % more than the first draw's even nodes,
  A and B about 80 % more, and the delays at codes 20 to 28 are about 110 ps longer at slow.
- The DNL bench (benches/dtc_dnl.sp), extracted: tap step 0.215 / 0.32 / 0.37 ps at tt / slow / fast (from
  15.65 ps at slow as drawn first), DNL 1.16 / 2.52 / 1.09 ps (from 5.18 / 8.51 / 3.63).

## The tap-step row and the layout fault
signoff/dtc.toml's tap_step reads the largest |tap interval - mean| over codes 20, 24 and 28, |I1 - I2| / 2, at
most 5 ps at every corner. The fault tests/faults/dtc_tap_wire.patch detours tap wire T6 on met3 (2 x 100 um in
the gap between the line and the select): both rule decks and LVS pass it, T6 goes from 2.75 to 13.40 fF, and the
row reads 19.1 / 22.5 / 15.8 ps at tt / slow / fast on the patched cell.
