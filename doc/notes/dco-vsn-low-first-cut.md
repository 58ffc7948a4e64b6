# dco: VSN too low at slow for the fine DAC with 4x ring widths

*The cells this note describes are the rebuilt bias and DCO of commits 40a1ddf to 5cb7156, measured there in design runs on that change's benches; they landed with commit 78420f2 on the present loop and settle benches (doc/notes/dco-bias-rebuild.md).*

**Bench that missed.** Quick band 0 / band 31 runs (build/d/q1_*, plain ngspice, schematic) with the ring's
widths and current both four times the first cut's (4 x 32/0.3 PMOS, 4 x 16/0.3 NMOS, 2.8 mA array): VSN was
0.21 to 0.28 V at slow (0.26 to 0.35 V at tt), under the 0.3 V the fine DAC's saturated units need.

**Cause.** VSN settles where the ring, run from VDP - VSN, draws the array's current at its own frequency. With the
degenerated array (0.12 V on its resistors) the current is larger than the first cut's for the same width, so the
inverters need nearly the whole rail and VSN falls.

**Fix.** Six times the first cut's widths (6 x 32/0.3, 6 x 16/0.3) at the same 2.8 mA: VSN 0.30 to 0.39 V at slow,
0.37 to 0.45 V at tt (build/d/q2_*), top of band 0 at slow 991 MHz (952 MHz in the bench, build/d/b2_slow).
