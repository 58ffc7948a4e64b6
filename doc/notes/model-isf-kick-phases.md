# model: the ring's ISF fit failed at fast because every kick fell on one of three phases

**Seen.** On the rebuilt cells the model bench's block measurement at fast read the ring's ISF with an rms of
47.6 (1.38 at slow), so L(1 MHz) came out −74.3 dBc/Hz and the linear jitter 115.0 ps, the time-domain lane
329.8 ps (design run build/d/model-fast of the rebuilt cells, runs/dco-bias-rebuild.txt; schematic).

**Cause.** The ISF runs (blk_isf_kick, blk_isf_ref) place 24 charge kicks one every 3 periods, kick k a further
frac(0.5 + k·g) of a period on (g the golden ratio's fraction), at the period of F_OSC = 900 MHz. At fast the
held-bias ring ran at 914.5 MHz, 1.6 % off. Each kick then moved 3 × 1.6 % of a cycle on top of g's step, and
g + 0.048 is 0.666, two thirds. So the kicks' phases fell at 0.32, 0.65 and 0.99 of the cycle alone (read from
that run's raw files). An 11-term Fourier fit on three phases is not determined, and its rms was meaningless. At
slow the ring ran 2.4 % off, and the sum happened to miss a short fraction.

**Fix** (maaedgepredictclock/blocks.py).
- The kicks are placed at the held-bias deck's own frequency. That is the mean of the bias sensitivity's four
  runs (blk_biassens), which now run before the ISF runs. It read 912.7 MHz at fast against the ISF run's 914.5
  (0.2 %).
- The phases follow the bit-reversed (van der Corput) order over 32 slots. Unlike any fixed step, this order has
  no period error that lines the kicks up. Over ±3 % of period error the largest gap between kick phases stays
  under 0.19 of a cycle. The golden-ratio step left a gap of 0.32 at −1.6 %
  (tests/test_blocks.py, `test_isf_kicks_spread_over_the_cycle_when_the_ring_runs_off_its_estimate`).

**Check.** The two ISF decks of the design runs were rerun at fast and at slow with the new kick times (copies
in build/isf-try, 2026-12-21, schematic). The kicks spread over the whole cycle at both corners:
- fast: rms 1.158e12 rad/C, mean −6.49e11, fit residual 9 % of the samples' spread;
- slow: rms 9.71e11, mean −4.78e11 (before: 9.61e11 and −5.18e11).

The whole model bench's figures on this measurement are in the README's results.
