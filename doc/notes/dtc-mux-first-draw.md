# dtc_mux: three slips of the first draw that broke the trees' balance, found by extracting the part alone

The tap select's two 32:1 trees must load every path alike ("every path: 5 TGs, same nodes, same loads",
xschem/dtc_mux.sch). Capacitance-only extraction of the part alone (layout/dtc_mux.tcl, 2026-12-22) showed three
ways the drawing broke that, each fixed before the part's checks passed:

- **Neighbouring node wires.** The even and odd trees' node wires ran on neighbouring met1 tracks and coupled A to
  B by 23 fF. Fix: a VSS shield between the even and odd wires of levels 1 and 2, and levels 3 to 5 with A and B
  on met3 with VSS shields between them: A to B is now 2.36 fF.
- **A copied branch.** Each node's second branch drawn as a shifted copy of its first gave alternating input
  loads (RE2 3.29 / 3.38 fF). Fix: the second branch is the mirror image of the first.
- **A shifted odd tree.** The odd tree drawn as a shifted copy of the even one gave the same alternation on odd
  inputs. Fix: the odd tree is the mirror image of the even one (column c to 63 - c), its met3 tracks above the
  inputs.

What stays: every node of a level lies within 0.01 fF of the others (level 1 within 0.03 fF), but the odd tree's
level-3 and level-4 nodes carry 17 and 21 % more than the even tree's and B 7 % more than A, since the odd met3
runs over the p-gate tracks; and the wire loads are 2 to 6 times the schematic's estimates (A 29.5 fF against
5 fF: the balanced tree's root sits at column 31, about 117 um from the fine segment, where the estimate assumed
25 um). Both move the DTC's figures once the benches take the extracted cell.

**Since redrawn** (design review V37, doc/notes/dtc-select-rebalance.md): both trees' level-3 to level-5 tracks now
lie over the p row between VSS shields, each level within 0.007 fF of its mirror, and A and B run on met4 in
shielded channels of equal length (A to B 0.72 fF in the cell); the wire loads above are the first draw's.
