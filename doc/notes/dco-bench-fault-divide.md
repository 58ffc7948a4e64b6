# dco: the bias start-up fault was not caught at fast, because the bench stopped on an ngspice error

**Seen.** The clean-clone CI of commit 78420f2 (runs/ci-78420f2.txt) was the first whole CI on the rebuilt bias
and DCO. There the bias start-up fault (tests/faults/bias_startup_wrong_node.patch) failed dco_high at tt and at
slow: no ramp start, f_high 0 MHz. At fast, though, its rerun printed "Error: argument out of range for divide" and
"Can't evaluate 2/(fh[16] + fl[16])/1e6". Sixteen failed measures followed. signoff took the run as giving no
value, so the fault did not count as caught ("no item of spec:dco_high went from pass to fail").

**Cause.** At fast, with the fault, not one band of the sweep oscillated (66 failed runs), so fh[16] and fl[16] were
both 0. The band-step section divided by their sum before its guard (`if fh[16] = 0`) could act. Its run then
measured edges that were not there. At tt and slow the sweep still found band 16 oscillating, so no error was
printed there.

**Fix.** benches/dco.sp runs the band step only if the sweep found band 16 oscillating. Otherwise it prints the
failure values (bandstep_f_mhz 0, bandstep_drift_ppm 1e6, bandstep_settle_ns 999). Where band 16 oscillates, the
path and the figures are as before.

**Check** (`signoff sim signoff/pll.toml dco --corner fast`, schematic, 2026-12-21, beside a clean-clone CI):
- The bench at fast (build/dcofix-fast, 912 s of CPU): every figure it prints is the same as in CI of 78420f2's
  dco run at fast, to the digit (f_low 331.134, f_high 1,035.8 MHz, overlap 0.830269 band, band step 153.518 ppm
  and 130 ns).
- The same at fast on a copy of the tree with the fault's patch applied (build/fault-fast, 346 s of CPU): no
  ngspice error; dco_low 99999 MHz, dco_high 0 MHz and band_overlap 0 band, all missed, so the fault is caught there.
- Not run: tt and slow, where the path with band 16 oscillating is the one the bench ran before.
