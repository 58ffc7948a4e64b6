# dco: fine range too small at the slow corner for a quarter-band overlap

**Bench that missed.** Quick band 0 / band 31 runs (schematic) with the plan's DAC of +12 % of the starving
current: the fine range (code 0 to 255) was 9 % at tt and fast but 3.5 to 6.6 % at slow (ss, 1.71 V, 125 C),
against band steps of 6 to 7 % near 900 MHz: adjacent bands would not overlap by a quarter band at slow.

**Cause.** The frequency gain of the starving current, eta = dln f / dln I, is well below 1 for a current-fed
ring (its rail voltage grows with the current), and at slow the constant-gm bias gives more current while the
L = 0.3 um inverters are weakest, so the ring ran near its unstarved limit (VSN 0.17 to 0.25 V, the starving
devices near triode): eta fell to 0.3 to 0.55. The bank switches' off capacitance (2 um a unit) kept the
unstarved limit at slow near 1.1 GHz, close to the 1 GHz needed at the top.

**Fix.** Bank switches of 1 um a unit (Ron 1.2 k with 11 fF: 14 ps) raised the unstarved limit at slow to
1.26 GHz, so the ring stays starved at the top of the range; the DAC's full scale was raised to 23 % of the starving
current (255 units of I_u/10 against 110 I_u), which gives a fine range of 10.4 % (slow) to 16.7 % (fast) at
band 0 (eta 0.45 to 0.72); the least overlap is then 0.33 band at slow (dco bench, schematic). The DAC share differs from the plan's 12 %: the plan's quantization figure (R7) took
12 % as a frequency range, which this now gives at tt.
