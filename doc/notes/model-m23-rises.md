# model: M23 compared the lane's phase at the rises with the continuous phase (design review V28)

**Seen.** V28: on the rebuilt cells at tt the time-domain lane read +1.07 dB over the linear figure at the same
gain. That is over M23's 1 dB, so no jitter figure stood. Corrected by sinc⁴ the lane read +0.07 to +0.15 dB. On
this change's block measurement (the DCO decks under trap) the same comparison read +1.33 dB at tt, +0.90 dB at
slow and +0.81 dB at fast (runs/model-m23.txt, schematic blocks).

**Cause.** The two sides described different quantities.
- The lane (M8) records ψ at the reference rises. The first-order ΣΔ's carry gives
  fine_k = OTW_k/16 + e_(k−1) − e_k, so at the rises ψ_k = −K_DCO·T_R·e_(k−1) + const. That is white, with
  S_φ = 2T_R·σ²·(2π·K_DCO·T_R)².
- M14 is the continuous phase. Between rises the frequency is held, so the phase is ψ_k joined by straight lines,
  and its spectrum is the rises' spectrum times sinc⁴(f·T_R): 7.8 dB lower at 25 MHz.

The row wants the continuous phase, because the CKV edges are the output. M23 must compare the lane on its own
quantity.

**Fix (maaedgepredictclock/model.py).**
- M14s `sd_sampled` gives the ΣΔ at the rises. M14c `held_continuous` multiplies any held frequency error by
  sinc⁴. M14 `sd_quantization` is now M14s·sinc⁴, the same closed form as before. The derivation is in the
  comment above them.
- figures() keeps two DCO-side sets. `rises` (M14s) is M23's linear side, `jitter_fd_nominal_ps`. `free` (M14) is
  the row's figure, `jitter_ps`. Both go through `shaped_jitter` (M17), and the lane through `lane_jitter_ps`.

**Met on the way.**
1. A lane with the ΣΔ's noise alone (no device noise) is no known answer by itself. With nothing moving the OTW,
   the modulator sits on one fraction and gives tones, not M14's white error. That lane read −0.5 to +1.9 dB by
   channel and window. Fix: the test's DCO ramps by 4 LSB over the run. The ramp sweeps the modulator through
   every fraction, and a type-II loop leaves only a constant phase error from it.
2. Swept, the lane still read +0.2 to +1.2 dB over the ΣΔ-and-TDC sum. With the filter's arithmetic made exact
   in a scratch copy it read −0.08 to +0.01 dB. The rest is V29's truncation below OTW's Q.4, which the lane
   carries as the RTL does and the linear sum left out. Fix: M14t. The lane records `trunc`, the exact OTW less
   the built one, in LSB. Its phase at the rises, (2π)²·S_(K·T·t)/(4 sin²(πfT)) through |E|², is the new source
   `trunc` (1.2 to 1.6 ps at gain 0.70; V29 measured 1.16 ps). The row takes it at M14c's continuous phase. When
   V29's carry is built, the model's filter follows it and the term is read from that arithmetic.
3. On the rebuilt cells, device noise moves the OTW only 0.04 to 0.05 LSB rms. The ΣΔ input sits near fine
   104.96 at tt, 97.83 at slow and 150.31 at fast, so its error is tonal there too. At tt the lane reads
   +2.5 to +2.9 dB over the linear figure at 1 to 3 MHz and −5 dB at 10 to 25 MHz: +0.40 dB in all. So M14's
   white error holds in the integral at this channel, not spectrum by spectrum.

**Check.** The jitter figures stand at every corner (runs/model-m23.txt): 8.52 / 6.25 / 8.82 ps at
tt / slow / fast. The lane reads +0.40 / +0.44 / +0.11 dB (+0.38 to +0.57 dB over three noise seeds), 3σ_e is
0.45 / 0.40 / 0.48 of the half-window, and no reading clips. The tests in tests/test_model.py:
- `test_m23_on_a_lane_with_sigma_delta_noise_alone`: −0.08 dB. The ΣΔ term doubled reads −2.5 dB, and the
  continuous M14 +1.2 dB, so both fail the verdict.
- `test_sigma_delta_at_the_rises_and_between_them` and `test_truncation_at_the_rises`: M14s, M14 and M14t against
  simulated sequences.
- `test_noise_transfer_against_the_time_domain` now on the rises' quantity.
