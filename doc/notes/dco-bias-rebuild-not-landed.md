# The rebuilt bias and DCO: built, measured, not landed (the loop deck's operating point at fast)

**What was built** (design review V12 to V17; commits 40a1ddf to 5cb7156 of this change, all schematic):
- a bias whose start-up lets go, with filters under 2 kHz, 400 um^2 devices on every noise path and a BYP bypass;
- a ring at four times the current with a degenerated starving array, a saturated fine DAC and held bank plates;
- the loop bench with one pilot and V17's steps, the settle run 300 ppm off, and the bias release bench and rows.

**What its design runs showed** (build/d/*, `signoff sim signoff/pll.toml BENCH --corner C`):
- bias_release rows met at every corner, end and seed;
- dco rows met at every corner;
- model: jitter 6.27 ps at slow (valid, M23), 8.46 ps at tt (no figure: the lane +1.1 dB); at fast the ISF fit failed;
- settle 56.5 / 68.7 ppm at tt / fast from 300 ppm off;
- loop pilots at tt and slow: drift -99.8 and +37.0 ppm a cycle once the snapshot no longer held the DAC's bit
  inverters (doc/notes/loop-snapshot-code-nodes.md).
The pending file of commit 5cb7156's successor lists the rest (VSN at slow, band-step settling, S1 cold top, G_b).

**Why it did not land.** At fast the whole loop deck's operating point did not converge under the loop decks'
tolerances (trap, reltol 2e-3, abstol 1e-10, vntol 10 uV): the pilot failed with "Transient op failed, timestep
too small" (build/d/loop2-fast). At trap's default tolerances it converged only through true gmin stepping, in
about 10 min of CPU (build/d/optest). The same held with the snapshot cut to the slow nodes, with no snapshot,
with rshunt = 1e12, with itl1 = 500, with KLU off and with a looser pivot (build/d/optest2: none left gmin
stepping within minutes). Three such operating points a corner (a pilot, two main runs) and about 130 s a cycle
at default tolerances put the loop bench at fast near 110 min, which CI's 120 minutes cannot hold, and a loop
bench that fails at fast fails the met rows count and model_agreement.

**Not found.** Which part of the rebuilt cells makes the deck's operating point hard at ff, -40 C. The DCO decks
alone converge at once. The landing keeps the first cut's cells and the loop bench's two-pilot flow, run one
ngspice at a time.
