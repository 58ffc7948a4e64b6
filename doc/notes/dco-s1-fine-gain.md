# dco: at S1's extremes the fine span is not a fixed fraction of f, and the cold top is 835 MHz

*Since the DCO's range fix (doc/notes/dco-range-crossings.md) the cold top is covered: 232.0 to 1,204.1 MHz at
-40 C, 1.89 V, tt (runs/dco-crossings.txt). This note describes the cells before that fix.*

*The cells this note describes are the rebuilt bias and DCO of commits 40a1ddf to 5cb7156, measured there in design runs on that change's benches; they landed with commit 78420f2 on the present loop and settle benches (doc/notes/dco-bias-rebuild.md).*

**Bench that missed.** The dco bench's sweep alone (build/d/sweep_only.sp, build/d/s1_cold and s1_hot: tt process,
-40 C at 1.89 V and 125 C at 1.71 V, the rebuilt bias cell, schematic): span/f of the bands covering 450 to
900 MHz is 0.245 to 0.257 cold and 0.147 to 0.175 hot, a ratio of 0.60 to 0.68 against the +-15 % asked (V15);
the least LSB there is 407 kHz cold and 284 kHz hot (>= 196 kHz, so G_b <= 4095 holds); the whole range is 236
to 835 MHz cold and 380 to 1107 MHz hot, so 900 MHz is not reached at the cold extreme.

**Cause.** The constant-gm bias gives more current hot than cold, so the ring runs faster hot (the opposite of the
sign-off corners' pairing of slow process with heat), and hot the larger current pulls VSN down to 0.259 V: the
array and the DAC units leave saturation at the top bands and the fine gain per unit of current falls. Cold, VSN is
0.43 V and the ring is strongly starved, so its frequency follows the current more closely.

**Fix (not done).** A DAC share and ring strength that keep VSN >= 0.3 V hot (a stronger ring or fewer groups),
and a band plan whose top covers 900 MHz at the cold extreme (less bank off-capacitance at band 0 or more current
cold); both need the S1 runs in the loop.

## What the drift rows need of the DCO (the band records of the clean-clone CI of commit 483d890)

*This section covers band records, not a redesign. The records are the drift bench's at tt (the DTC extracted, the
other blocks schematic), and the same records were measured again in design run build/E-drift-tt. Figures:
doc/notes/drift-gain-attempts.md.*

**The cold top.** drift_hold's two events are both here:
- from cold, FCW 17.99 (899.5 MHz) finds no band;
- hot to cold, the same channel runs off band 0's rail.

At -40 C and 1.89 V band 0 reads 679.3 MHz at fine 32, 839.7 MHz at fine 224 and about 865.7 MHz at fine 255. That
is 3.8 % short of 899.5 MHz at the rail and 7.1 % short at fine 224.

The DCO's needs are these:
- **Band 0 at the cold extreme.** Its f224 must reach at least 899.5 MHz, so that SELECT finds it. Its fine 240
  (HOP_HI) should reach 900 MHz with some margin, so that a die locked hot never rails there.
- **How to get there.** Either less bank off-capacitance at band 0, or more ring current cold. Both are to be run
  in the S1 records. The low end has room for a shift of that size: band 31 reads 399.7 to 433.7 MHz hot, so
  7.1 % up still holds 450 MHz inside its fine 32 to 224.

**The fine gain's share.** The share span/f is 0.171 to 0.211 cold and 0.057 to 0.082 hot, a hot/cold ratio of
0.29 to 0.45 against V15's ±15 %. Over the same change the band centres rise by 1.39 to 1.54.
- With G_b following K_DCO (attempt 3 of the drift note: a pilot and a sign LMS trim, in the model only) the loop's
  gain holds 0.90 to 1.21, so the loop no longer needs this share to hold.
- Two things still do:
  - G_b's range: the hot K_DCO of 177 to 333 kHz wants G_b up to 4,520, inside UQ10.4's 16,383.
  - The hop's band overlap: hot, band 1 overlaps only 7 % of band 0's span and band 2 21 % of band 1's, against
    the quarter band that lands a hop inside 3/16 to 13/16. Cold the overlaps are 52 to 87 %.
- A DAC share that holds within ±15 % (every unit saturated at the hot extreme, VSN >= 0.3 V) is still what V15
  asks. It would also keep the top bands' overlap hot.
