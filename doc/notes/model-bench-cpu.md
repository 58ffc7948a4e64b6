# The model bench over its 900 s at slow and fast, one ngspice at a time

**Seen.** The model bench cost 768, 935 and 958 s of ngspice CPU at tt, slow and fast (runs/model-m23.txt). The plan's
budget is 900 s a corner (architecture, section 7). One deck at a time, its decks at slow cost 867 s
(build/mcpu-slow). The reference path's three `.noise` decks took 262 s of it, the DTC transient 244 s, the DCO's 64
band runs 164 s and the ISF pair 121 s (runs/model-cpu.txt, section 1).

**Cause.** Each `.noise` finds its operating point from scratch: ngspice's noise analysis calls its own operating
point search, with the junctions at their initial guesses. At slow, plain Newton fails on every one of the 12
stages' noise runs. Dynamic gmin stepping then fails as well, although it converges for the deck's own `op` on the
same circuit in 4 s. Three stages went on to source stepping and the transient op, at 30 to 50 s each. The three
decks also repeated two of the two parities' operating points. Those decks had been cut only to run side by side.

**Fix.**
- The stages' `.noise` runs are one deck. Its spectra and currents at slow and fast are the three decks' to the
  byte (181 s and 184 s).
- The deck runs with `.options noopiter`, so each operating point goes straight to gmin stepping. It then
  converges by true gmin stepping at slow and by dynamic gmin stepping at fast. That took 122 s at slow and 147 s
  at fast. The currents are the same to the digit. Eleven spectra agree to 2e-5; rebuf4's flicker part reads
  0.23 % lower at slow, where the old path ended in the transient op.
- The DCO band runs end 0.5 ns and 9 periods after their start, not 1 ns and 9.2 periods. That is still past the
  7th rise for a period up to 30 % longer than the last. Their 64 frequencies, measured windows and rails are
  those of the longer runs to the digit, at 4.5 % fewer time points.
- The bias sensitivity runs are 18 periods long instead of 20. The 16th rise comes by 16.4 of them at slow.

**Result.** The bench now costs 650, 676 and 868 s of ngspice CPU at tt, slow and fast, beside about 8 other ngspice
runs. Every model row reads as before to its printed digit, and so does every block figure but the reference
path's spectrum at slow (1.3e-4). What is left at slow is the DTC transient (230 s), the band runs (154 s), the
ISF pair (117 s) and the reference path's deck (110 s).

**Tried and dropped.**
- `.options noopiter gminsteps=10` (spice3 gmin stepping) took 39 s at slow and 31 s at tt, with the same spectra.
  At fast that stepping failed, source stepping failed after it, and the transient op ran. The deck was stopped
  after 9 minutes.
- `.nodeset` of the 446 named nodes from the parity's `op`. The `op` took 18 s instead of 4 s, and the first
  `.noise` 88 s.
- A code-8 warm-up cycle before the DTC's code-252 cycle, in place of a second code-252 cycle, gave 14 % fewer
  points. The reconstructed delays moved by up to 1.03 ps (code 88), over the 1 ps that the DTC's figures allow.
  The tap times depend on what the line last ran.
