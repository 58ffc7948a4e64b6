# The first transistor loop ran its DCO about 2 % fast and never locked

Bench: `loop` at tt (every block transistors, the logic through d_cosim), the run in runs/loop-tt-first.txt.
Seen: count_errors 0 of 22 strobes and power 4.69 mW, but lock_error_ppm 4,713 and a phase error that walked to
-1.9 UI (rms 1.69 UI); the TDC sat at 8 from the second valid cycle on, so the two runs (with and without the
steps) read the same and every correction after the steps was zero (sign_zero 6 of 6). The CKV frequency, cycle
by cycle: 487 MHz during the reset, then 917, 913, 922, 919 MHz at the preset fine code 127/128, against
900.8 MHz that the calibration deck had measured at the same band and codes.

Cause: two things together. (1) The logic held the parked band 16 and fine 128 through its reset and took the
test register's band 2 only at the first clock after the release, so the ring ran at 487 MHz for 20 ns and
then switched bands under way; before the logic's first event the codes were even undefined (948 MHz). The
switch moves the ring's starved rails (VSN, VDP), whose jump lands on VBN through the starving array's gate
charge, and the bias filter holds that for microseconds (the same effect as doc/notes/dco-vbn-start-kick.md).
(2) The calibration started the ring from rails measured at another band (8), so its own start was not clean
either. A check of the tolerances alone (the loop deck's reltol 2e-3 against the default) moved the DCO by
170 ppm, not the 2 % seen.

Fix: in RESET with the test register on, the logic's band and fine outputs show the register's values from the
first instant (rtl/pll_ctrl.sv), so the DCO runs at them from t = 0 and nothing switches under way; the loop
bench measures the rails at the chosen band and code (two pilot runs) and starts both its fine-code
measurements and the closed-loop decks from them. The fine-code preset now comes from the adjacent pair of
measured codes whose frequencies hold the target, since the binary DAC is not monotonic at its 127/128 carry
(900.887 MHz at 127, 900.809 MHz at 128, band 2, tt).

Second try (the run with the fix above, 2026-12-19, all three corners): the DCO still ran fast against its
calibration, by about 2,500 ppm at slow (the phase error walked 0.045 UI a cycle, the TDC reached 0 and then
slipped to 8; lock_error_ppm 2,711, sign_errors 6 of 6, count_errors 0, power 4.26 mW). Cause: the bias's EN
came from the logic's bridge, which is undefined at the operating point, so the bias's operating point was
found with EN half way and its 50 kHz filter carried that VBN through the whole run; the calibration decks
drive EN from a source and did not see it. Fix tried: EN is a static register bit driven from a source in the
loop deck, as in the calibration. It changed nothing: the first placing run read the same CKV edge to 0.1 ps,
so EN was not the cause. Still open: in the loop deck the DCO starts 1.5 % fast at tt (919.5 MHz before the
first reference edge, 914.6 MHz in the first cycle, 910 MHz by the sixth, at the preset code whose calibration
read 899.05 MHz) and slowly moves at slow (900.0 to 902.5 MHz at code 65, calibrated 899.3 MHz). The cause is not
found yet. The decks differ in where the band and fine bits come from (sources in the calibration; the logic's
bridges in the loop, undefined at the operating point and then switching, the fine code dithered by the
Sigma-Delta every cycle) and in CKV's loads; a slow drift like this one points at a bias node with a long time
constant (VBN's filter, or the DAC's replica node VBD, which the unit switches couple into). Next: an operating
point with the logic's outputs defined, VBN and VBD probed in both decks, and a DCO calibration inside the loop
deck (its placing run) so that the preset is measured where it is used.
