# dtc_latch redraw: five xnor2_1 access points 0.05 um off their pins (li.3), found by the cell's DRC

The select latch was redrawn for design review V38 (the decode before the latch, seventeen latches and ten buf_4
drivers in five rows, layout/dtc_latch.tcl). Its pin access points were taken over from the first draw where the
same kit cells and pins are reached, but those of xnor2_1 were worked out against a row whose cell positions had been
added up wrongly (the first draw's decoder row starts its xnor2_1 cells at x 25.95, not 26.0), so A, B and Y were
each 0.05 um left of the pin: the 0.17 um mcon, which Magic paints with its own li1 square, stuck out of the pin's
li1 and came closer than 0.17 um to the cell's other li1.

- Seen: the first `signoff run signoff/dtc.toml --only drc,lvs,pex` of the redrawn cell (2026-12-22, 11:14 UTC):
  LVS matched and the extraction ran, DRC failed: Magic 27 li.3 and 6 li.c2, the kit's KLayout deck 6 li.3, all
  in the three xnor2_1 of the decoder row.
- Cause: the access points (1.23, 1.175), (0.495, 1.22), (2.51, 2.04) in the cell's own coordinates, where the first
  draw's accepted points are (1.28, 1.175), (0.545, 1.22) and (2.56, 2.04).
- Fix: every access point re-derived from the first draw's placement and checked against the kit LEF's pin
  rectangles (each mcon inside its pin's li1); the new cells' points (buf_4, dlxbp_1, dfrtp_4, the ha_1 carry
  reached in its narrow part) are inside their rectangles too. The next run: DRC clean in both decks, LVS match.
