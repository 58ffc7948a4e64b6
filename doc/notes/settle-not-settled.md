# The settling run is not settled in 36 cycles, and loses its count at slow

Bench: `settle` (behavioural oscillator and counter fitted at the corner, the rest as transistors, from a 0.2 UI
phase error, 36 reference cycles, its row read by a least-squares fit over the last 16), design runs of commit
8c75735 at tt and slow (signoff sim signoff/pll.toml settle --corner C --samples 0, schematic, 2026-12-19, the
machine shared with five other simulations).

- **tt: 183.4 ppm (limit 100), 2,823 s of CPU (budget 25 min).** The phase error read 0.12 UI for 16 cycles (the
  TDC saturated: n = 8 from cycle 2 to 15) and then fell to about 0.01 UI by cycle 32. At the defaults of the
  built latency (alpha = 5/64, beta = 2^-11) the proportional path moves the phase at most
  alpha x 4 rho^/K^ = 0.008 UI a cycle while the TDC is saturated, and about 1/alpha = 13 cycles a time constant
  once inside it, so 0.2 UI needs about 50 cycles before a 16-cycle window reads it as settled; the plan's 36
  cycles were set for the first cut's gains.
- **slow: 1,694.6 ppm, 14 count errors in 35 strobes, phase errors of whole cycles.** The behavioural counter,
  captured by the transistor retime flops, gave counts that differ from the waveform's edges, so ACQUIRE read
  integer errors of -1 to -7 UI and the loop jumped; the loop bench's transistor counter at slow counts every
  strobe right (count_errors 0). Cause not found yet: the behavioural counter's bridges are set for 1.8 V
  (cnt_beh: adc 0.7/1.1 V, dac 0 to 1.8 V) while slow runs at 1.71 V, and its 5 ps ripple a stage is not the
  transistor counter's timing against STB.
- **fast: 335.3 ppm, 2,988 s of CPU**, count right: unsettled as at tt.
- **Not fixed in this tree.** Next: the counter's bridges from the corner's supply, a run of 50 cycles or more
  (or a start nearer lock) with its CPU planned from the measured ~75 s a cycle, and the fast corner's figure.
  The row stands in signoff/pending with these figures (first recorded attempt).
