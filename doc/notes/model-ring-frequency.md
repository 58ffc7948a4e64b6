# model bench: the ring's noise was written at 900 MHz where the ring ran at 889 MHz (design review V31)

**Seen.** V31: blocks.json gave `f_osc_hz` = 900 MHz. The ring's `.noise` and ISF, however, ran on the held-bias
deck at that deck's own frequency (889.88 MHz at tt in V31's run). The model scales every spectrum by
(f_v/f_osc)², so the ring's and the bias line's noise reached the jitter channel 0.09 dB low at tt.

**Cause.** blocks.measure wrote the constant F_OSC, the target frequency the band search aims at, as the
frequency of the measurement. The reference path's time jitter was also turned into phase at F_OSC. That part was
right in itself, but it was at another frequency than the ring's spectra, which the model then scaled alike.

**Fix (maaedgepredictclock/blocks.py).** `noise_at_ring` writes `f_osc_hz` as the ISF run's measured frequency
(`f_osc_meas`) and turns the reference path's time jitter into phase at that same frequency. The noise method text
names the frequency. check_blocks and model.load_blocks refuse an f_osc_hz that is not positive, and the model
scales through `carrier_scale` (M12).

**Check.** Tests: `test_noise_is_written_at_the_ring_frequency` (tests/test_blocks.py) and
`test_noise_scaled_from_the_ring_frequency` (tests/test_model.py, +0.093 dB at 889.88 MHz). In the transistor
runs of runs/model-m23.txt the ring ran at 889.10 / 876.78 / 912.14 MHz (tt / slow / fast). At the jitter
channel's 899.5 MHz that gives +0.10 / +0.22 / −0.12 dB where 900 MHz gave −0.005 dB, so fast had read high
before.
