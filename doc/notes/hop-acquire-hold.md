# logic: a hop's fixed ACQUIRE form ended TRACK on the integer rule (design review V48, M21)

**Miss.** A hop's OTW jump comes from the band search's records. When K_DCO has moved off them, the jump lands
(K_DCO error) times the band's step off, 4.5 MHz at 900 MHz for 10 %. The hop's ACQUIRE form ended after 64
readings inside the TDC's range (at most 1,024), and the integer rule |integer part| >= 2 applied throughout.
- At S1's transistor records the fine gain moves by 40 to 57 % while the band centres move by 6 to 12 %
  (doc/notes/drift-hop-fine-gain.md). The phase ran to 1 to 5 UI, and TRACK ended at most hot-to-cold hops.
- The drift bench at tt: 52 events, 18 net slips and 34 LOCKED falls. That is the CI of commit c802f36, and
  HEAD's model on the band records of this change's run (build/R-head, `driftbench --bands`) gives the same
  52 = 18 + 34.
- The logic bench's hop cases at FCW 17.99, with K_DCO 13 % off the records (below), on HEAD's logic
  (build/R-logic-old): 1,064 and 679 cycles without LOCKED.

**Cause.** A fixed or range-only end leaves the ACQUIRE form while the phase is still far off, and the integer rule
at 2 ends TRACK in the middle of a transient that the count would have carried.

## Built (rtl/sequencer.sv H_WAIT, rtl/lock_det.sv, rtl/pll_pkg.sv)

- **The hold.** After a hop the ACQUIRE form holds until HOP_ACQ = 64 readings in a row have |φ| < 3 TDC steps.
  This is the lock detector's threshold: lock_det's new output `phi_near`. The saturation window counts nothing
  meanwhile, and LOCKED and CLKOUT stay up. G_b is then measured from the hop as before (H_GM0).
- **The integer rule in the hold.** It is widened to |integer part| >= HOP_SLIP = 6, not design review V48's ±4; the
  attempts below give the reason. A hold ended by it goes to ACQUIRE, and LOCKED falls. Since the phase detector's
  ACQUIRE form runs on without a new load, the count is kept.
- **The time-out (HOP_MAX = 1024, kept).** From 1,024 cycles on, the hold also ends at the first reading with
  integer part 0 and the TDC inside its range (n 1 to 7). The TRACK form then reads that phase as it is, with no
  count lost, so the time-out cannot end in a slip. It does not end TRACK, and LOCKED stays up.
  - It is there for a ramp. In tb_pll_top (12 % over 96,000 cycles) the loop's standing phase error is 113 to
    178 in Q.12 against a threshold of 174.
  - A first attempt without it (the time-out sent the state to ACQUIRE) left 17,748 cycles without LOCKED in
    tb_pll_top's downward drift.
  - With it, tb_pll_top's drift reads 0 cycles unlocked, the first hop ending at 1,024 cycles, and the later
    ones at 455, 69 and 475.
- **The model.** M21 in maaedgepredictclock/model.py follows the same rules. It reads HOP_SLIP, SAT_WIN and
  SAT_WIN_N by name (SAT_N is gone).

## Attempts on the integer rule in the hold

Every run uses the model on the same band records (build/R-drift-tt/spec/drift/tt/drift_bands.json,
`driftbench --bands`, copies build/R-var5, -var6 and -var8). The signoff runs are build/R-drift-tt (HOP_SLIP 4)
and build/R-drift-tt2 (HOP_SLIP 6).

| HOP_SLIP | drift_slips | net slips | LOCKED falls | drift_phase_max_ui |
|---|---|---|---|---|
| (HEAD: fixed form, ±2) | 52 | 18 | 34 | - |
| 4 (design review V48) | 10 | 1 | 9 | 5.12 |
| 5 | 5 | 1 | 4 | 5.12 |
| 6 (built) | 2 | 0 | 2 | 5.12 |
| 8 | 2 | 0 | 2 | 5.12 |

- **The peak.** At S1's records the hold's phase peaks at 5.1 UI, against V48's 1.2 to 2.4 UI in a discrete model
  at 10 to 15 % off. Six is the least value that holds it. It stays inside the loop filter's ±8 UI input (phi_u,
  Q3.12).
- **What is left at HOP_SLIP = 6: two events, neither of them a hop.**
  - From cold, FCW 17.99 finds no band (CAL_FAIL, counted as never LOCKED).
  - Hot to cold, FCW 17.99 runs off band 0's rail at the cold end, where there is no faster band (rail_end,
    CAL_FAIL).
  - Both are the DCO's cold top of 835 MHz (dco_s1_cold_top), so drift_hold stays not met.

## The drift bench at tt, as built (build/R-drift-tt2, runs/drift-hop-hold.txt)

The bench reads drift_slips = 2: 0 net slips and 2 LOCKED falls, both CAL_FAIL at the DCO's cold top, against 52
before. It also reads:
- loop gain 0.616 to 1.908, against 0.587 to 2.281 before;
- bandwidth 0.526 to 2.731 MHz, against 0.498 to 3.434;
- peaking 0.81 dB.

More hops now end by the measured G_b, where before they ended by the integer rule. The figures are model figures
on the schematic DCO's band records. drift_hold, drift_gain_* and drift_bandwidth_high stay not met: G_b is
still not scaled between hops.

## Tests

- **tb_sequencer.** Checks the hold: an integer part of HOP_SLIP - 1 is kept, HOP_SLIP ends TRACK, 63 near
  readings then one away hold on, and 64 end the hold. It also checks the time-out: held while the integer part is
  1 or the TDC saturated, and ended by a reading at 0 inside the range.
- **Logic bench, band_hop_slower and band_hop_faster.** The cases now run at FCW 17.99, V48's 900 MHz. After lock
  the plant's fine gain leaves the records by -13 % and +13 % about the fine code in use (FineGainPlant in
  tests/logic/cases.py, so that the frequency does not jump), then the ±12 % drift runs.
  - This logic (build/R-logic): 2 hops and 1 hop, 0 cycles without LOCKED, CKV edges within 1 of FCW·cycles.
  - HEAD's logic (build/R-logic-old): 1,064 and 679 cycles without LOCKED.
