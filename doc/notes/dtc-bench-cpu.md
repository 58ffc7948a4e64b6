# dtc: the sign-off bench over its CPU budget with every code of a period

**Seen.** The planned bench (codes 0..87 every one, 88..248 every 8th, 255, a latch test: 117 cycles) ran at
about 20 s of CPU per reference cycle at tt: ~40 minutes a run, against <= 10 minutes. The cost is the circuit,
not the bench: ~1100 kit transistors (line 260, mux with its isolation inverters 376, fine 36, latch and decoder
~320 in kit cells, bench drivers ~120) evaluated ~4 Newton iterations a point at ~1000 points a cycle. Only a
20 ps step limit gives the line's timing right (dtc-bench-timestep.md), and the line is busy for 2 x 4.6 ns of every
20 ns cycle (both edges of the 6 ns FREF_P pulse travel the 65 stages).

**Second try, failed.** 61 cycles: codes 0..55 every one (one 900 MHz period is ~51 codes at slow, where the INL
row binds), 128, 255, 0, 255. At tt it had not finished after signoff's 30-minute limit (29.9 min of CPU, with
the machine shared): ~30 s a cycle.

**Fix so far (partial).** The first cut sweeps every code 0..19 only (`ninl_max = 19` in the deck), then 64, 128,
192, 255, 0, 255: 27 cycles, 24.2 minutes of CPU at tt (~54 s a cycle on the shared machine). It misses the
10-minute budget by 2.4x, and its INL covers codes
0..19, not the 51 (slow) to 80 (fast) codes of one 900 MHz period: the dtc_inl row is not judged by it yet.

**Open.** Ways not tried yet: a shorter line activity (the falling edge need not travel the whole line if the
last tap's fall is sensed differently), fewer kit cells in the decoder (a hand-built latch), a 2-period sweep
split over two decks of a command bench, or a faster solver setting shown not to move the INL.
