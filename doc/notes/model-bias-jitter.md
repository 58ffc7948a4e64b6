# Jitter at slow: the bias line's low-frequency noise is not suppressed by the loop

**Seen.** `python3 -m maaedgepredictclock.modelbench --blocks build/blocks/full-slow2/blocks.json` is the model on
the first measured blocks file, the BLOCKS design run `full-slow2` at slow (commit 96d4954 with local changes,
schematic netlists). It read a jitter of **38.2 ps** at 900 MHz (FCW 17.99, 10 kHz to 25 MHz, loop gain 0.70),
against the 15 ps limit. The bias line gave 36.7 ps of it and the ring 10.4 ps; every other source was under
2.1 ps. The time-domain run of the same channel, every source in it at the nominal gain, read 26.0 ps against the
table's 26.9 ps there. The sum is therefore not a transfer-function slip. The plot is doc/img/phase_noise.png.

**Cause.** The blocks file gives the bias line L(f) = -21 dBc/Hz at 10 kHz, -58 at 100 kHz and -105 at 1 MHz. That
is the bias cell's flicker through df/dVBN = 4.39 GHz/V, below the RC filter's corner. The loop removes DCO-side
noise as |E| = |1/(1 + A)|. With α = 5/64 and β = 2^-11 the integral path's zero sits near
β fR/(2π α) ≈ 50 kHz, so from 10 to 300 kHz E falls only as f, not as f^2. The ring's flicker (-43 dBc/Hz at
10 kHz) passes through the same gap.

**Fix (not in files the model owns).** The loop gains alone cannot fix this inside the rows: on the same file, β =
2^-9 gave 20.0 ps but 2.5 dB of peaking, and β = 2^-9 with α = 6/64 gave 18.4 ps at 2.24 MHz. The bias line's
noise below 300 kHz must come down by about 11 dB, to about 10 ps. The options are a lower filter corner on VBN (the R8 rule
is ≤ 50 kHz; this needs about 10 kHz), a smaller df/dVBN (less starvation gain), or larger bias reference devices
for their flicker. Then the model is rerun on the new blocks file. The ring's flicker sets about 10 ps at slow by
itself, which leaves 11 ps for everything else under the 15 ps row.

## Second attempt

**What was run.** These are model estimates on CI's schematic block measurements. The committed model was run on
the three blocks.json files that CI of commit 9c2c366 measured. α, β and the bias line's (and the ring's) S_φ were
changed in the call only, through a scratch script, with no file of the design changed and no ngspice run. Every
run, with its parameters and figures, is in runs/jitter-second-try.txt. The defaults reproduce CI: 73.63 / 38.42 /
100.64 ps at tt / slow / fast.

**Where the bias line's jitter sits.** At loop gain 0.70 (the worst), the bias line's integrand S_φ·|E|² peaks at
50 kHz (58 kHz at fast), which is the integral path's zero β·fR/(2πα) = 49.7 kHz. About 78 % of its power lies
between 20 and 100 kHz and 10 % between 10 and 20 kHz. At tt the free line is −24.9 dBc/Hz at 20 kHz and
−52.4 dBc/Hz at 100 kHz; |E| is −35.2 dB and −13.0 dB there, so the shaped line stays near −60 dBc/Hz from 10 to
50 kHz. The bias jitter scales about as 1/g: 71.8 / 49.8 / 36.4 ps at gains 0.70 / 1.00 / 1.36. The ring's
integrand peaks higher, at 230 to 260 kHz.

**Loop gains.** Every register value was screened: α = 1/64 … 63/64 and β = 2^0 … 2^−15, 1,008 pairs. Only
α = 5/64 with β = 2^−10 … 2^−15 holds bandwidth 0.5 to 2 MHz and peaking ≤ 1.5 dB at every corner:
- α = 6/64 puts bw_max at 2.08 MHz or more whatever β is;
- α = 4/64 puts bw_min under 0.5 MHz at β ≤ 2^−11, and peaking at 1.94 dB at 2^−10.

