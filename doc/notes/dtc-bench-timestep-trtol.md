# dtc: the 20 ps step read the DTC step 1.5 % long; trtol = 1 under a 400 ps ceiling fixes it

**Seen.** The bench ran at a fixed 20 ps step limit with ngspice's default trtol (7). On the four-code copy of the
bench (codes 0, 85, 170, 255, tt, schematic, one transient of a warm-up and four reference cycles) its delays run
away from a 10 ps step in proportion to the code: the slope (delay(255) - delay(0)) / 255 is 1.5 % long. The
rule for this bench is that the setting must hold the step within about 0.5 % of the 10 ps reference.

| .tran ceiling, options | delay(0) ps | delay(85) | delay(170) | delay(255) | slope ps | vs 10 ps | time points | Newton iterations | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 10 ps, default trtol (reference) | 1055.61 | 2699.34 | 4342.71 | 5925.09 | 19.096 | - | 10192 | 35853 | 266 |
| 20 ps, default trtol (the old bench) | 1056.94 | 2727.10 | 4392.05 | 5998.32 | 19.378 | +1.48 % | 5143 | 20385 | 133 |
| 40 ps, default trtol | 1068.57 | 2775.65 | 4492.80 | 6118.33 | 19.803 | +3.7 % | 2624 | 11407 | 109 |
| 400 ps, trtol = 3 | 1057.52 | 2761.26 | 4480.68 | 6129.57 | 19.890 | +4.2 % | 2538 | 11947 | - |
| 400 ps, trtol = 1 (chosen) | 1056.41 | 2697.09 | 4337.10 | 5917.52 | 19.063 | -0.17 % | 5530 | 23484 | 189 |
| 100 ps, trtol = 1 | 1056.27 | 2697.30 | 4338.53 | 5916.81 | 19.061 | -0.18 % | 5822 | 24197 | 279 |

Rows 1 to 5 are the design runs of build/dev/dtc/opt_v5..v9 (same cells, unchanged since); the last is
dtcb's run of the same deck with `.options method=trap trtol=1` and a 100 ps ceiling
(build/dev/dtcb/ts_t1_100.sp). All at tt, schematic. CPU seconds are ngspice's own, taken at different times on a
shared machine, so they compare loosely; the Newton iteration count is the steadier measure of cost. (Code 255
has code 252's delay by design; that does not change the comparison.)

**Cause.** With the default trtol ngspice takes steps about as long as a stage's ~40 ps edge, and each stage's
timing error adds along the 64-stage line. A fixed ceiling only shrinks that error slowly (40 -> 20 -> 10 ps:
+3.7, +1.5 %, reference). trtol = 1 makes the step follow the edges themselves: small while a stage switches,
long while the line is quiet.

**Fix.** `.options method=trap trtol=1` with `.tran 10p ... 400p` (the ceiling is 1/50 of the reference cycle,
the project's limit for a timing bench): the slope 0.17 % short of the 10 ps reference, every delay within 8 ps
of it, at 35 % fewer Newton iterations than the 10 ps step (15 % more than the old, wrong 20 ps setting). The 100 ps
ceiling gives the same delays within 0.7 ps at 5 % more time points, so it buys nothing here.

**Not done.** No 5 ps run (whether the 10 ps reference is itself converged is shown only by two different step
controls agreeing within 0.2 %); no comparison at the slow or fast corner; no side-by-side INL sweep.
