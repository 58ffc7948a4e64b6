# rtl: sign LMS with a step of K^_R >> 6 runs K^ away

**Miss.** dtc_lms first stepped K^_R by K^_R >> 6 (1.6 %) every TRACK cycle, then >> 8, the plan's mu = 2^-6
and 2^-8 read as shares of K^_R. In tests/rtl/tb_pll_top.sv's stand-in (450 MHz x 1.025^band DCO, 15 ps DTC,
FCW 12.37) K^_R went from 1,333.5 (DTC_CAL, 0.01 % off) to 4,014 (+201 %) in 6,000 cycles of TRACK, and the loop
fell back to ACQUIRE. The logic bench and the model saw the same (logic-lms-step-walk.md, model-lms-step.md).

**Cause.** Entering TRACK, phi is still biased one way for some hundred cycles, so sign(phi) is fixed and K^_R
random-walks by s_k alone at 1.6 % a step; a few per cent off, edges slip out of the TDC window and the slips
(first loop's TRACK form, rtl-lms-slip-sign.md) push it further. K^ also follows K^_R only through the 75-cycle
divider.

**Fix.** LMS_SH0 = 13, LMS_SH1 = 15, LMS_GEAR0 = 16,384 (rtl/pll_pkg.sv): the plan's mu = 2^-6 and 2^-8 taken in
DTC steps of K^ at K^ = 128. tb_pll_top then reads K^_R 0.05 to 0.13 % off after 6,000 cycles of TRACK; from
+30 % in the test mode with test_lms the loop locks after about 2,000 cycles and K^_R is 0.2 % off 10,000 cycles
later. The gear is still by count; the plan's gear test (|dK^_R| over 256 cycles under 1 %) is not built.
