# The fine DAC's current settled over ~200 ns after a code change (the loop's DCO ran 2.6 % fast)

Bench: a DAC-only deck at tt (dco_dac with VBN held at 0.7348 V and VSN at 0.30 V by sources, the code stepped
from 0 to 123 at 2 ns, 20 ps time-step ceiling; written during the diagnosis, not committed), and a 60 ns slice
of the closed-loop deck with VBN, VBD, VSN and the band and fine pins saved.

Seen: in the loop deck the band and fine pins are 0 at the operating point (the logic's outputs take the test
register's values one d_cosim delay later), so the DAC switched from code 0 to the preset 123 at t = 0+. Its
replica gate node VBD jumped from 0.871 V to 0.933 V and relaxed with a time constant of about 200 ns; the DAC's
current read +56 % at 3 ns, +26 % at 20 ns, +16 % at 100 ns and +9 % at 200 ns against its settled 67.6 uA,
which moved the DCO by 2.6 % (923 MHz in the first 10 ns against 899 MHz calibrated at the same code). This is
the drift of doc/notes/loop-dco-start.md.

Cause: VBD carries the gates of all 255 unit sources (0.42/8 each, about 7 pF) and was held only by a 10-unit
diode at 6 uA, about 30 uS: tau = C/gm of about 200 ns, ten reference cycles. An off unit's drain fell to 0 V
(its switch open, the unit in deep triode), an on unit's sat near VSN, so every switched unit moved about a third
of its channel charge onto VBD. The kick is not only a bench artefact: every code step of the loop carried a
transient error of about a quarter of an LSB per LSB switched, decaying over ten reference cycles.

Fix (xschem/dco_dac.sch): (1) each bit has a weak PMOS pull-up (0.42/1, 2^k/16 in parallel, gate F: on while the
bit is off) that steers an idle bit's current to VDD, so its units stay saturated and their channel charge
barely moves when the bit switches; (2) the reference is 8 starving units into an 80-unit VBD diode, gm 8x the
first cut's, for about 0.15 mW more. Same step bench: -5 % at 5 ns, -2.4 % at 20 ns, -0.6 % at 50 ns, settled by
100 ns. The dco rows at tt read the same figures as before to the digit printed (f_low 278.388 MHz, f_high
1096.98 MHz, overlap 0.589). The loop bench also holds band and fine at the register's values until 2 ns
(maaedgepredictclock/loopbench.py, T_HOLD), so the operating point has the preset code: on the chip the DCO has
run at its codes long before the point where the bench starts.

A numerical trap found on the way: the same step bench with a 500 ps time-step ceiling showed the DAC current
creeping for a microsecond with every node settled; a single L = 8 device showed it too (2.03 uA at 3 ns against
0.55 uA settled). With a 20 ps ceiling both settle at once. Current through sources needs the fine ceiling.
