# dtc: the bench ran on ngspice's default sparse solver, twice its CPU

**Seen.** The DTC bench took 425 s of CPU a plain run and 577 to 856 s a mismatch sample at slow, against the
plan's 5 minutes (runs/dtc-redesign.txt, r4). Its log reads "Using SPARSE 1.3 as Direct Linear Solver", and its
operating point needed true gmin stepping after the dynamic one failed. The loop decks use KLU.

**Cause.** The deck never asked for KLU. With 1,124 DTC transistors and the bench's kit cells the matrix has
6,451 equations, and Sparse 1.3 spends about as long factoring it at each Newton iteration as the devices take to
load it.

**Fix.** `.options method=trap trtol=1 klu`. On a profile copy of a slow sample (a warm-up and four codes) the time
points (1799 accepted, 667 rejected), the Newton iterations (9639) and the delays (to 0.01 ps) are the same, and
the CPU falls from 93.6 s to 50.1 s. The operating point converges by dynamic gmin stepping in 250 iterations. Side by side on the whole decks at slow,
sample 1 took 792 s with Sparse and 457 s with KLU (1.73x), and the plain run 314 s and 216 s (1.45x).
The sign-off runs with `klu` give the same figures as the CI's runs of the committed deck. At tt and fast every
figure is the same, in 271 s and 298 s (514 s and 534 s before). At slow the eight samples' INL (5.94 to
11.57 ps), step and DNL agree to 0.001 ps. In the plain run every delay to code 224 agrees to 0.1 ps, but code
252's moves by 0.9 ps, and the range with it. That is the last code's path through all 64 stages under another
pivot order, about the bench's own resolution there (dtc-bench-timestep-trtol.md). The slow call with its eight
samples took 4,692 s of CPU (5,936 s before), a plain run 218 to 274 s and a sample 458 to 637 s, depending on the
machine's load (runs/cpu-levers-6.txt).

**Not fixed.** A sample still runs 48 codes and a warm-up at about 9 to 12 s each, 458 to 637 s against 300 s.
Three levers were measured and give nothing. A 17 ns code period: the quiet part of a cycle is a few 400 ps steps.
Saving only the measured vectors: the 0.9 GB held is the circuit's own. Looser abstol and vntol: 2 % fewer
iterations. Device bypass gives about 1.1x, but it moves the delays by 0.1 ps, and in the settling run it finds a
false operating point (cpu-settle.md). What is left is the circuit. Both edges of FREF_P run the 16 enabled stages, about 210 of a cycle's
333 points, so a stage-by-stage gate (about 10 stages for the INL codes) would do more. That is a DTC change, not a
bench change.
