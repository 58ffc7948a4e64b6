# logic bench: its own misses in the first runs

Bench: `python3 -m maaedgepredictclock.logicbench --rtl build/logic/rtl-HHMM` (copies of rtl/ taken while the
RTL was being written), 23:40 to 23:55 UTC.

- **R2 check against a moved counter.** captured_counts read 62 mismatches in 441,664 captures, all in
  acquire_offsets_64. Cause: the check compared the captured R_V with (edge + the plant's counter offset) at the
  time of the capture, and that case moves the offset between a sample and its capture. Fix: the capture is
  compared with the sample's own R_V and thermometer (the plant's R_V = (edge + offset) mod 128 is a known
  answer of tests/test_plant.py).
- **A planted LMS sign fault passed every cold start.** With the LMS step at K^_R >> 13, an inverted sign moves
  K^ by under 1 % in the 1,100 cycles that the lock checks read, so only the LMS cases (which fail for another
  cause, logic-track-slip-sign.md) caught it. Fix: each cold start runs 16,384 more cycles of TRACK and checks
  K^_R within 3 % (k_tracked); tests/faults/lms_sign_inverted.patch then fails k_tracked at tt (+36.4 %), slow
  (+77.9 %) and fast (-22.1 %), failures 7 against 4 unpatched (runs build/logic/r14-fault and r13). On the
  00:15 RTL the patched copy reads failures = 9 against 0 (k_tracked at every corner, tdc_in_range at fast,
  both LMS cases twice, acquire_offsets_64 with 52 of 64 relocked; runs build/logic/r24-fault and r23).
- **"Within 3 %" read at the last sample.** The first LMS check took the last of its samples inside 3 % as
  converged. Fix: converged from the first sample after which every sample to the end of 24,576 cycles stays
  inside, at or before 20,000 cycles.
