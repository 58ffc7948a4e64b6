# logic bench: LOCKED stays high with K^ four times too large

Bench: cold_start_tt of `python3 -m maaedgepredictclock.logicbench` on a copy of rtl/ at 00:08 UTC with
tests/faults/lms_sign_inverted.patch applied (build/logic/faultrun3, run build/logic/r20 with LOGIC_DUMP).

- **Failure (of the planted fault, seen through the lock detector).** K^_R runs to its ceiling, 4,096 steps
  against K_R = 1,013, so the DTC code sits at 8 to 255; over the last 2,048 cycles 1,587 TDC readings are 8 and
  194 are 0, the CKV edge count is 3 off FCW·2,048, and LOCKED stays high in every one of them.
- **Cause.** In TRACK, LOCKED falls only on leaving TRACK, and TRACK is left on |integer part| >= 2 or the TDC
  saturated one way for 64 cycles in a row (the plan's section 3). Readings at 8 broken by an occasional 0
  restart the count, and the clipped TRACK phase never shows an integer part of 2.
- **Fix (proposed, not built; the RTL follows the plan as written):** a loss-of-lock rule that counts saturated
  readings of either side over a window (for instance 48 of 64), so that a K^ far off cannot hold LOCKED. The
  bench's k_tracked check is what catches the fault today.
