# dco: at S1's extremes the fine span is not a fixed fraction of f, and the cold top is 835 MHz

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
