# benches/dtc_dnl.sp: no operating point at fast on the rebalanced cell

**Failure.** On the rebalanced tap select (2026-12-22) the DNL bench at fast (signoff sim signoff/dtc.toml dnl
--corner fast) stopped at the operating point: dynamic and true gmin stepping and source stepping failed, then
"Transient op failed, timestep too small". The first-drawn cell had passed only after source stepping (run again
the same day in a copy of the tree with the old layout scripts: gmin stepping failed there too). 500 Newton
iterations for the operating point (itl1) did not help in the bench.

**Cause.** The control section builds each code bit's PWL from `vector(2 + 4*nc)`, which counts 0, 1, 2, ...: its
first point was (0 s, 1 V), so all eight code bits sat at 1.0 V at the operating point, near the threshold of their
kit buffers at fast (1.89 V), and ramped to 0 V only at 3 ns. The operating point was one of half-switched logic.

**Fix.** The first point's value is set to 0 V (`let p[1] = 0`); the code bits start at a rail, and code 19 comes
in at 3 ns as before. Dynamic gmin stepping then converges at fast. The bench's figures were run again at every
corner after the fix (runs/dtc-select-balance.txt); at slow the tap step moved from 0.325 to 0.32 ps and the DNL
from 2.516 to 2.517 ps.
