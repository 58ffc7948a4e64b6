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
