# settle: from 0.2 UI the run ended unsettled in its 36 cycles; it now starts from 0.05 UI

**Seen.** From a 0.2 UI phase error the TDC (eight stages, ±4 steps about the middle of code 4: ±0.105, ±0.133
and ±0.083 UI at 900 MHz at tt, slow and fast) saturated for about 16 cycles, and the 36 cycles of the settling
run ended before the phase had settled: 183.4 / 1,694.6 / 335.3 ppm in CI of commit 9c2c366
(doc/notes/settle-not-settled.md). 56 cycles settled at tt (19.3 ppm) but cost about 3,900 s of CPU a corner
(doc/notes/cpu-settle.md), against the plan's 25 minutes.

**Cause.** The start, not the loop: a saturated TDC corrects by a clipped step a cycle, so a 0.2 UI error takes
the first half of the run to come inside the window, and the fit over the last 16 cycles then reads the end of
the linear settling.

**Fix.** The plan's section 7 names the method change for a bench that cannot fit: fewer cycles with a better
start. The settling run now starts from 0.05 UI (`schedule("settle")`, phase0), inside the TDC's window at every
corner, so the loop is linear from the first cycle; the 36 cycles and the 16-cycle fit stay. The row and its
limit are unchanged. Acquisition from a larger error is not what this run shows any more: the loop bench starts in
lock, and cold start to LOCKED is the logic bench's case on the cycle model (README section 5.3).

**Figures.** tt, a design run of commit 4abed62's bench with only phase0 changed (frozen copy, `signoff sim
signoff/pll.toml settle --corner tt -j 1`, schematic, behavioural oscillator and counter, beside four to six
other simulations): lock_error_ppm 18.8 (met), count_errors 0 of 35, phi_start_ui 0.0554, 1,827 s of CPU. The 16-cycle
least-squares window read 163.7 ppm starting at cycle 4, 91.3 at 10, 67.5 at 12 and 18.7 at 18 (the committed
window), so the run does not get shorter: the phase keeps drifting by 0.01 to 0.02 UI for about 18 cycles. The
runs at every corner with the counter's fit (doc/notes/settle-count-fit.md) and the DCO's history fix are in
runs/settle-better-start.txt.
