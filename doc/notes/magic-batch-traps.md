# Magic 8.3.629 in batch: three traps met while drawing the DTC

- **`extract all` writes into the kit.** Without `extract do local`, extracting a cell that places kit standard
  cells writes their .ext files into $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/. It happened in three of the
  four parts' first runs (2 to 19 files); they were deleted at once. Fix: `extract do local` before `extract all`
  in every driver; signoff's own extraction is not affected.
- **`box values` takes lambda units** unless `units internal` is set; the parts set it and restore it.
- **`port NAME make` hangs** in batch mode; `port make [index]` with one label under the box works.

And one in the kit's rules: a tap cell placed right after a kit dfrtp_1 in a flipped row let Magic write a
0.005 um implant step into the parent cell, which KLayout's deck flags (nsdm.1) where Magic's own rules pass.
Fix: a fill_1 between the flop and the tap (layout/dtc_latch.tcl).

And one in drawing at the grid's edge: a 0.14 um met1 shield centred half a grid step off (y0 + 1.0925 um in
layout/dtc_mux.tcl's first try) came out 0.135 um wide on some rows, because each edge is rounded to the 0.005 um
grid on its own; Magic (met1.1) and KLayout (m1.1) both flagged it. Fix: centre a minimum-width line on the grid
(y0 + 1.095 um), so both edges land on it.
