# The DCO's frequency at a code depended on microseconds of its history (bias start-up on, floating plates)

Bench: history decks of my own (bias + DCO as the loop bench's calibration builds them: kit buf_2 on every bit,
kit inv_4 and 30 fF on CKV, Gear, KLU, default tolerances, 10 ps step, 20 ps ceiling; the ring started by .ic of
N1, VSN and VDP from the operating point). Schematic. Each pair of runs is 4.5 us long: a reference run at code B
throughout, and a run at code A for 3 us that is switched to B at 3 us; the history drift is the switched run's
frequency over 50 ns windows against the reference's over the same windows, so the start of both runs cancels.
Codes: slow A = band 1 fine 84, B = band 1 fine 44; fast A = band 8 fine 150, B = band 8 fine 109 (B is the CI loop
runs' second settling code; 40 and 41 codes apart); band changes: fast band 7 to 8 at fine 109 (four bits switch),
slow band 2 to 1 at fine 44.
Every run, its CPU and the figures are in runs/dco-history.txt. The decks are in build/dco-h/ (not committed).

## 1. What was seen

The following table gives the reference run at B, and the drift of the switched run against it, before any change.

| corner | f at B, 0.1 us -> 2.95 us -> 4.45 us (reference) | drift after the switch, 0-50 ns / 300 ns / 1.5 us |
|---|---|---|
| slow | 891.085 -> 898.608 -> 899.864 MHz | -74 / -78 / -72 ppm |
| fast | 880.044 -> 895.898 -> 904.158 MHz | +2,113 / +2,804 / +1,562 ppm, erratic (-1,113 at 700 ns) |

Probing the nodes over the runs showed three carriers of history:

- **The bias core oscillated at fast.** From 0.75 us the bias core's output vbnu (the VBN diode) ran a relaxation
  oscillation between 0.760 and 0.792 V with a 280 ns period, vbpu between 0.605 and 0.649 V. The RC filter passes
  its average, which sits above the operating point, so VBN rose 2.9 mV over 4.5 us and the DCO 2.7 %. The bias
  alone (EN high, the DCO's gate loads) does it too: at its operating point the start-up's sense node vs sat at
  0.686 V, so the start-up transistor MS3 was on and fed current into the core, and that operating point is
  unstable (vs then swings 0.18..0.87 V). At tt vs sat at 0.488 V (start-up on, stable, 1 mV more VBN); at slow at
  0.101 V (off). This is the source of the fast corner's +14,660 ppm a 3 us run and +438 ppm a cycle in the loop
  bench (doc/notes/loop-pilot.md): consistent with a DCO that follows the average of the bias's oscillation.
- **The off plates float at fast.** At -40 C the off switches leak too little to hold the bottom plates of the off
  units: N2's bit-0 plate s10 rose from 0.264 V to 0.363 V over 4.5 us while its node averaged 0.95 V, so the
  plate swung about 0.35 V below VSS on each cycle, clamped by the switch's drain junction and channel, and its
  level carried the history. At slow (125 C) the leakage holds the off plates within 55 mV of their node's
  average and they do not drift; they still added about +150 ppm of history there (an estimate, section 3).
- **VBN and VBP carry charge for the filter's time constant.** A code step moves VSN's average (+11.5 mV for
  41 codes at fast), and the starving array's gate-drain capacitance (about 1 % of VBN's 7 pF) moves VBN with it;
  the RC filter then holds the difference for microseconds. At slow VBN also creeps away from vbnu (+0.13 mV at
  0.1 us, +1.45 mV at 4.45 us, vbnu steady at 0.72603..0.72606 V) and VBP the other way (-0.44 mV): no device can
  carry a DC current into these gate-only nodes in that direction (the only junction, ME5's drain, leaks VBN
  down), so this is the integration's charge pumping of doc/notes/loop-dco-drift.md, not the circuit.

## 2. Fix

- **Bias (xschem/bias.sch): the start-up's sense MS1 is 4/1 instead of 1/1.** Once the core runs it now pulls vs to
  21 mV (tt), 17 mV (slow) and 28 mV (fast) at the operating point, so MS3 is off at every corner and the core sets
  the current alone: the bias alone at fast is then flat (vbnu 0.7411 V, the same as with MS3 removed) and VBN reads
  0.7338 V at tt (was 0.7348), 0.7260 V at slow (unchanged), 0.7411 V at fast (was 0.766 V on average). Start-up is
  unchanged in kind: at zero current vn is low, MS1 is off and the pull-up MS2 turns MS3 on.
- **Bank (xschem/dco_bank.sch): a tie PMOS on every bit's plate.** A 0.42/0.15 PMOS from each bit's bottom plate to
  its ring node, gate on the bit's B, body on the ring node: on while the bit is off, it ties the off plate to its
  node, so the plate's level is the node's and no junction on it is forward-biased (the switch's drain now sees
  the node's swing, reverse-biased); off while the bit is on (gate at VDD, node at most VDP). One a bit: 16 plates
  through it settle in about 4 ns (an estimate; released plates read at their level in the first 50 ns window).
  The off unit's capacitance is then the switch's drain on the node (about 1 fF, as before in series with the
  MIM); the five PMOS add their gate and an n-well of about 2 fF (drawn as a parasitic capacitor) to each node.
  No static current: the tie is off when its unit is on.

## 3. Figures after the fix

The following table gives the same measurement with both fixes (runs h2_*), and, at fast, with the tie PMOS alone
(runs h1_*, the bias as before).

| corner, runs | f at B, 0.1 -> 2.95 -> 4.45 us (reference) | drift after the switch, 0-50 ns / 300 ns / 1.5 us |
|---|---|---|
| slow, h2 | 880.056 -> 884.599 -> 886.449 MHz | -376 / -212 / -178 ppm |
| fast, h1 (tie only) | 867.619 -> 882.184 -> 888.802 MHz (flat to 867.819 at 1.0 us, then the bias oscillates) | +3,271 / +4,221 / +3,004 ppm, erratic |
| fast, h2 | 679.829 -> 676.041 -> 674.796 MHz | +907 / +992 / +564 ppm, smooth |

- At fast the bias no longer oscillates and the plates hold their level (s00, s04, s10 at 1.00 to 1.05 V, 50 mV
  above their node's average, from the first 100 ns; before, s10 drifted 100 mV). With the tie alone, the first
  microsecond (before the bias's oscillation grew) read +230 ppm at the fixed code against +1,560 ppm before.
- What is left is in VBN, and it is the filter's: after the 41-code step at fast, VBN stands 0.08 mV above the
  reference's (the step's kick through the starving array's gate-drain capacitance, +0.12 mV for +11.5 mV of
  VSN), about 1.1 % of f a mV there, decaying with a time constant of about 5 us (+0.06 mV at 1.5 us). At slow the
  switched run's VBN stands 0.04 mV below the reference's (-0.23 mV before the switch, from the code-dependent
  creep, +0.19 mV kick), about 0.5 % a mV: -210 ppm. Before the fix the same VBN offsets (-0.03 mV) read only
  -75 ppm; by the reference's slope of f against VBN they should have read about -220 ppm, so the untied plates
  added about +150 ppm the other way (an estimate). The references themselves still move: at fast VBN relaxes
  from the start's kick (VBN 1.1 mV above vbnu at 0.1 us, 0.46 mV at 4.45 us: these decks start VSN and VDP
  from the old bias's rails), at slow VBN creeps up by the integration's pumping (+2,091 ppm of f from 2.95 to 4.45 us).
- Band change at fast (band 7 to band 8 at fine 109, bits 0 to 2 released): before the fix the released plates
  started from VSS and stayed low (s00 at 0.626..0.633 V over 1.5 us against the reference's 0.89 V, -258 mV),
  and the drift read -2,176 ppm at 0-50 ns, -1,820 at 300 ns, -1,451 at 1.5 us (runs h0_fast_band against
  h0_fast_ref). With both fixes the released plates sit at their level (1.04 V) from the first window, and the
  drift reads -66, -337 (300 ns), -409 (500 ns), -234 (1 us), -150 ppm (1.5 us): VBN's kick again (-0.03 mV).
- Band change at slow (band 2 to band 1 at fine 44, runs h2_slow_band against h2_slow_ref): +2,996 ppm at 0-50 ns,
  +2,939 at 300 ns, +2,566 at 1 us, +2,345 ppm at 1.5 us. The plates are at their level; the run's VBN stands
  0.60 mV above the reference's (VBP 0.40 mV below), because VBN crept further in the 3 us at band 2 (1.67 mV
  above vbnu at 2.95 us, against 1.09 mV at band 1).
- The slow creep is the integration's: the same reference deck at reltol 1e-4 (t_slow_ref_tight, 1.5 us) moved
  VBN - vbnu by +0.11 mV from 0.1 to 1.4 us and f by +576 ppm, against +0.38 mV and +2,130 ppm at the default
  reltol (h2_slow_ref), for 211 s of CPU against about 100 s for the same 1.5 us.

The dco bench at the three corners holds its rows (signoff sim signoff/pll.toml dco --corner C -j 1 --out
build/dco-h/dco-C, schematic). The following table gives them against CI's (/work/ci-run, commit 9c2c366).

| corner | f_low MHz | f_high MHz | band_overlap | p_mw (at f_p_mhz) | before: f_low / f_high / overlap / p_mw |
|---|---|---|---|---|---|
| tt | 272.731 | 1081.52 | 0.595 | 1.773 (889.4) | 278.388 / 1096.98 / 0.589 / 1.783 |
| slow | 247.642 | 1023.56 | 0.327 | 1.666 (885.1) | 249.92 / 1029.6 / 0.327 / 1.650 |
| fast | 310.357 | 1116.74 | 0.674 | 1.870 (890.2) | 405.451 / 1425.06 / 0.748 / 2.416 |

The fast corner's range came down by 22 % (and its DCO power from 2.42 to 1.87 mW): its old bias ran 25 mV more
VBN than the core sets, from the start-up's current. At slow, where the bias is unchanged, the tie PMOS costs
0.6 % at the top (1029.6 to 1023.6 MHz); at tt the top moved 1.4 % with the bias's 1 mV.

The bias start-up bench (signoff sim signoff/pll.toml bias_startup --corner C -j 1): tt, slow, fast and fast at
125 C start (started = 1, t_start_us 14.8, 16.9, 12.9, 12.3). **Slow at -40 C (design review R15, make
startup-sweep's first case) now reads started = 0**: VBN settles at 0.75552 V (vbn59 = vbnf to the digit), but
the cell's supply current is 17.6 uA, under the bench's 20 uA criterion (half the design current a branch). The
recorded 26.4 uA (runs/startup-sweep.txt) included the start-up's current; the core's own current at ss and
-40 C is about 4 uA a branch once the pull-up's 2 uA is taken off (constant gm: beta up and R up in the cold).
Not resolved here: neither the bench's criterion nor R1 was changed (and the sense at 4/1 was withdrawn, below).

## 4. Other checks, and what is left

- The bias start-up fault still applies (offset 1) and is caught at tt (dco rows missed: f_high 0 MHz); slow and
  fast not run with it. bias_tb (committed fix) settles in 30.2 / 37.1 / 23.5 us at tt / slow / fast (was 30.1 /
  37.0 / 24.3), within WAIT_BIAS's 40.96 us.
- The README's dco row and doc/design_review.rst still give the old figures (fast f_high 1425.1 MHz); not edited.
- The loop and settle benches were not run in this work (they ran afterwards, above). The loop bench's calibration tables (near codes,
  ring rails, the fast corner's band) change with the new bias at fast.
- The filter's memory of VBN (section 3) is not fixed: the kick's size is the starving array's gate-drain
  capacitance against VBN's 7 pF, the integration's creep the pumped charge through RN, and both last the
  filter's time constant. A trial, not committed (runs h3_*): RN = RP = 120 k (L = 21) and CN = CP = 20 pF
  (4 x 50x50 MIM, about 7,500 um^2 more a line), the same time constant. The following table gives it against
  the committed fix.

  | drift after the switch, 0-50 ns / 300 ns / 1.5 us | committed (h2) | trial (h3) |
  |---|---|---|
  | fast, fine 150 -> 109 | +907 / +992 / +564 ppm | +546 / +308 / +197 ppm |
  | slow, band 2 -> 1 | +2,996 / +2,939 / +2,345 ppm | +847 / +805 / +506 ppm |
  | slow reference, f from 2.95 to 4.45 us | +2,091 ppm | +304 ppm |

  Not run with the trial: bias_tb (settling, R8), bias_startup, the dco bench. The slow creep also falls with the
  loop bench's tolerances (reltol 1e-4: about a quarter of it at twice the CPU); those are loopbench.py's, not
  edited.

**The plate tie withdrawn (2026-12-20, the same day).** With the tie PMOS on every bit, the model bench at slow
stopped in SELECT: "no band holds FCW 17.49998 (CAL_FAIL)" (runs/model-resistor-noise.txt; a worker's clone at
commit 382773c, with and without that worker's own change). The band search records each band at fine 32 and 224,
and there band 1 started at 876.8 MHz while band 2 ended at 871.5 MHz: the ties' drain and well capacitance on the
off units moved the top bands unevenly, and the least overlap over the full fine range (the dco row, 0.327 band)
no longer covers the records' window at 875 MHz. A die at the slow corner could then not be calibrated for a
channel of the plan's set. The tie is therefore taken out again (xschem/dco_bank.sch as before, the off plates
floating); the bias's start-up fix stays. The floating plates stand in signoff/pending (dco_plate_float) until a
tie that keeps the records' overlap is designed.

**The start-up fix withdrawn too (2026-12-20).** With the sense device at 4/1 and the bank as before, the loop
bench at tt read lock_error_ppm 189.9 against 100 (design run of commit b61096c's tree, /work/lead/fz-w, `signoff
sim signoff/pll.toml loop --corner tt -j 1`, schematic: band 2, preset error 0.28 ppm in the second pilot,
count 0, correction sign 0 of 6, model agreement 2.7 %, 3,968 s of CPU), where the committed cell reads 60.4 ppm.
The lock at tt is a row once met, so the cell goes back to the committed one (MS1 at 1/1) until the cause of the
drift at tt is found; why the tt lock moved with a 1 mV change of VBN is not known. The start-up that never lets
go (the core oscillating at fast, +2.7 % over 4.5 us) stands in signoff/pending (bias_startup_release), and the
model's and loop's figures are those of the committed cell.

**Since.** The rebuilt bias and DCO (a start-up that lets go, held bank plates) landed with commit 78420f2, and
the two pending items above left the list with them (doc/notes/dco-bias-rebuild.md).
