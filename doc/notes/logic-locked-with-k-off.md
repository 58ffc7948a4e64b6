# logic bench: LOCKED stays high with K^ four times too large (design review V23)

Bench: cold_start_tt of `python3 -m maaedgepredictclock.logicbench` on a copy of rtl/ at 00:08 UTC with
tests/faults/lms_sign_inverted.patch applied (build/logic/faultrun3, run build/logic/r20 with LOGIC_DUMP).

- **Failure (of the planted fault, seen through the lock detector).** K^_R runs to its ceiling, 4,096 steps
  against K_R = 1,013, so the DTC code sits at 8 to 255. Over the last 2,048 cycles, 1,587 TDC readings are 8 and
  194 are 0. The CKV edge count is 3 off FCW·2,048, and LOCKED stays high in every one of these cycles.
- **Cause.** In TRACK, LOCKED falls only on leaving TRACK. TRACK was left on |integer part| >= 2, or on the TDC
  saturated one way for 64 cycles in a row (the plan's section 3). Readings at 8 broken by an occasional 0
  restarted the count, and the clipped TRACK phase never showed an integer part of 2.

## Built: loss of lock by a window of the last 64 readings

- **Rule.** rtl/lock_det.sv keeps the last SAT_WIN = 64 TDC readings of TRACK in a shift register, a 1 for each
  reading at n = 0 or n = 8 (either side), with a 7-bit count of them. When the count reaches SAT_WIN_N = 32,
  `sat_lost` ends TRACK in rtl/sequencer.sv: ACQUIRE with K^_R kept, and LOCKED falls with TRACK. This replaces
  sat_q / sat_hi_q / sat_end and SAT_N.
- **Window contents.** The window is emptied on every entry into TRACK and while a hop's ACQUIRE form runs (whose
  transient may fill the TDC without a slip). The integer rule |integer part| >= 2 is unchanged.
- **Cost.** 64 + 7 flip-flops. `make cells` (build/R-cells, Yosys + ABC at tt, not the flow) gives lock_det 646
  cells against 425 before, the sequencer 4,437 against 4,456, and the whole logic 20,503 against 20,345.
- **The model.** The drift ramp (M21 in maaedgepredictclock/model.py) uses the same window.

## Tests

- **tb_lock_det.** 31 saturated of 63 readings, n = 0 and n = 8 interleaved, are kept, and the 32nd is lost. A
  sliding case (31 saturated, 40 inside, then saturated again) is lost at the 32nd inside the last 64. Readings
  in a hop's form, or out of TRACK, count nothing.
- **tb_sequencer.** `sat_lost` ends TRACK.
- **Logic bench, new case k_far_off.** This is the fault's state in the normal mode. Locked at 12.37 (tt), K^_R
  is forced on the LMS register and walked from K_R to 4 K_R over 8,192 cycles, then held 8,192 cycles. The
  divider forms K^ from it: 256.00, its UQ8.8 ceiling, 3.12 K. LOCKED must fall and stay high in at most 5 % of
  the held cycles.

| run | logic | LOCKED fell, cycles into the walk | LOCKED high in the held cycles | TDC readings at 0 or 8 |
|---|---|---|---|---|
| build/R-logic-old | HEAD's (commit 68ab2a2) | never | 100 % | 87 %, the fault's 87 % |
| build/R-logic | this change | 846 | 0.0 %, the state left in ACQUIRE | 88 % |

- **The planted fault.** With tests/faults/lms_sign_inverted.patch on a copy of this logic (build/R-fault/rtl,
  run build/R-logic-fault), the bench still fails with `failures = 9`. cold_start_tt's k_tracked now reads LOCKED
  0 beside K^_R +182 %. Before this change it read LOCKED 1.
