# The closed loop on transistors is slow to simulate

Seen: the first short run of the whole transistor deck (5 reference cycles, 108 ns, tt) took 764 s of CPU,
about 7 s a nanosecond. A 12 ns slice with `rusage`: 1,425 time points (8.4 ps apart on average, 28 % of the
tried points rejected) and 3.9 Newton iterations a point at about 12 ms an iteration (matrix load 70 % of it:
the BSIM4 evaluation of about 2,000 devices, the DTC's 64-tap line and two 32:1 trees the largest part). The
edges are dense: CKV every 555 ps, the counter's bits, and the DTC line's 64 taps, each edge of the reference
pulse running down the line for about 5 ns of every 20 ns cycle, rising and falling.

Cause: device count times dense edges; nothing pathological (no time step too small, no singular matrix).

What was done:
- KLU (`.options klu`): the factor time of a DTC slice fell from 2.5 s to 0.5 s (transient 10.3 s to 7.1 s).
  KLU breaks `.noise`, which these decks do not run.
- Tolerances a little looser than the defaults in the closed-loop decks (reltol 2e-3, abstol 1e-10 A,
  vntol 10 uV): the 12 ns slice went from 101 s to 66 s of transient CPU (931 points, 191 rejected). The
  TDC's steps are 20-odd ps and the lock row is 100 ppm; the looser tolerance leaves both far away.
- The loop bench's schedule: one short placing run (5 cycles), then the run without steps (13 cycles) and the
  run with the two steps (11 cycles) side by side, one thread each.
- The DCO calibration runs bias and DCO alone (the ring drives CKV through its own buffer, so the loads beyond
  barely move its frequency), 15 to 60 periods a code.

Still open: the loop bench takes tens of minutes a corner (figures in runs/ and in the closing note of the
first landing); the full transistor loop from a phase error to settled (`make loop-full`) is far over 30
minutes a corner, so the loop bench runs the ten-cycle form.
