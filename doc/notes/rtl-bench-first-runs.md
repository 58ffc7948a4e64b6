# rtl: bench misses on the first runs (the benches were wrong, the logic was not changed for them)

- **tb_phase_acc lost step with the accumulator.** The dither-mode writes waited on two falling edges,
  so one rise passed without the reference accumulator advancing: 8,002 of 18,401 checks failed.
  Fix: the write is made inside the checked cycle, so every rise is one reference step.
- **tb_phase_acc outputs unknown from t = 0.** `rst_n` was initialised to 0, so no falling edge ever
  reached the asynchronous reset in Icarus and every flop stayed X. Fix: reset is driven 1 -> 0 -> 1.
- **tb_sigma_delta at OTW = 255.9375.** The mean-of-fine check expected 255.9375, which the clamped
  8-bit code cannot give. Fix: that case checks instead that fine stays 255 on every cycle (no wrap).
