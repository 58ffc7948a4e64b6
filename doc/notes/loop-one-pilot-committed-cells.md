# The loop bench with one pilot, run on the committed cells at slow: the DCO still drifts

*The bench this note describes (one pilot, V17's steps, the settle run 300 ppm off) is that of commit 9cf8297, run on
the landed cells under the tolerance lever. The same bench at trap's default tolerances has since landed on these
cells (commits eb281ef, 16e2b6b); its runs at every corner are in the last section.*

Bench: `loop` at slow, `signoff sim signoff/pll.toml loop --corner slow -j 1 --out build/loop-slow1` (design run,
schematic, 2026-12-20), the bench with one pilot, no second 3 us settling run, one ngspice at a time and the
tolerance lever on its loop decks; the committed bias (5 pF filters, the start-up that never lets go, V12) and
the committed DCO (the bank's floating plates, V16). The rebuilt cells were not in its tree when it ran.

- **The snapshot's code is far from the preset's.** The band's three points (fine 0, 128, 255, the ring started
  from its rails) put the target at fine 78 of band 1; the 3 us run at 78 then read 911.96 MHz, 1.4 % above the
  target, so the near-code search went on from the snapshot's own slope to codes 44 to 47 (898.25 to 899.57 MHz).
  The pilot ran at fine 46, 32 codes from its snapshot, and read the DCO 1,404 ppm fast (`pilot_error_ppm`) and
  +28.9 ppm a cycle (`pilot_drift_ppm_per_cycle`; +16.5 ppm under trap's default tolerances, the same deck:
  runs/loop-cpu-levers.txt). Its last whole cycle set the preset to 44.0 (`preset_error_ppm` -5.8).
- **The main run drifted away from that preset.** Without steps the loop read -276.3 ppm over rises 2 to 13
  (CLKOUT, least squares; the phase went from -0.023 to +0.033 UI), and the same deck with the hold bit set
  (loop_open, build/loop-open-slow) ran -43 ppm in its first cycles and -124 ppm by rise 13: the DCO at a code
  32 codes from its snapshot moves by tens of ppm a cycle, as in doc/notes/loop-pilot.md.
- **The step response reads 39.9 % (model_agreement).** With the step at rise 2 both answers first move at
  rise 6 (the loop latency), but the transistors' difference of the two runs grows to +0.070 UI by rise 13
  against the model's +0.026 UI, and it goes on growing after the -0.05 UI step back at rise 8, where the model's
  stays flat. The two runs' DCOs run different code sequences after rise 5, and on these cells the frequency at a
  code depends on the codes before it, so their difference holds a drift that the model has no term for; the
  run does not separate that from a loop-gain error. correction_sign was met (0 of 11, 2 cycles unchanged) and
  count (0 of 26 strobes).
- **Cause.** The DCO's frequency at a code still depends on microseconds of its history on these cells (V12,
  V16); the second pilot and the second 3 us settling run, now gone, were there for that, and did not hold it
  either at slow (433.7 ppm, runs/loop-pilot-runs.txt part 4).
- **Fix.** The new bias (filters >= 40 pF, a start-up that lets go) and the new DCO cells, from the bias and DCO
  work; the bench keeps one pilot. Not yet run with them: lock_corners stays in signoff/pending.

## The landed bench at every corner (design runs build/lp2-*, commit 16e2b6b, runs/loop-one-pilot.txt)

The same flow at trap's default tolerances, the three corners at once beside three settling runs (6 to 9
simulations on the 8 cores), schematic, 2026-12-20:
- **tt:** lock 38.7 ppm (met; 60.4 ppm with two pilots), phase error 0.019 UI rms, model_agreement 8.98 %,
  correction_sign 0 of 11, count 0 of 26, power 4.86 mW. The pilot read the DCO 744.7 ppm off the DCO deck's table
  and -73.4 ppm a cycle at its held code.
- **slow:** lock 214.9 ppm, model_agreement 24.25 % (both not met), correction_sign 0 of 11. The pilot: +1,367 ppm
  and +16.5 ppm a cycle (the same pilot as the two-pilot bench's first one, to the digit).
- **fast:** lock 271.1 ppm (not met), model_agreement 13.61 %, correction_sign 0 of 11 (6 of 6 with two pilots,
  whose second settling run had moved the DCO 14,660 ppm). The pilot: +1,246 ppm and -259.6 ppm a cycle.
- **Cost:** 71.5 / 59.7 / 84.5 min of wall and 6,421 / 5,265 / 7,745 s of CPU at tt / slow / fast; the main runs
  140 to 210 s of CPU a reference cycle under that load. At fast each deck's operating point takes about 155 s of
  true gmin stepping (measured on a copy of the pilot's deck that stops after its operating point, 2026-12-20; the copy was not kept).
- **Read:** one pilot from the first snapshot reads the lock figure as well as or better than the two pilots did
  at every corner, and about 18 min of wall a corner cheaper; lock_corners and model_agreement at slow still carry
  the DCO's drift after a code change (the cause above), which the rebuilt cells are for.