The best pair within the rows is β = 2^−10, which gives 53.2 / 28.1 / 73.7 ps with peaking 1.39 dB. Even with the
bias line silent it reads 15.78 / 10.97 / 14.76 ps, because the ring alone is 15.43 ps at tt. At the defaults a
silent bias line gives 16.53 / 11.38 / 15.51 ps.

**Filter corner.** The rule allows a one-pole RC to settle to 0.1 % (6.91 τ) within WAIT_BIAS = 40.96 µs at slow,
where τ is 1.28 times tt's. That keeps the corner at tt at or above 34.4 kHz for the bare pole, or at or above
41.5 kHz with bias_tb's 7 µs of start. The table below gives the bias jitter at the defaults against that corner,
assuming that all of the line's noise comes from before the filter (an upper bound on what a lower corner buys).

| corner at tt | 0.1 % at slow, with the start | bias jitter tt / slow / fast | as a flat factor on S_φ |
|---|---|---|---|
| 47 kHz (as built) | 37.0 µs | 71.8 / 36.7 / 99.4 ps | 1 |
| 41.5 kHz (the rule's limit) | 41.0 µs | 66.9 / 33.9 / 93.3 ps | 0.85 to 0.88 |
| 10 kHz | 148 µs (7,400 cycles) | 24.2 / 11.2 / 36.2 ps | 0.09 to 0.13 |
| 2 kHz | 712 µs (35,600 cycles) | 5.3 / 2.4 / 8.2 ps | 0.004 to 0.007 |

A lower corner buys less than (fc/47 kHz)², because the integrand sits at the corner. Within the rule the corner
cuts the line by under 1 dB.

**Outcome: none in reach.** No register setting and no bias factor, silence included, brings tt under 15 ps,
because the ring must come down too. The table below gives the smallest changes found that meet 15 ps at every
corner (full model runs). The factors are flat factors on the measured S_φ.

| change | jitter tt / slow / fast | other rows |
|---|---|---|
| β = 2^−10, bias × 0.008 (−21 dB), ring × 0.8 (−1.0 dB) | 14.89 / 10.16 / 14.77 ps | bw 0.631 to 1.630 MHz, peaking 1.39 dB, spur −36.0 / −42.9 / −42.2 dBc, lms 4,915 / 5,285 / 4,553 |
| defaults, bias × 0.005 (−23 dB), ring × 0.7 (−1.5 dB) | 14.83 / 9.98 / 14.85 ps | bw 0.575 to 1.569 MHz, peaking 0.76 dB, spur and lms as CI |
| β = 2^−10, bias × 0.0077, ring × 0.7 (1 ps of margin) | 14.04 / 9.57 / 13.99 ps | as the first row |

A ring × 0.8 means L(1 MHz) of −94.2 / −97.1 / −95.0 dBc/Hz, against the plan's −95. Every candidate misses
tdc_floor at slow, at 0.58 to 1.16 dB, while fast improves from 1.14 dB to 0.07 … 0.19 dB. With less device noise
the TDC residue at slow is no longer dithered (model-tdc-floor-fast.md), so the miss lies in the row's lane, not in
the change. The loop latency stays 3.

**Proposal.** There are three parts:
1. Set BETA_SH = 10 and keep α = 5/64. This is the smallest change, but its peaking margin is 0.11 dB; keeping
   2^−11 needs a bias cut 3 to 4 dB deeper at the same ring factor.
2. Cut the bias line's noise about 21 dB at 10 to 100 kHz. The cut can only come from the source, or from
   df/dVBN about 11 times lower. A corner of about 2 kHz would need a bypass of RN and RP during WAIT_BIAS and
   an R·C 23 times larger: the model gives 14.54 / 10.00 / 14.19 ps with the ring × 0.8, and 3 kHz misses at fast
   with 15.22 ps.
3. Cut the ring's noise 1 dB (× 0.8) at every corner, which is −94.2 dBc/Hz at 1 MHz at tt.

The blocks file does not split the line's noise by device, so a `.noise` by device of the bias cell (not run) must
name the device first. The first suspect is the VBN diode M6 (W/L = 2/1, 2 µm²), against 400 µm² in the core. The bias cell
and the ring are then measured again and the model rerun. Nothing here is a transistor figure of a changed circuit.
