# The loop bench in 20 full-deck cycles: one main run in place of two paired runs

**Failure.** The loop bench ran 31 full-deck reference cycles a corner (a 3-cycle pilot and two 14-cycle main
runs side by side, the second with the steps), at about 150 s of CPU a cycle: 5,843 to 7,819 s a corner, and CI
took 54,031 s of CPU and 7,932 s on a clean clone (design review V33). The plan's section 7 allows 20 cycles a
corner with the pilot (at most 2), 4,000 s with the bench's own calibration, one ngspice at a time.

**Cause.** A cycle costs the same whatever the solver settings (two thirds of its Newton iterations are the ring's
time points, which every quiet device pays), so only the number of cycles moves the cost. The paired form spent
14 cycles on a run with no step only to subtract it from the step run.

**Why the pairs could not stay.** Within 18 main cycles two paired runs get 9 cycles each. ACQUIRE begins at rise 1
and the first sample the logic uses is rise 2, so a step at rise 2 leaves at most 6.4 cycles to a 9-cycle run's
end, short of the eight that model_agreement must read after the first step. A mirrored pair (+ and - steps)
has the same length and no cycle without a step for the lock figure.

**Fix (loopbench.schedule, figures_of, correction_errors, output_phase_response).** One main run of 17 cycles after
a 2-cycle pilot, 19 cycles in all:
- rises 1 to 7 hold no step: the lock figure is the least-squares frequency of CLKOUT over these six cycles, and
  the power is read over them;
- +0.05 UI at rise 7, -0.05 UI back at rise 11; the run ends 8 ns after rise 16, nine cycles after the first step;
- the correction's sign is read from the fine word before the Sigma-Delta (OTW), which carries the TDC sample of
  rise r at rise r + L (L = LOOP_LATENCY = 3): after the first step against the mean of the words that carry only
  the lock window's samples, after the second against the last word before it reaches the loop; the cycles of the
  latency are not judged, since no loop can have answered there (in a single run they carry the lock window's
  noise, where in the paired form they read an exact zero);
- model_agreement reads CLKOUT's lead over the lock window's own least-squares line at every rise from the first
  step on, against model.step_response. The line stands for the run without steps: what the paired form took from
  the second run, this form takes from the lock window. The in-lock phase noise that pairing removed (mostly the
  Sigma-Delta's accumulated quantization, up to one fine LSB over a reference cycle, about 0.014 UI) is now in the
  transistors' side of the difference.
- every strobe of the main run and of the pilot after the reset's release is counted against the waveform.

The pilot is 2 cycles (rises 0 and 1, then 10 ns): the preset's frequency from the whole cycle 0 to 1, the drift
from two windows at one place in the cycle (1 to 9 ns after each rise), and the first sample's placement from the
sample at rise 1 carried on to rise 2 with the DTC's calibrated step and the code the logic set for rise 2.

The figures of the design runs at each corner and the runs' CPU are in runs/loop-cycle-budget.txt.

**Met on the way** (design runs build/L4-loop-C and build/L3-settle-slow, runs/loop-cycle-budget.txt).
1. Every bench stopped after its main run on `strobe_times: needs at least 2 values`: the pilot holds one strobe
   after the reset's release, and the count check needs an interval between two. Fix: a pilot with fewer than two
   such strobes is not counted alone; every strobe of the main run is. The figures were then read from the runs' raw
   files with the fixed analysis.
2. output_phase_response stopped at the first rise, which comes before CLKOUT's first edge (about 10.8 ns). Fix: such
   a rise reads nan, and the agreement refuses a nan at the lock window or later.
3. The pilot's two-window drift is noise: at tt it read -44.7 ppm a cycle while CKV's per-cycle frequency in the main
   run held -450 +-10 ppm at code 120 and +350 +-20 ppm at code 121 over 12 cycles; the settle bench's behavioural
   oscillator, which cannot drift, reads +40.6 / +8.1 / +122.0 ppm a cycle at tt / slow / fast on it (and -22.8 ppm
   at slow with 8 ns windows), so it is no drift figure. The DCO deck's own
   drift at the snapshot is now read from the settling run's last 100 ns (`snapshot_drift_ppm_per_cycle`: +11.0 /
   +2.2 / +1.8 ppm a cycle after the second settling run in the clean-clone CI).
4. The lock figure at tt, 84.8 ppm, is the Sigma-Delta's start, not a drift: the preload at rise 1 leaves the fine
   code at its integer part for cycles 1 to 3, so two of the window's six cycles run at code 121 where 9/16 of them
   would (-180 ppm of the mean code). Rises 2 to 8 of the same runs read -33.5 ppm at tt and +18.3 ppm at slow, but
   the first step would then have to move to rise 8; that schedule has not been run.

**Figures** (tt / slow / fast): lock 84.8 / 9.4 / 53.4 ppm, count 0 of 16, correction 0 of 7 wrong, model_agreement
16.09 / 12.29 / 12.97 %, power 9.98 mW at tt; ngspice CPU 3,869 / 3,387 / 4,352 s. The settle bench at slow: 21.2
ppm, 3,791 s.

## One cycle fewer, a shorter coarse sweep, and the open-loop record

**Failure.** CI of commit c802f36 took 92.1 min and 37,065 s of CPU, and the loop bench 4,378 s at fast, over its
4,000 s. The open-loop records had not been run on the one-run form.

**Fix.**
- The main run ends at rise 15 (LOOP_CYCLES 16, 18 full-deck cycles with the pilot). model_agreement then reads
  rises 7 to 15, eight cycles after the first step, the plan's least. The run is causal, so its figures are the
  17-cycle run's first 16. Over rises 7 to 15 the CI run's output phases give 13.33 / 10.40 / 8.97 % at tt / slow /
  fast, and the design run at fast read 8.967 % (runs/loop-16-cycles.txt).
- The coarse sweep takes bands 0, 4 and 8 (loopbench.COARSE_BANDS), not nine bands. The target lies in band 0 or 1
  at every corner, and the two bands nearest it at fine 128 were 0 and 4 in every run. So the sweep makes the same
  choice, and its deck costs 25 s in place of 109 to 121 s.
- In the clean-clone CI of commit 453cb9d (runs/ci-453cb9d.txt) every figure is CI of c802f36's but
  model_agreement, 13.34 / 10.41 / 8.97 %. The loop bench took 3,951 / 3,414 / 4,452 s there, more than the 17-cycle
  form's 3,771 / 3,264 / 4,378 s: the same decks cost 8 to 14 % more a point in that run (runs/ci-453cb9d.txt).

**Open loop (runs/loop_open-tt.txt, runs/settle_open-tt.txt).** With the hold bit set at tt:
- The settling run reads 302.8 ppm and fails its row.
- The loop bench's run read no wrong move and no move at all in 6 of 6 judged cycles, so correction_sign, which
  counted wrong moves only, passed. It now counts a cycle with no move as well (loopbench.sign_figures). The closed
  loop read no such cycle at any corner.
- model_agreement read 14.56 %, inside 20 %. A dead loop reads the model's own response against the step. With the
  step back at rise 11 that response peaks at 0.015 UI: the model alone gives a dead loop 20.4 / 20.5 / 17.1 %
  (model.step_response on each corner's registers from CI of c802f36, an offline script, not committed).
  The step back at rise 13 and 18 main cycles would give 27.7 / 24.4 / 33.5 % by the model; that has not been run.
- The lock figure is the closed loop's to the digit (84.8 ppm): the window comes before the first step.
- Both misses are in signoff/pending (open_loop_agreement, open_loop_lock).
