# The history row under the dtc bench's 400 ps step ceiling

**Seen.** With the spine inverters at inv_4, signoff/dtc.toml's history row read 0.67 / 0.71 / 0.93 ps at tt / slow /
fast (at most 1 ps; build/E-dtc, runs/dtc-spine-drivers.txt, extracted). At fast the two code-0 cycles before code
255, which share their history, already differed by 0.84 ps, so most of the 0.93 ps was the time step, not the
latch.

**Cause.** benches/dtc_drawn.sp took the dtc bench's step rule (trtol = 1 under a 400 ps ceiling), which was set
for delays read to a few ps (doc/notes/dtc-bench-timestep-trtol.md). A sub-ps row needs finer steps.

**Fix.** The drawn cell's bench runs under a 100 ps ceiling. The same decks under it read 0.33 / 0.31 / 0.19 ps at tt /
slow / fast at about the same CPU (123 / 114 / 133 s; plain ngspice on the extracted decks, build/E-diag, not kept).
The range row reads the same deck, so its figures move with the step too (the sign-off run of this change).
