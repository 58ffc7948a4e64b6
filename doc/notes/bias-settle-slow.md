# bias: VBN/VBP settled to 0.1 % in 43 us at slow, over WAIT_BIAS (40.96 us)

**Bench that missed.** `benches/bias_tb.sp` (schematic, loads of the DCO's starving array and header), filter
resistors of 563 k (res_xhigh_po_0p35, L = 98.5 um) with 5 pF MIM and about 2 pF of gate on each line:
t_settle_us = 35.1 at tt, 28.2 at fast, 43.1 at slow.

**Cause.** The filter's time constant follows the kit's resistor and MIM corners (+15 % and +11.5 % at slow, the
same down at fast), so it spans 1.7 : 1 from fast to slow; the 0.1 % point sits near 7 time constants plus the
core's start. A 40 kHz corner at tt leaves no room at slow.

**Fix.** Filter resistors of 480 k (L = 84 um): 47 kHz at tt, t_settle_us = 30.1 (tt), 37.0 (slow), 24.3 (fast).
The filter corner is then 47 kHz at tt but about 60 kHz at fast (R and C low); R8's 50 kHz cannot hold at the
fast corner and 0.1 % within 40.96 us at the slow corner at once with this resistor and MIM spread, and the
settling bound was kept.
