# The wrap update of a held channel reads one TDC step of noise

**Seen.** The model (`maaedgepredictclock/model.py`, the logic's arithmetic with rtl/dtc_lms.sv's wrap update)
on the typed `tests/cases/blocks_slow.json` (line DTC, TDC step 37.1 ps), channel 17 + 2^-16. The run starts
from K^ = K (1 + e) and lasts 81,920 cycles, so it holds one PHRF wrap (at cycle 65,628). The results are in
the table below.

| start e | K^/K - 1 after the wrap | worst spur |
|---|---|---|
| +1 % | +1.92 % (moved away) | -34.1 dBc |
| -1 % | -1.72 % (moved away) | -35.0 dBc |
| 0 | -0.17 % | -46.0 dBc |

At N = 9 (a period twice as long) the same update took +1 % to -0.07 % and -1 % to -0.53 %. The spur row still
passes at slow (-32.6 dBc worst, limit -27), but it is 0.6 dB short of the -32 dBc stretch row, and the cause
is the update, not the DTC.

**Cause.** The update reads the step in phi across the wrap as one cycle's difference, phi_k - phi_(k-1). Each
reading carries the TDC's quantization, up to a step: 37.1 ps / 1,111 ps = 0.033 UI at 900 MHz and slow. The
step that it is looking for is (K^ - K)/K^, 0.01 UI for a 1 % error. Half of a reading that is mostly noise
moves K^_R by up to 1.7 %, in either direction.

**Fix (proposed for rtl/dtc_lms.sv; not in the model until the RTL has it).** The loop cannot react to the wrap
until the fine code of cycle k+L+1 (L = 3). So take the step as the mean of phi over the 4 cycles from the wrap,
less the mean over the 4 cycles before it. With dither the readings' quantization is nearly independent, so
averaging 4 against 4 halves its error. Also move K^_R by a quarter of the step, not half. Then several wraps
average out the rest, and a single wrap moves K^ by at most about 0.4 % at slow. The model's spur case would then
show the gain.

**Since (the model follows the RTL).** rtl/dtc_lms.sv took the 4-against-4 mean with the half step. The model's M8f
is now that update as the RTL forms it (model.wrap_update, wrap_schedule: the sums' floor >>> 2, the 12-bit clamp,
the 12 x 20 product from K^_R before the product starts, the sign rule, a gap dropping the update, K^_R new 15 phi
after the wrap). tests/test_model.py replays the RTL bench's vectors (tests/cases/wrap_update_vectors.txt,
tests/rtl/tb_dtc_lms_vectors.sv, `make wrap-vectors`) through it and gets the RTL's K^_R after every rise. On the CI
483d890 blocks, the old channel set reads -37.9 / -40.6 / -40.0 dBc worst at tt / slow / fast (was -35.0 / -36.5 /
-34.7 with the one-cycle difference). A quarter step (delta >> 14) reads 0.6 to 0.9 dB better on the worst spur of
the new channel set (-36.6 / -35.9 / -37.6 against -35.9 / -35.3 / -36.7 dBc); both meet the row (-27) and its
stretch (-32), so the RTL keeps the half step (runs/model-follows-rtl.txt, section 4).
