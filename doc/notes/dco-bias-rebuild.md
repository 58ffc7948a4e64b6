# The rebuilt bias and DCO: built, measured, held back by the loop deck's operating point at fast, then landed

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
alone converge at once. The landing keeps the first cut's cells.

**Tried since** (the rebuilt cells' fast pilot deck of build/d/loop2-fast with the rebuilt tree's levels, the
tolerance lever on, `tran 5p 10p` so that only the operating point is asked for; copies outside the tree, not kept, 2026-12-20):
- As it was: dynamic gmin, true gmin and source stepping failed, then the transient op failed with "timestep too
  small", after 1,190 s of CPU. Its last node voltages are the DTC's code-latch outputs and decoder selects
  (xdtc.se0 about -1e12 V, xdtc.xmux.seb[0], se1, se4, so0, en1..en3, last): the Newton iteration diverges in the
  DTC's latch and decode, a block that the rebuild did not touch.
- `.nodeset` of every node of the same deck's tt operating point (889 nodes, scaled to 1.89 V): ngspice stopped at
  once with "out of memory"; the same with the 628 nodes without brackets in their names. Half of the `xpll.` nodes
  (300 or 241): into gmin stepping as before.
- `.nodeset` of the DTC's 348 nodes from the tt operating point, with or without the bracketed names: into gmin
  stepping as before (stopped after a minute).
- gmin = 1e-10 and 1e-9 (against 1e-12): dynamic gmin stepping failed, true gmin stepping started (stopped).
- `.ic` (not `.nodeset`) of the DTC's 99 unbracketed nodes from the tt operating point: dynamic gmin stepping failed,
  true gmin stepping started (stopped after 5 min).

**Found since** (2026-12-21). The slow operating point at fast was the cost of the snapshot's `.ic` and of the failing
stepping phases, not a missing solution; the measurements and the fix are in doc/notes/loop-op-ic-cost.md. The DTC's
latch and decode were where the failing Newton iteration ended, not the cause. A port of the rebuilt cells onto the present loop and settle benches (the bench of
this landing, with BYP, the bias port check, the snapshot's skipped DAC nodes and the transient operating point at
once) was built outside the landing; its first loop bench run at fast stopped at its pilot, whose log carried the
failing source stepping's singular-matrix warnings (a run the bench voids), before the transient operating point was
started at once. Rerun so (runs/loop-rebuilt-port-fast.txt, beside the clean-clone CI of commit c519ef5), it ran to
its figures at fast: lock 117.1 ppm (the landed cells: 271.1; row 100), count 0 of 26, correction_sign 1 of 11
cycles wrong (the landed cells: 0; row 0), model_agreement 18.27 % (13.61 %; row 20), 10.57 mW; the pilot read the
DCO 1,693 ppm off its own deck's table and drifting -57.3 ppm a cycle (the landed cells: -259.6), 8,134 s of CPU and
119 min of wall beside 8 to 11 other ngspice. So the rebuilt DCO drifts less, but the loop at fast still misses its
lock row and now misses one correction sign. At tt (runs/loop-rebuilt-port-tt.txt, the machine otherwise idle) every
row of the bench was met: lock 10.3 ppm (the landed cells: 38.8), count 0, correction_sign 0 of 11, model_agreement
17.12 % (8.78 %), 9.96 mW; the pilot drifted -18.0 ppm a cycle (-54.7), in 6,435 s of CPU and 66 min of wall. The
port stays out of the landing until its benches have run at every corner (loop at slow, settle at slow, and the
rest of the plan's table on these cells).

**Landed** (commit 78420f2, the port merged). Its clean-clone CI (runs/ci-78420f2.txt, schematic) read the
following on the rebuilt cells at tt / slow / fast:
- lock 10.3 / 26.4 / 117.1 ppm;
- correction_sign 0 / 0 / 1 of 11;
- model_agreement 17.12 / 9.64 / 18.27 %;
- count 0 at every corner;
- settle 56.3 / 21.7 / 56.1 ppm;
- the dco, bias_release and drift figures of the design runs above, to the digit.
Only the pending row model_agreement failed the verdict, since the row was met at every corner; it was removed.

Still not met on these cells: lock and one correction sign at fast, after the restart from the snapshot
(doc/notes/loop-snapshot-restart-dac.md); the jitter at tt (the lane 1.07 dB from the linear figure); tdc_floor;
the drift rows; and the pending cell items (dco_vsn_slow, dco_bandstep_settle, dco_s1_cold_top, budget_bias_power).
The ISF fit at fast is fixed: doc/notes/model-isf-kick-phases.md.
