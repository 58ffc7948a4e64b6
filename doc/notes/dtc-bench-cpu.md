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

**Redesign (gated line, codes spread by run), 2026-12-19.** The line is gated in four segments of 16 beyond the
selected taps (dtc_line), and the bench runs only what each run's rows need: a plain run (every corner, rows
dtc_range and dtc_step and the bench's own figures) sweeps the 11 range codes, a mismatch sample (row dtc_inl, slow)
sweeps codes 0 .. ceil(1111 ps / step) + 1 only (the deck reads the kit's MC_MM_SWITCH through `.csparam`).

Where the time goes (build/h-dtc/prof/p0: tt, warm-up and four cycles at code 0, the line gated to segment 0):
108 s, 9414 transient iterations at ~9 ms each (1,124 DTC transistors, 6,451 equations), 1752 accepted and 663
rejected time points; 333 accepted points a cycle, of which 106 while FREF_P's rise runs down the 16 enabled stages
and 105 while its fall does; the operating point alone 1809 iterations (~16 s). A gated INL cycle thus costs
~17 s, and a range cycle up to ~40 s, since its codes reach up the whole line.

Tried and not kept:
- `.options bypass=1`: 94.7 s (-12 %) on p0 with the same delays, but the operating point it prints draws 0.46 A
  from VDD (7.6e-7 A without): a wrong solution shown, so it is not used.
- `method=gear` with trtol = 1: 130 s (+20 %) on p0.
- trtol = 3 in a sample (r2's sample 1 deck, build/h-dtc/tr3): 664 s against ~830 s, but inl_ps 18.7 against 9.14
  ps, single codes off by up to 6 ps: the INL needs trtol = 1.

Results (schematic, user CPU of the signoff sim call; per run from the run folders' times, one ngspice each):

| run | cycles | CPU |
|---|---|---|
| slow, plain (range codes) | 11 + warm-up | 410 to 450 s (425 s in r4) |
| slow, mismatch sample (codes 0 .. 47) | 48 + warm-up | 577 to 870 s (r4: 577 to 856 s, less when fewer runs shared the machine) |
| slow, the whole sign-off call (plain and 8 samples, -j 3) | | 5936 s user, 2101 s wall (r4) |
| tt, plain | 11 + warm-up | 514 s (r3) |
| fast, plain | 11 + warm-up | 534 s (r3) |

Against 2378 s for one slow run before (range and INL in every run), a sample costs 2.8 to 4.1x less, and the loop
bench's DTC calibration deck (codes 0, 192, 0, 192 at tt) 70 s of CPU against 200 s; but no run is inside
the 5-minute budget: the plain runs are set by the range codes, whose edges run most of the line whatever the
gating, and a sample by its 48 cycles at ~17 s. What is left: fewer evaluated devices (the latch and decoder are
376 of the 1,124 transistors, in kit cells), a stage-by-stage gate (about 10 stages run for the INL codes in place of
16, ~1.4x on a sample), and a shorter code period in the samples (the quiet part is ~9 % of a cycle's points).
