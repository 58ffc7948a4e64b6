# Block measurements for the model: design failures, their causes and fixes

`maaedgepredictclock/blocks.py` (`measure(env)`, run by the `model` command bench) measures the model's block
figures on transistors at the corner and writes `blocks.json`. Each failure met while designing it is below. All
runs are schematic netlists, one ngspice thread a deck, at most two decks at a time.

## 1. The DCO sweep through the loop bench's calibration deck cost 4 s a case
- Failure: `loopbench.measure_dco` for 8 cases (bands 0 to 3 at fine 32 and 224) took 32 s of CPU at slow, so
  the 64 cases would have taken about 250 s of the 480 s that the whole measurement may take at slow.
- Cause: its deck runs every case for one length (from the lowest frequency it allows) at a fixed 20 ps step.
- Fix: one deck of its own, as `benches/dco.sp` does it: each case's length and step come from the case before
  (4 periods from the 3rd CKV rise, the step 1/50 of the last period) and the ring starts with its rails where the
  last case left them. 64 cases cost 106 s at slow alone, 122 s beside the DTC run.

## 2. The reference path's bias points by a .dc search did not finish
- Failure: holding each stage's input with a source and searching by `.dc` for the value that puts its output at
  VDD/2 ran 12 minutes at slow for the first of twelve stages, with dynamic gmin stepping at nearly every point.
