# rtl: a band hop lost TRACK on "TDC saturated 64 cycles"

**Miss.** Band tracking in tb_pll_top (the stand-in drifting 12 % slow over 96,000 cycles at FCW 12.37): of three
hops, the second dropped to ACQUIRE five times (640 cycles without LOCKED). G_b after the drift read 2,205
against the stand-in's 2,488.

**Cause.** The new OTW comes from the two bands' records, each a count of 256 cycles (one count is 195 kHz);
extrapolated to fine 240, the hop landed 1.2 LSBs (about 280 kHz) off. The proportional path can correct only
alpha*4 rho^/K^*fR = 220 kHz with the TDC at full scale, so the integrator took some hundred cycles and the TDC
stayed at 8 past the 64-cycle ACQUIRE form, and the saturation rule fired. G_b from the recorded frequency step
was stale by the drift itself (the records were taken at the start, 12 % faster).

**Fix.** The ACQUIRE form holds until the TDC has read inside its range 64 cycles in a row (at most 1,024), and
the saturation rule is not counted in it; the measured G_b divides the settled OTW change by the recorded step
scaled to the present frequency (dF = dF_rec*T/F_rec: the bands' ratio holds over drift, their frequency does
not). Result: three hops down and one back, no cycle without LOCKED, CLKOUT or TRACK, fine 15 to 241, G_b 2,453
against 2,488 and 2,172 against 2,245. G_b is not scaled between hops (the plan's V8 second half).

**Since changed (design review V48).** The hold's end is now |φ| < 3 TDC steps for 64 readings; from 1,024 cycles on,
a reading with integer part 0 inside the TDC's range also ends it (doc/notes/hop-acquire-hold.md).
