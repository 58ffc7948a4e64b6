# The loop bench started in lock: what the open-loop pilot found on the way

Bench: `loop` at tt (design runs, schematic, 2026-12-19: build/lead/loop-tt1, /work/lead runs loop-tt2 and
loop-tt3 of this tree's bench as it grew). The pilot is the loop's own deck for three reference cycles with the
test register's hold bit set (design review V2).

- **Near codes measured from the ring's start read the DCO 0.55 % slow.** A first order put the fine-code
  search before the 3 us settling run, so that the snapshot could be made at the chosen code. Started from the
  ring's rails (kick_setup), codes 125 to 130 of band 2 read 899.7 to 901.8 MHz; from the settled snapshot the
  same codes read 904.6 to 906.8 MHz. The loop's decks start from the snapshot, so the preset from the first
  table would have been about 9 LSB (5,000 ppm) off. Fix: the search stays after the settling run and starts
  from its snapshot (as before), and a 0.3 us run from that snapshot at the chosen code then moves the snapshot
  to the preset's own code (T_RESETTLE), so that the fine DAC does not settle in the pilot and the main runs.
- **The re-settling run was skipped at first.** choose_band reused the search window's centre as the snapshot's
  code, and the two were equal in the run that showed it (build/lead/loop-tt2: snapshot at 127, preset 115).
  Fix: the snapshot's code is kept in its own variable.
- **The pilot's last reference was read after the pilot's end.** Its TDC thermometer was sampled just before the
  capturing CLK_REF rise, which the three-cycle run does not reach. Fix: the thermometer is read 3 ns after the
  SAFF clock (it holds to the next CKG), and the pilot runs 10 ns past its last reference.
- **A frequency change from one pilot cycle to the next is not a drift to carry on.** Over 8 ns windows the DCO's
  frequency moves by +-200 ppm within a reference cycle under either solver, as the reference's own activity
  loads CKV; over whole cycles Gear read -47 and -61 ppm from cycle 0 to cycle 1 and trap -8 ppm
  (runs/loop-solver-levers.txt). A bench that carried Gear's -61 ppm a cycle on to the middle of the
  lock window set the preset 305 ppm too low a correction and read lock_error_ppm 353.5 (build/loop-tt3 at tt,
  Gear); the same pilot without it (build/loop-tt2, snapshot 12 codes off) read 55.5 ppm. Fix: the preset is set
  from the pilot's last whole cycle, and the change from cycle to cycle is printed (pilot_drift_ppm_per_cycle).
- **The SAFFs decide well after CKI crosses VDD/2.** The first placement aimed the SAFF clock CKI midway between
  the crossings of stages 3 and 4; the TDC then read n = 8 (CKI 4.4 stages past Y0, build/loop-tt2) and n = 7
  (3.8 stages, build/loop-tt3), and its readings in those runs put the middle of code 4 at a CKV rise about 390 ps
  after FREF_DLY (n = 5 at 423 to 434 ps, 6 at 442 to 467 ps, 7 at 472 to 486 ps, 8 at 503 ps), against the snap
  bench's 384 ps. Fix: the first sample is aimed at the snap bench's middle of code 4 for the corner (DELTA_MID),
  or at delta + (4 - n)*tau from any pilot sample that the TDC reads inside its range; the stages' crossings give
  only the step tau.
- **Codes away from the snapshot drift, and the loop deck is not the DCO's deck.** With one pilot and the snapshot
  moved to the preset's code by a 0.3 us run (commit 8c75735, runs/loop-pilot-runs.txt part 3), the main runs
  started 1.4 codes (tt) and 3.6 codes (slow) from the snapshot's code and drifted: at slow the frequency fell
  from -125 to -292 ppm over ten cycles (lock_error_ppm 114.1 at tt, 260.7 at slow); at fast the 0.3 us move of
  the snapshot by 39 codes left the pilot at 3,040 ppm and -145 ppm a cycle. The loop's deck runs the DCO 700 to
  3,000 ppm away from the DCO's own deck (the other loads on CKV, and trap against Gear). Fix tried (commit
  ea3d124, part 4): a first pilot from the estimate's snapshot, a second 3 us settling run at the code it gives,
  and the second pilot from there. tt then read 60.4 ppm (second pilot -158.6 ppm, a quarter-code correction,
  phase error 0.0085 UI rms). At slow the 3 us run at the new code moved the DCO another +2,660 ppm, so the main
  run started 6 codes from its snapshot again (433.7 ppm); at fast it moved +14,660 ppm and kept rising
  (+438 ppm a cycle): the DCO's frequency at a code depends on microseconds of its history at slow and fast (the
  bias filter and the bank's floating plates), more than the bench's settling runs cover. Not fixed: lock_corners
  and correction_sign stand in signoff/pending with these figures; the next step is a DCO whose frequency at a
  code does not depend on that history (or a bench that settles the DCO in the loop's deck at the code), with the
  loop bench's CPU (4,184 s at tt with the second settling run and pilot, budget 3,600 s) planned with it.
- **One pilot again (landed, commits eb281ef and 16e2b6b).** The second settling run and second pilot did not hold
  the DCO either (above), so the bench went back to one pilot from the first snapshot, the start that the main
  runs share, with V17's 14-cycle step runs: lock 38.7 / 214.9 / 271.1 ppm and correction_sign 0 of 11 at every
  corner (runs/loop-one-pilot.txt, doc/notes/loop-one-pilot-committed-cells.md), about 18 min of wall a corner
  less.
