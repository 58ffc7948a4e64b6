# dtc: the sign-off bench over its CPU budget with every code of a period

**Seen.** The planned bench (codes 0..87 every one, 88..248 every 8th, 255, a latch test: 117 cycles) ran at
about 20 s of CPU per reference cycle at tt: ~40 minutes a run, against <= 10 minutes. The cost is the circuit,
not the bench: ~1100 kit transistors (line 260, mux with its isolation inverters 376, fine 36, latch and decoder
~320 in kit cells, bench drivers ~120) evaluated ~4 Newton iterations a point at ~1000 points a cycle. A 20 ps
step limit was then taken as right (dtc-bench-timestep.md; it reads 1.5 % long: dtc-bench-timestep-trtol.md),
and the line is busy for 2 x 4.6 ns of every 20 ns cycle (both edges of the 6 ns FREF_P pulse travel the 65
stages).

**Second try, failed.** 61 cycles: codes 0..55 every one (one 900 MHz period is ~51 codes at slow, where the INL
row binds), 128, 255, 0, 255. At tt it had not finished after signoff's 30-minute limit (29.9 min of CPU, with
the machine shared): ~30 s a cycle.

**Fix so far (partial).** The first cut sweeps every code 0..19 only (`ninl_max = 19` in the deck), then 64, 128,
192, 255, 0, 255: 27 cycles, 24.2 minutes of CPU at tt (~54 s a cycle on the shared machine). It misses the
10-minute budget by 2.4x, and its INL covers codes
0..19, not the 51 (slow) to 80 (fast) codes of one 900 MHz period: the dtc_inl row is not judged by it yet.

**Third try (dtcb).** The codes that each row needs, and only where it is judged, with a step control that is
right (dtc-bench-timestep-trtol.md: the 20 ps step read the step 1.5 % long):
- range part at every corner: 0, 255, 0, 32, 64, ..., 224, 252 (11 cycles after a warm-up): range, step, t_dtc0,
  the latch window on the 0 -> 255 change, the repeatability 255 -> 0; 252 .. 255 share code 252's delay by design.
- INL part only above 100 C (the slow corner, where dtc_inl and dtc_step are judged): every code 1 .. N not in the
  range part, N = ceil(1111 ps / step) + 1 from the step fitted on the range part; ngspice `stop` ends the
  transient after the last code needed and `resume` runs the INL part, so the sweep is as long as the corner needs.
- `.options trtol=1` under a 400 ps ceiling in place of the fixed 20 ps step: ~15 % more Newton iterations a cycle
  than the old setting, 35 % fewer than a 10 ps step that it matches within 0.2 %.
- The period stays 20 ns: the latch window runs to the next rise (at slow the last tap falls 12.4 ns after the
  rise on the schematic, latch_open_ns = 7.64, more once extracted, and R12 wants a 3 ns margin), and under trtol
  control the quiet part of a cycle costs few points, so a shorter period would buy little.

Results (signoff sim ... --samples 0, schematic, one ngspice, single thread):

| corner | cycles | CPU | per cycle |
|---|---|---|---|
| tt | 11 + warm-up | 591 s (9.9 min) | ~46 s |
| slow (INL part run: codes 1 .. 47) | 57 + warm-up | 2378 s (39.6 min) | ~41 s |
| fast | 11 + warm-up | 783 s (13.0 min) | ~65 s |

Figures of these runs (bench dtc, schematic): tt: t_dtc0 1.056 ns, range 4862 ps, step 19.29 ps, latch margin
8.39 ns, open 9.13 ns, 0.287 mW. slow: 1.497 ns, 6213 ps, 24.66 ps, INL 2.00 ps over codes 0..46, DNL 3.34 ps,
margin 6.63 ns, open 7.64 ns, 0.264 mW. fast: 0.759 ns, 3936 ps, 15.62 ps, margin 9.58 ns, open 10.15 ns,
0.309 mW. No mismatch sample was run.

**Still open.** tt fits the architecture's 10-minute budget just, fast does not (13 min), slow far from it
(39.6 min, over signoff's default 30-minute limit for a run: the scratch configuration sets `minutes = 60` for it, and signoff/pll.toml's
bench needs the same), and sign-off runs it for 8 mismatch samples (8 x the slow time, in parallel on 8 cores).
What is left is the circuit's own cost (~1100 kit transistors, both FREF_P edges down 65 stages every cycle, ~1000
accurate points a cycle) times the 57 cycles that the INL row needs at slow (47 codes at a 24.7 ps step). Ways not
tried: a shorter line activity (the falling edge need not travel the whole line if the last tap's fall is sensed
differently: a DTC change), fewer kit cells in the decoder, or the INL sweep split over two decks of a command
bench run in parallel.
