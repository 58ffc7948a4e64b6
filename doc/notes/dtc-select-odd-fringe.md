# dtc_mux redraw: the odd tracks still saw the p-gate select tracks

**Failure.** The first redraw of the tap select's levels 3 to 5 (design review V37) put both trees' met3 node
tracks over the p row, the even track 0.63 um below the row's middle and the odd one 0.63 um above, each between
met3 VSS shields, and gave the odd node's riser the even one's length. Extracted alone (Magic, capacitance only,
2026-12-22), levels 3 and 5 came within 0.05 fF of their mirrors, but level 4 did not: O4[1] 16.41 fF against
E4[0] 16.32 (0.090 fF), and B 54.40 against A 54.20 fF. The difference sat in the couplings to the select lines
(O4[1] 0.57 fF to SE[3], SO[3], SOB[3], SEB[3]; E4[0] 0.48 fF): the odd track lies 0.87 um from the p row's top
edge, above which run the p-gate select tracks on met1, while the even track's side of the row faces the empty
n-p gap. The met3 shields did not hide the fringe.

**Fix.** Two met1 VSS lines in the n-p gap of each level-3 to level-5 row, at 0.275 and 0.675 um below the p row,
the mirror images of the SE and SO p-gate tracks over the row's middle (layout/dtc_mux.tcl). Extracted alone:
level 3 within 0.004 fF of its mirror, level 4 within 0.007 fF, A 54.64 and B 54.66 fF, A to B 0.053 fF
(runs/dtc-select-balance.txt).
