# tdc_tb: a loop bound from .csparam ran one cycle too many

Bench: `benches/tdc_tb.sp` at tt (`signoff sim`), first run with 110 cycles.

- Failure: the run was voided by 24 ngspice errors ("argument out of range for divide") in the decoding loop,
  though every figure came out.
- Cause: `.csparam ncyc={ncyc}` hands the control section 110 + 1.4e-14, so `while k lt ncyc` also ran
  k = 110, 111 and 112, whose sampling windows lie past the end of the transient (no time points, a mean of 0).
  With 40 cycles the value happened to be exact. (`<` and `lt` behave the same here.)
- Fix: count with a rounded copy, `let ncy = floor(ncyc + 0.5)`, in tdc_tb and snap_tb.
