# logic bench: sign LMS with a step of K^_R >> 6 walks K^ away and loses lock

Bench: `python3 -m maaedgepredictclock.logicbench` (tests/logic/, cocotb + Icarus, the plant of
maaedgepredictclock/plant.py at tt, slow and fast), RTL copied from rtl/ at 23:40 UTC into build/logic/rtl-2340.

- **Failure.** cold_start_tt locks (LOCKED at cycle 23,909), but over the next 1,024 cycles 618 TDC readings sit
  at 0 or 8 and K^_R falls from 1,003 to 204 steps (K_R = 1,013): the loop drops back to ACQUIRE. slow and fast
  show the same, and lms_plus30 / lms_minus30 end at +15 % and -61 % of K_R after 20,000 cycles.
- **Cause.** dtc_lms steps K^_R by K^_R >> 6 (1.6 %, 16 steps) every TRACK cycle. TRACK is entered with the
  integer part settled but the phase still biased (about +0.04 UI for the first 200 cycles: OTW_0 from SELECT is
  off by up to one count in 256 cycles, 195 kHz, and only the integrator removes it, at about 1 kHz a cycle), so
  sign(phi) is +1 nearly every cycle and K^_R random-walks by s_k alone, 16 steps a cycle. The plan's mu = 2^-6 is
  a step of K^_R in DTC steps (R1's 28,000 to 67,000 cycles from 30 % and the lms row's 20,000 follow from it):
  2^-6 of a step, about K^_R >> 16, a thousand times smaller than built.
- **Measured in scratch copies** (build/logic/exp-*, not the RTL): LMS_SH0/LMS_SH1 = 12/14 or 16/18 make every
  cold start clean (0 TDC readings at 0 or 8, K^ within 0.3 %, 1,024-cycle edge count within one edge), and
  acquire_offsets_64, fcw_write_locked, ref_stop and band_rail pass; lms_plus30/minus30 still fail (next note).
- **Taken up:** rtl/ at 23:45 UTC has LMS_SH0/LMS_SH1 = 13/15 and LMS_GEAR0 = 16,384: every cold start,
  acquire_offsets_64, fcw_write_locked, ref_stop and band_rail then pass (run build/logic/r7).
- **Fix proposed (RTL):** a step of about 2^-6 DTC steps (K^_R >> 16 at K_R near 1,000, or a constant of
  4 LSB of UQ12.8), then 2^-8; the gear by the plan's test (|dK^_R| over 256 cycles under 1 %), not a fixed
  8,192 cycles, or from 30 % the step is geared down after 128 of the 300 steps.
