# Halving the loop bench's DCO step moves the DCO by 30 to 384 ppm (design review V24's bar is 20 ppm)

**Bench.** `dco_convergence` (maaedgepredictclock/dcoconvergence.py, `make dco-convergence`), schematic, 2026-12-21,
runs/dco-convergence.txt. These are the loop bench's own DCO decks: trap, KLU and the default tolerances, bias as built
with BYP low, band and fine code from loopbench.choose_band for 899.5 MHz. Each corner has three runs of 3 us from
kick_setup's start, `tran 5p 3u 0 20p` (the loop bench's rule), then the step and ceiling halved, then quartered. The
step test reads the frequency over 2 to 3 us.

| corner | band, fine | f at 20 ps | 10 ps - 20 ps | 5 ps - 10 ps | VBN, VBP moved over 3 us at 20 / 10 / 5 ps |
|---|---|---|---|---|---|
| tt | 0, 123 | 902.2995 MHz | -383.8 ppm | -602.7 ppm | +499 / +342 / +130 uV; -236 / -158 / -46 uV |
| fast | 1, 137 | 900.3969 MHz | +121.4 ppm | -314.3 ppm | +160 / +129 / +54 uV; -205 / -73 / -52 uV |
| slow | 0, 139 | 901.8487 MHz | +30.3 ppm | +0.4 ppm | +174 / +57 / +27 uV; -433 / -194 / -17 uV |

The halving misses 20 ppm at every corner: by 19x at tt, 6x at fast and 1.5x at slow. The next smaller ceiling
(5 ps) is worse at tt and fast. At slow, the 0.4 ppm over 2 to 3 us comes from two errors cancelling: window by
window the 5 ps run reads +64 ppm at the start and -5 ppm at the end against the 10 ps run. The VBN and VBP
columns run from the 0.1 to 0.2 us window to the last one, the 10 and 5 ps runs' from their end values against the
20 ps run's (so within about 10 uV).

**Causes.** Two, both numerical (runs/dco-convergence-diagnostics.txt):
1. The ring's own discretisation. With VBN and VBP held by ideal sources (fast, 1 us), halving reads +247 ppm
   (20 to 10 ps) and -51 ppm (10 to 5 ps), steady in every window. The ring alone does not converge to 20 ppm even
   at 5 ps.
2. Charge pumped into VBN and VBP. In every run VBN rises and VBP falls almost linearly over the 3 us, and both
   changes speed the ring up. On the DCO's side these nodes see only gates, which draw no DC current, and the amount
   shrinks with the step (table). So most of it, at least, comes from the integration and not from the circuit. The
   bias's 0.3 ms memory (V25) integrates it. It sets the drift that is left after the start: +8 rising to +18 ppm
   a reference cycle at tt, +4.1 at fast and +2.3 at slow under the loop bench's rule. That drift does not die out
   in 3 us, and from 1 to 3 us it moves the DCO by +1,272 ppm at tt, +415 at fast and +179 at slow.
A tighter reltol (1e-4, tt, 1 us) does not help: 10 ps against 20 ps then reads +697 ppm. With reltol 1e-4 the
truncation-error control takes steps under the 20 ps ceiling (mean 14 ps), and that run reads 640 to 900 ppm below
every other one over 0.67 to 1 us.

**Fix (not made here).** loopbench.py belongs to another developer, so nothing was changed in it. Its comment beside
TRAN_MAX says that halving moves the DCO by under 20 ppm at every corner, and these runs show that this is not true.
No step ceiling that can be afforded (the 5 ps run costs 1,870 to 2,020 s of CPU a corner for 3 us) meets the bar
while the bias nodes pump. The pumping has to go at its source: V25's low-impedance VBN and VBP at the DCO (a follower
after the filter) removes the 0.3 ms integration. After that the ring's own error wants a ceiling under 5 ps, or a
method and tolerances shown to converge on the held-bias deck. The settling run's length can be set now. The start
transient (drift over 10 ppm a cycle) is over by 0.3 us at fast, 0.8 us at slow and 0.5 us at tt, and what follows is
the pumping, which a longer run only adds to. So T_SETTLE = 1 us in place of 3 us: about 2/3 of the settling run's CPU
saved (about 480 s of 730 s at tt), and the snapshot then carries about 8 ppm a cycle of drift at tt where 3 us leaves
18.
