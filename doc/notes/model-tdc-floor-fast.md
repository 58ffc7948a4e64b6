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
