# rtl: DTC_CAL reads K^_R several per cent off when the free DCO runs a quarter period a cycle off a channel

**Miss.** With the analog-facing codes taken from flops (rtl-codes-from-flops.md), the logic bench's
cold_start_fast failed k_cal and k_hat: K^_R 1185.8 after DTC_CAL, 1212.2 at LOCKED against K_R 1260.7 (−3.85 %,
limit 3 %; build/D-logic, run on this branch). The logic before read 1271.3 after DTC_CAL (+0.83 %; the same case
with the previous RTL, build/D-logic-fb). Every other case passed, cold_start_tt and cold_start_slow within 0.2 %.

**Cause.** Not a fault of the new flops: out of the loop every sequence code reaches the DCO and the DTC one cycle
later, so DTC_CAL's code and fine sequence is the same, shifted by one cycle (the per-cycle dumps of both runs,
build/D-dump and build/D-dump-base). The free DCO in this case runs 9.25 CKV edges a cycle on average over the
ramp (both runs): a quarter period a cycle off the channel, so with D alternating every cycle the cycles of one
parity sample the DCO's phase at two points only (θ and θ + 1/2), and each index step floor(θ + 192/K) − floor(θ)
keeps the error of those two points instead of averaging over the period. The counts of (D, step) pairs show it:
(0, 8) 1745 and (0, 7) 302 times before, 1537 and 510 times now. The estimator on the same counting window moves by
under 0.1 % when the window is shifted by a few cycles in either run, but by 6.8 % between the two runs: it is
the DCO's phase at the start of DTC_CAL, which the one-cycle shift changed, that decides. Any change in the cycles
before DTC_CAL (SELECT's length, the band search's) changes that phase the same way.

**Fix (not in this change: rtl/dtc_cal.sv is helper S's).** The ramp of rtl-dtc-cal-sweep.md makes the phase sweep
but does not keep the mean advance off the fractions that D's alternation aliases (0, 1/4, 1/2, 3/4 of a period a
cycle). A D sequence that is not periodic with period 2 (for example D chosen by the dither LFSR, with the index
step sorted into A or B by the D of the two cycles), or a ramp whose mean moves over the run, would sample the
phase uniformly. Until then cold_start_fast passes or fails on the DCO's phase at DTC_CAL's start.