- Cause: at DC the rest of the path sits at its trip points behind the held node (the line's later stages, the
  code latch's flip-flops), and every sweep point is a hard operating point of the whole DTC.
- Fix: no search. Each stage's input and output are both held at the transient's values at the moment its output
  crosses VDD/2 (read from the DTC run at code 8), every second stage in one operating point, so no node is held
  twice; the output's short-circuit noise current and DC current give the edge's jitter. Two operating points and
  twelve `.noise` runs: 86 s at slow, then about 45 s with five points a decade.

## 3. ISF kicks bunched in phase
- Failure: the first slow run's 24 kicks came in pairs of nearly the same phase, with gaps of 0.07 of a cycle.
- Cause: kick k was set k/24 of a period past every third cycle of the 900 MHz estimate; the DCO ran at 909 MHz,
  so the phase slipped 3 % a kick, about as much as the 1/24 step.
- Fix: kick k a further frac(k g) of a period on, g the golden ratio's fraction: the phases spread over the
  cycle for the slow run's error. Superseded: at fast on the rebuilt cells a 1.6 % error put every kick on one of
  three phases; the kicks now follow a bit-reversed order at the held-bias deck's own frequency
  (doc/notes/model-isf-kick-phases.md).

## 4. The kicked run can have one rise more than the reference
- Failure: a known-answer test with phase steps failed: 79 reference and 80 kicked rises.
- Cause: the kicks' summed advance brings one more rise inside the run's end.
- Fix: each reference rise is paired with the kicked run's nearest rise within a quarter period; unpaired rises
  at the ends are not used.

## 5. DTC transfer: reconstruction against measured codes (design run, slow)
- Check: one run at slow (`build/blocks/dtc_check.py`, 25 cycles, 363 s of CPU): code 252 (every tap's time),
  the fine codes of taps 2 and 3 (codes 8 to 16), then codes 40 to 44, 88 to 92 and 0 to 4 measured and compared
  with the reconstruction from the first ten cycles.
- Result: the reconstruction misses the measured codes by 0.4 to 1.2 ps at codes 0 to 4, 2.5 to 3.9 ps at 40 to
  44 and 0.1 to 1.0 ps at 88 to 92. The same tap's time differs by 0.7 to 2.8 ps from one cycle to the next
  (a cycle's numerical spread under the DTC bench's time-step control, trtol = 1 under a 400 ps ceiling), which is
  most of it; the rest is a tree-path offset that differs by a few ps between tap 2/3 and tap 10/11.
- Kept: the reconstruction, stated in `method`. Its error is under 4 ps at slow, beside a 45 ps step for the
  fault it must show and the 15 ps INL row. The fine weights of taps 2 (even tree) and 3 (odd tree) differ by
  0.3 to 0.8 ps (the trees are mirror images, the slices symmetric), so the bench measures one tap's fine codes
  (8 to 12; code 12 is tap 3's, the odd tree's offset) and uses its weights for both trees (item 8).

## 6. A large DC term in the ring's ISF: drift of the bias line, or the ring's own?
- Suspicion: at tt the fitted ISF had Gamma_dc = -0.64 beside Gamma_rms = 1.24 (normalised to q_max), and the
  kicked run's VBN ended 140 uV below the reference's: a kick's charge reaches VBN through the starving array and
  the 3 us bias filter keeps it, so the phase read 2.5 cycles after a kick could hold a frequency drift.
- Check: the same ISF run at tt with VBN and VBP held at their bias point (design run, band 2, fine 144):
  Gamma_rms 1.26, Gamma_dc -0.69. The DC term is the ring's own. After each kick the shift settles by about
  0.2 a cycle (0.41, 0.08, 0.02 ps after one kick), so the rise read before the next kick holds about 5 % of a
  kick's tail.
- Kept: VBN and VBP held in the ISF runs, as in the ring's `.noise` (the bias line is its own figure, from the
  bias cell's `.noise` and the DCO's measured df/dVBN and df/dVBP).

## 7. At fast the first DTC cycle ran 16 of 64 taps
- Failure: the fast run (signoff sim, `build/blocks/run-fast`) raised "the code-252 cycle ran 16 of 64 taps".
- Cause: the first cycle starts from the operating point, where the code latch's enable flop (a kit dfrtp) has
  no defined state; at fast it came up closed, the segment enables stayed low and the line stopped at tap 15.
- Fix: a warm-up cycle first (its figures are not used); the code-252 cycle is the second.

## 8. The whole measurement took 514 s of CPU at slow, over its 480 s
- Failure: `signoff sim build/blocks/pll.toml blocks --corner slow` (`build/blocks/run-slow2`) printed
  blk_cpu_s = 514 (DCO 103 s, DTC 12 cycles 246 s, reference path noise 96 s, the rest 69 s), beside four to
  five other simulations on the 8 cores; the same code without the warm-up cycle had read 449 and 464 s.
- Cause: the DTC's cycles (about 20 s each at slow under that load) are most of it.
- Fix: the fine codes of one tap (8 to 12) in place of two (8 to 16), from item 5's check: 7 DTC cycles with
  the warm-up; and the DCO runs' length margin 1.15 of the last period, as the DCO bench has it.

## 9. The coarse-tap fault moves the transfer by 46 ps, not the 60 ps that the plan's review expected
- Run: `tests/faults/dtc_tap_fanout.patch` on a copy (`build/blocks/fcopy`), `signoff sim ... blocks --corner
  slow` (`build/blocks/final-fault-slow`) against the same bench on the unpatched tree (`build/blocks/final-slow`).
- Result: codes 0 to 20 move by under 0.6 ps; codes 21 to 27 by 7.9, 16.2, 23.3, 30.4, 34.5, 38.8, 42.2 ps; every
  code from 28 to 92 by 45.3 to 46.7 ps. The endpoint INL over codes 0 to 46 (one 900 MHz period) goes from 2.7
  to 22.1 ps. The step spreads over two taps because the doubled load slows T6's edge, which slows stage 7 too.
- The review's 60 ps was an estimate before the line was re-buffered (1.68/3.36 stages); nothing is changed to
  make the fault larger.

## 10. At fast the reference path's noise deck took 1,000 s of CPU
- Failure: the fast run (`build/blocks/final-fast`) printed blk_cpu_s = 1340; its reference-path deck ran about
  1,000 s, every `.noise` (each computes its own operating point) falling back through gmin and source stepping to
  ngspice's transient operating point.
- Cause: nodes off the path sat at their trip points behind the held stages: the rest of the line behind tap 2,
  tap 0's stage behind FREF_P at mid-rail, the CLK_REF branch, and the flip-flops of the code latch and of snap
  (clock at mid-rail, reset loops with no defined DC state).
- Fix: those nodes fixed at a rail (taps 0 and 3, CLK_REFa, the latch's and snap's reset nets); each drives only
  gates of the path, so no stage's bias or load moves. Design run at fast on the same stage points
  (`build/blocks/rnchk-fast`): 101 s, every stage's S_i identical and I_c within 0.25 %.

## 11. Open: the reconstruction does not see a change in one tap's own path
- Check: on the patched copy (the coarse-tap fault), codes 20 to 32 measured directly at slow (design run
  `build/blocks/fault_check.py`, `build/blocks/fchk-slow`, 25 cycles, 321 s of CPU) against the reconstruction of
  the same run: measured less reconstructed 1.3, 8.1, 14.9, 18.5, 19.1, 13.2, 8.8, 3.6, 0.6, 0.1, 0.5, 1.3, 1.4 ps
  at codes 20 to 32. The measured step is sharper (codes 20 to 22 rise by 41 ps a code) and lies earlier.
- Cause: the reconstruction takes each tap's time on the line and one offset a tree. The doubled load slows T6's
  edge, and the tap's own mux inverter then adds about 19 ps more, which no line time shows. On the nominal
  schematic the own paths are alike (item 5: under 4 ps), so this is met only where one tap's own path differs:
  this fault, or mismatch and layout in the extracted DTC.
- Not fixed: measuring code 4j at every coarse tap of one 900 MHz period (12 more cycles at slow, about 240 s)
  would see it, and would take the measurement over its 8 CPU-minutes at slow until a DTC cycle costs less.

## 12. The recorded runs of the final code (signoff sim, schematic, `build/blocks/last-*`)
- CPU of ngspice (blk_cpu_s): tt 305 s, slow 425 s, fast 383 s; each beside three to four other simulations.
  At slow: DCO 95 s, DCO start pilots 11 s, ISF 36 s, ring and bias 13 s, DTC 7 cycles 144 s, reference path
  123 s (its operating points at slow now take three transient-op fallbacks where they took one; at fast none
  where they took twelve), TDC 4 s.
