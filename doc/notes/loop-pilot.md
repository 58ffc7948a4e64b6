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
