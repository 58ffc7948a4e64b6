# drift: on the transistor DCO's band records a hop loses LOCKED, and the loop gain leaves 0.70 to 1.36

**Bench.** `drift` (maaedgepredictclock/driftbench.py), `signoff sim signoff/pll.toml drift --corner tt -j 1 --out
build/drift-h/tt3` (tt2 the same to the digit). It measures the schematic DCO's band records at -40 °C and 1.89 V
and at 125 °C and 1.71 V (tt process), then runs the model's ramp (M21) from one extreme to the other and back over
400,000 cycles, at FCW 9.00626, 12.37 and 17.99. Runs and figures: runs/drift-first.txt.

**Miss.** drift_slips = 7: LOCKED falls at 7 of the 9 hops, so CLKOUT is gated. loop_gain runs from 0.501 to
1.981 (row 0.70 to 1.36), the bandwidth from 0.420 to 2.887 MHz (row 0.5 to 2), and the peaking is 0.95 dB (met).

**Cause 1: the hop lands off.** Over drift, the fine gain is not a fixed share of the band's frequency. From cold
to hot the fine span falls to 0.43 to 0.60 of its cold value, but the band centres fall only to 0.88 to 0.94 of
theirs. For example, band 14's K_DCO goes from 360 to 192 kHz while its centre goes ×0.924. The hop re-bases the
OTW on the records' absolute frequency: the old band's recorded frequency at o_now is mapped into the new band
through that band's recorded N_lo and G_b. This is exact for a pure frequency scale, which is the logic bench's
plant. It is off by (κ − σ)·K_rec·Δfine when the fine gain scales by κ and the frequency by σ. Δfine between the
two bands' codes is 50 to 177 LSB, so the hops land 2.8 to 21.8 MHz (0.62 to 2.43 %) from the frequency before the
hop. The proportional path corrects only α·g·fR·φ, so in the hop's ACQUIRE form the phase error grows to about
Δf/(α·g·fR), which is 1 to 5 UI. At |integer part| ≥ 2 the int_slip rule ends TRACK and LOCKED falls. The loop
then reacquires without losing the count (net slips 0).

The plan's form (architecture section 3) fares no better when it uses the G_b in use: the band ratio at o_now
times FCW·fR over the present K̂_DCO lands 1.8 to 23.1 MHz off. That G_b is stale by the same κ (scratch
script build/drift-h/hop-landing.py on the hops of run build/drift-h/tt2).

**Cause 2 (V8): G_b is not scaled between hops.** The gain is K_DCO(x)·G_b/(16 fR). Before the first hop it is
already 0.71 to 0.83 from cold to hot and 1.27 to 1.69 from hot to cold. The planned scaling of V8 (FCW·fR over the
recorded frequency at the present OTW) follows σ, not κ. It would move G_b by 6 to 12 %, where K_DCO moves by 40 to
57 %.

**Cause 3: G_b saturates.** G_b is UQ8.4, at most 4095. On the hot records it saturates in bands 14 to 31 (below
about 590 MHz). Band 21 at 450 MHz wants 4,946, so from SELECT on the loop gain there is 0.83 at the hot extreme.

**Check on the RTL.** This used a scratch copy of the logic bench, not committed. Its patch is
build/drift-h/logic-records-scratch.patch: the plant drifts between the same two record sets, at 12.37 over 96,000
cycles.
- Cold to hot: hops 14→13 at 59,322 and 13→12 at 91,634, with 1,297 cycles without LOCKED.
- Hot to cold: 12→13 at 74,657, with 692 cycles without LOCKED.
- No edge is lost either way.

The model on the same ramp gives hops at 59,286 and 91,616, and at 74,568. LOCKED falls 23, 12 and 9 cycles after
them, with net slips 0. On the pure scale of the committed band_hop cases, the model gives 2 hops slower and 1 hop
faster with LOCKED kept, as the logic bench does (tests/test_drift.py).

**Fix (not built).** Each option was measured in a scratch copy.
- **int_slip left out in the hop's ACQUIRE form.** The integer part keeps the count there, as the saturation rule
  already does (build/drift-h/int-slip-hop-scratch.patch).
  - RTL in the logic bench: both record ramps pass, with 0 cycles without LOCKED and no edge lost
    (build/drift-h/logic-records-noslip.log).
  - The model: drift_slips goes to 0 in all six ramps. The phase still swings up to 4.9 UI, a transient of up to
    2.4 % in frequency for tens of cycles. The loop gain stays at 0.549 to 1.687 and the bandwidth at 0.464 to
    2.251 MHz.
- **α × 4 in the hop's ACQUIRE form.** This is worse in the model: LOCKED falls 9 times.
- **What the gain needs.** G_b has to follow K_DCO itself: either a measurement of the present fine gain, or a fine
  DAC whose share of the ring's current holds over supply and temperature. It also needs a G_b range beyond 4095 at
  the hot extreme.

**Since built (design review V48).** A hop's ACQUIRE form holds until |φ| < 3 TDC steps for 64 readings, with the
integer rule at ±6 meanwhile (doc/notes/hop-acquire-hold.md). G_b following K_DCO between hops is still not built.
Three attempts at it, run on a copy of the model, are recorded in doc/notes/drift-gain-attempts.md.
