# The model's TDC floor misses the formula by 1.14 dB at fast

- **Failure.** CI of commit 9c2c366 read `tdc_floor_error_db` = 0.21 / 0.08 / 1.14 dB at tt / slow / fast. The
  row's limit is 0.5 dB.
- **Runs.** A scratch script (not committed) was run on the CI run's own block files
  (build/signoff/pll/spec/model/C/blocks.json). It calls model.run_loop for one lane over 40,000 cycles and
  model.inband_floor on the quantization error q_k from cycle 16,000 on.
  - **FCW 17.99 at fast, with the device noise of M12** (the row's lane): 33.7 % of the TDC readings clip, and
    psi wanders 2.13 UI rms. The floor error is 1.41 dB.
  - **FCW 17.99 at fast, without device noise:** no reading clips, psi is 0.0036 UI rms, and the error is
    1.08 dB.
  - **Without noise, at other channels and corners:** the error is 0.04 / 1.95 / 0.44 dB at FCW 17.3 and
    0.31 / 1.22 / 1.25 dB at FCW 9.3 (tt / slow / fast). At FCW 17.99 it is 0.66 / 1.43 / 1.08 dB.
- **Cause.** The formula (2 pi)^2/12·(dt/Tv)^2/fR holds for a quantization error that is white and uniform.
  Without noise, the residue that the TDC quantizes follows PHRF's ramp and the +-1 dither. The error is then a
  deterministic pattern whose in-band share depends on the channel and the corner, so the floor misses the formula
  by up to 2 dB.
  - At fast the row's lane carries the bias line's noise (99 ps of the jitter estimate), so the loop is not held
    within the TDC window. A third of the readings clip, and the floor is read from the gaps between them.
  - At tt and slow the device noise dithers the residue enough, and the row is met (0.21 and 0.08 dB).
- **Fix (not made).**
  - Read the floor on a lane whose residue is dithered by a known, small, white input, and average it over the
    channel set, so that neither a deterministic pattern nor clipping decides it.
  - Bring the bias line's noise down (signoff/pending: pll:spec:jitter), so that the row's lane stays inside the
    window at fast.
  - The row stays pending at fast until then.

**Since (design review V20).** The row is now judged on a known step (README 4.8, M11): the loop's own quantiser
(model.tdc_code) at the corner's TDC step, fed a seeded white phase uniform over its unclipped range, each spur
channel in its own band, the mean over the 18 channels. On the CI 483d890 blocks it reads 0.0016 / 0.0015 / 0.0015 dB
at tt / slow / fast, every channel within 0.25 dB; the quantiser at twice the step reads 6.0 dB and at 31.1 ps
against 29.1 ps 0.58 dB (runs/model-follows-rtl.txt, section 3; tests/test_model.py holds the same known answers on
the typed tt blocks). The in-loop floor of this note stays printed as tdc_floor_inloop_error_db, an information
figure: +0.65 / +1.25 / +1.04 dB (runs/model-follows-rtl.txt). The in-loop lane before this change: eight readings in
signoff/pending's tdc_floor row (CIs of commits 483d890, 8896df8, bbf49ec, 081c736, 453cb9d and 0b78142, design run
build/M2-model-slow, runs/model-rebuilt-isf.txt) and CI 9c2c366 above, none met at every corner.
