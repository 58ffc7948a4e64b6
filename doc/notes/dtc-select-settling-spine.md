# The select drivers at slow: the latch's outputs settle, the tap select's spine inverters do not (V38, V39)

With the decode moved before the latch and kit buf_4 on SE and SO (xschem/dtc_latch.sch), the extracted cell's 21
latch outputs (SE, SO, SA, SAB, EN) are within 5 % of their rails 1.7 to 2.85 ns after LAST falls at slow, in both
the 0 -> 255 and the 255 -> 0 windows (signoff run signoff/dtc.toml -j 2 --out build/B-dtc, 2026-12-22, extracted).
The rows history and latch_margin are still missed at slow, by the ten complements.

- Seen: at slow, SEB0 settles 5.73 ns and SOB0 more than 6.45 ns after LAST in the 255 -> 0 window, whose
  LAST falls 13.55 ns after the rise, so SOB0 is still rising when FREF_P starts its next rise (latch margin
  -1 ns, the bench's flag) and the code-0 cycle after code 255 reads 7.01 ps off the code-0 cycle after code 0
  (history, at most 1 ps). At tt and fast both rows are met (3.26 / 5.26 ns, 0.85 / 0.24 ps).
- Cause: SEB and SOB are made in the tap select's spine by kit inv_1 (layout/dtc_mux.tcl, xschem/dtc_mux.sch),
  each into 100 to 123 fF of met1 (two 233 um tracks beside SE or SO and each other: 27, 28 and 54 fF of it
  coupling) and 32 TG gates; the inv_1's 1 um p FET takes 3.7 to 5 ns at slow after SE or SO has switched.
  The latch cannot reach them: they are inner nets of the tap select.
- What-if, not a design: the same extracted netlist with the twenty spine-inverter FETs four times as wide (m = 4,
  an inv_4 without its own extra diffusion and wire; the bench's deck run by plain ngspice in build/Bexp, slow):
  latch margin 3.20 ns, history 0.71 ps, every select within 3.2 ns of LAST.
- Fix: the spine inverters sized for their wire (inv_4 class), in the tap select's redraw (design review V38
  lists SEB and SOB with SE and SO); until it lands, signoff/pending holds dtc:spec:history and
  dtc:spec:latch_margin with these figures.
