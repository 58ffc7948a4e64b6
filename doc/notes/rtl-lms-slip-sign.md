# rtl: from K^ 30 % off, TRACK's slips read on the wrong side and LMS never trims

**Miss.** With the LMS step fixed (rtl-lms-step.md), K^_R put 30 % high or low in TRACK stayed there: the loop
left TRACK within about 100 cycles on "TDC saturated one way for 64 cycles", and ACQUIRE never returned to
TRACK (K^_R 30.09 % after 40,000 cycles, tb_pll_top's stand-in, scratch bench build/rtl-w/lmsconv.sv).
Skipping the cycles with the TDC at 0 or 8 (a first try) did not help: it removed the wrong signs and most of
the right ones.

**Cause.** An edge predicted too late is passed over and the next one, a period later, is captured: R_V one
higher and the TDC at 8. The first loop's TRACK form drops the integer part, so that cycle reads +4 rho^/K^
(CKV late) when CKV was early; LMS and the loop both take the wrong side. LMS ran in TRACK only, and the
loss-of-lock rule took the loop out of TRACK before it could trim.

**Fix.** phase_det's TRACK form with `slip_sign`: an integer part below 0 reads -4 rho^/K^, above 0 +4 rho^/K^,
else the clipped fraction, as the plan's R1 has it (slip_sign = normal mode or test_lms, so the plain test mode is
the first loop's, bit for bit). dtc_lms runs in ACQUIRE and TRACK (in ACQUIRE the same slip reads -1 UI). K^_R
put +30 % and -30 % off in lock (gear 0, same scratch bench): LOCKED and TRACK at every 2,000-cycle sample, K^_R
within 0.4 % from cycle 4,000 to 40,000 both ways; the test-mode case of tb_pll_top locks after about 2,000
cycles and reads 0.2 % 10,000 cycles later.
