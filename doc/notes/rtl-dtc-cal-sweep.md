# rtl: DTC_CAL's fine ramp leaves a code whose phase does not sweep

**Miss.** DTC_CAL with the fine code ramping fine0 - 4 .. fine0 + 3, 512 cycles a code (the plan's S2 ramp read
literally), read K^_R 4.6 % high at 500.003 MHz (FCW 10 + 2^-16) in tests/rtl/tb_dtc_cal.sv's free stand-in
(250 kHz a fine LSB). A ramp around fine0 that skipped fine0 still read 1.0 to 1.9 % off with the multiple of
50 MHz one or two codes beside fine0 (OTW_0 a code off).

**Cause.** One code of the eight ran within a few kHz of a multiple of fR, so its 512 cycles sampled one phase:
each of its index steps is floor(theta + 192/K) - floor(theta), off by up to a period, for an eighth of the data.
A code a few hundred kHz off sweeps a few periods in its 512 cycles, and the unfinished period's share is still
about 1 %.

**Fix.** The eight codes 4 to 11 LSBs from fine0, towards mid-range, one a pair in turn (rtl/dtc_cal.sv): the DCO
runs about 7.5 LSBs (2 MHz at 250 kHz a LSB) from the channel on average and its phase sweeps about 150 periods
over the run. A held channel (within 2^-7 of a multiple) has its multiple within about 2 LSBs of fine0, so never
among the codes. tb_dtc_cal: 0.03 to 0.63 % on eight channels, among them the multiple at fine0, fine0 + 1,
fine0 - 2 and 450 MHz with 9 ps steps. A pseudo-random common offset of D (0..63 steps) was tried and dropped:
it did not lower the error.
