# After the DAC fix the loop's DCO still drifted up at a fixed code (lock_error 1,137 ppm at tt)

Bench: `loop` at tt with the DAC fix of doc/notes/dco-dac-vbd-settling.md and the start-up hold of band and fine
(design run, schematic, 2026-12-19, runs/loop-fourth-try.txt). count_errors 0, sign_errors 0 (correction_sign
met), power 4.94 mW and a phase error of 0.08 UI rms, but lock_error_ppm 1,137: at the preset code, before the
loop acts, the DCO rose from 898.6 to 900.6 MHz over the first five reference cycles against 899.5 MHz
calibrated, and the loop (proportional gain 3/32 a cycle, integral 2^-10) follows such a ramp about ten cycles
late.

Runs of the DCO and its bias alone at band 2, code 122, from the bench's own start (the decks of the bench's
calibration, 600 ns, frequency over 100 ns windows; ngspice with the bench's .spiceinit, ngbehavior=hsa: without
it the same deck reads 0.65 % higher):

| integration, tolerances | VBN, VBP change 100-600 ns | f at 100-200 ns -> 500-600 ns | CPU |
|---|---|---|---|
| trap, reltol 2e-3, abstol 1e-10, vntol 1e-5 (the loop decks' first options) | +300 uV, -447 uV | 901.0 -> 903.9 MHz | 47 s |
| trap, defaults | +104 uV, -154 uV | 900.3 -> 901.8 MHz | ~50 s |
| Gear, defaults | +30 uV, -42 uV | 899.2 -> 900.2 MHz | ~50 s |
| trap, reltol 1e-4, chgtol 1e-16 | +7 uV, -20 uV | 900.0 -> 900.7 MHz | ~210 s |

Two causes. (1) Numerical: no DC current can flow into VBN or VBP (gates only, no gate-leakage model in the kit),
so their running average must be the bias core's output; the looser the tolerances, the more charge the
integration pumps into these 480 kohm / 7 pF nodes (a 4 us run with trap defaults moved VBN by 0.85 mV and the
DCO by 1 %). (2) Physical, and left after tight tolerances: the bottom plates of the bank's off units float (their
DC level is set only by the off switches' leakage) and settle after the start; with VBN and VBP from ideal sources
the DCO still rose 1.1 MHz over 400 ns, the same with the DAC at code 0, 1.5 MHz at band 0 (all units off), and
not at all at band 31 (all units on, no floating plate). On the chip both have long settled by lock (the
sequencer's WAIT_BIAS and band search take tens of microseconds).

Fix (maaedgepredictclock/loopbench.py): every deck of the bench uses Gear with ngspice's default tolerances
(ten times less pumping than the first options at about the same CPU for the DCO alone), and the near-code
calibration and the loop decks start the DCO and its bias from a snapshot of all their nodes after a 3 us run at
the chosen band and code (settle_dco), so the decks begin where a settled DCO would be. Result: see
runs/loop-fifth-try.txt.
