# dtc: a 3.7 ps sawtooth inside each tap once the trees were re-buffered

**Seen.** Without mismatch, at slow, codes 0 to 12 of the redesigned DTC (design deck build/h-dtc/ipv/v0: the
sample deck of run r2 with the kit's mismatch switched off) stepped 26.6, 26.5, 24.4, 21.5 | 26.8, 25.2, 25.1,
21.5 | 27.0, 25.6, 25.3, 21.1 ps against a mean of 24.7 ps: the same pattern in every tap, a sawtooth of ~3.7 ps
peak in the INL that every sample carries on top of its mismatch (the first cut read 2.0 ps of INL without
mismatch).

**Cause.** The fine slices interpolate two edges ~99 ps apart (slow). The first cut reached A and B through five TG
levels from a minimum inverter, so their edges were slow; the re-buffered trees drive A and B with sharp edges, and
the slices' weighting of the two taps is then no longer linear in k.

**Tried.** 10 fF on the slice node X in place of 3 fF (v1): steps 26.0, 26.6, 23.8, 22.4, a ~3.1 ps sawtooth. 15 fF
on A and B (v2): steps 25.2, 25.9, 24.9, 22.8 | 24.8, 26.3, 24.8, 23.2, a ~1.9 ps sawtooth, 37 ps more delay. In the
mismatch bench the tap-to-A path then reads 3.3 ps rms (3.0 without), as the level-4 re-buffer drives a slower node.

**Fix.** A 2.6 x 2.6 um MIM (~15 fF at tt) on A and on B in dtc_fine: the smaller sawtooth is worth the 0.3 ps rms.
What is left (the k = 3 to next-tap step ~2 ps short) is the interpolator's own shape; slice widths graded to cancel
it would hold at one corner only, and were not tried.
