# dco bench: the failing path itself stopped ngspice

**Bench that missed.** The planted fault (tests/faults/bias_startup_wrong_node.patch) in a scratch copy at tt:
the bias stayed at zero current, the bench printed f_high_mhz = 0 and f_low_mhz = 99999, but ngspice stopped on
"argument out of range for divide", so signoff read the run as void rather than as a failed row.

**Cause.** The fine-code-0 sweep takes its first time step from band 0 at code 255 (1 / f), which is 0 when the
oscillator never ran.

**Fix.** That estimate is used only when band 0 ran (f > 0); otherwise the first run's conservative step stays.

A second run of the fault was still void: with the bias off, single slow CKV edges from the ring's start passed
the full-swing test, and the measures of the 3rd and 7th rises then found nothing. Fix: a run counts as
oscillating only with full swing and at least 8 rises (11 for the ramp), counted on the waveform vector, so no
measure runs that can fail; with the fault the bench now prints f_high_mhz = 0, f_low_mhz = 99999,
overlap_min = 0 and the three rows miss at tt.
