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

**Fix (built).** The pair's fine code is drawn from the eight codes by a seeded LFSR (x^16 + x^14 + x^13 + x^11 + 1
from 0x5EED, advanced once a pair) instead of in turn, so that the phase walks at random about the ramp's mean
advance and a mean a quarter or a half period a cycle off a channel no longer decides the estimate; the mean offset
stays 7.5 LSBs. Figures (runs/dtc-cal-random-pair.txt): the logic bench whole, failures = 0 (build/M3-logic on
the merged logic of its timing rework): k_cal -0.06 / -0.13 / +1.15 % at the tt / slow / fast cold starts (fast read -3.59 %
with the codes in turn on the same logic, build/M2-logic); tb_dtc_cal's eight channels 0.07 to 0.58 % but the
channel whose multiple of fR lies on one of the eight codes (498.5 MHz, 250 kHz a LSB), which reads -2.50 %
against +0.20 % in turn (its limit there is 5 %): a code a few kHz off a multiple freezes the phase for the runs
of pairs that draw it, where the codes in turn visit it for two cycles in sixteen. One attempt.
