# logic bench: in TRACK an edge slip reads +4 TDC steps, the wrong sign, and LMS from 30 % never converges

Bench: lms_plus30 and lms_minus30 of `python3 -m maaedgepredictclock.logicbench` (fast corner of the plant,
FCW 9.3, K^_R started at 1.3 and 0.7 K_R in the test mode with TEST_LMS), RTL copied from rtl/ at 23:40 and
23:45 UTC (build/logic/rtl-2340, rtl-2345) and scratch copies of those.

- **Failure.** At 23:45 (LMS step K^_R >> 13, saturated cycles skipped) K^_R ends at +30.8 % and -29.9 % after
  24,576 cycles of TRACK, 92 % of the TDC readings at 0 or 8, LOCKED never rises.
- **Cause.** At 465 MHz a 30 % K^ error puts the predicted edge up to 0.3 Tv = 645 ps off; the window is
  +-92 ps and the arming boundary 199 ps before its centre (the plant's fast figures). An edge earlier than the
  boundary is passed over and CKG takes the next one, a period late: R_V one higher, the TDC at 8. phase_det's
  TRACK form drops the integer part, so that cycle reads +4 rho^/K^ (CKV late) when CKV was early; the loop
  loses the phase (the residues spread over the whole period) and LMS sees no correlation. Skipping the cycles
  at 0 or 8 removes the wrong signs but also 92 % of the right ones. The plan (section 2, R1) has a one-edge
  slip with the TDC at full scale read as -4 steps.
- **Measured fix, scratch copy build/logic/exp-2345-slip** (23:45 RTL with phase_det's TRACK phi =
  -4 rho^/K^ when the integer part is negative, +4 rho^/K^ when positive, the fraction otherwise; dtc_lms
  updating on every cycle again): lms_plus30 within 3 % from cycle 2,112 of TRACK, lms_minus30 from 2,912
  (limit 20,000), +0.11 % and +0.13 % at 24,576, LOCKED at 2,044 and 2,894; cold_start_fast unchanged (passes).
- **Fix (RTL):** in TRACK, phi = clip(integer part + fraction, +-4 rho^/K^), as the plan has it,
  and the LMS on every valid cycle.
- **Taken up:** rtl/ at 00:08 UTC (phase_det's slip_sign in TRACK, dtc_lms on every valid cycle): lms_plus30 and
  lms_minus30 pass, and the whole bench reads failures = 0 (run build/logic/r18, 79.7 s of CPU).
