# Sign LMS: a step of K^_R >> 6 runs away behind the serial divider

**Seen.** The model (`maaedgepredictclock/model.py`, the logic's arithmetic, on the typed
`tests/cases/blocks_tt.json`) with the RTL's first constants, `LMS_SH0 = 6`, `LMS_SH1 = 8`, `LMS_GEAR0 = 8192`
(rtl/pll_pkg.sv). Started from +30 % and from -30 %, K^_R ran to a rail (to about 0, or to millions of per cent
high) on all 16 LMS lanes (N = 9 and 17, f = 1/64, 0.3, 1/2 - 2^-16, 1 - 1/64). From +-1 %, the spur channels lost lock.
The lms row read 40,000 cycles (never settled), and the spur figure was void.

**Cause.** The step is a share of K^_R each cycle: 1.56 % at 2^-6 and 0.39 % at 2^-8. K^ and inv_k come from the
serial divider (rtl/kr_divider.sv: two 36-cycle divisions), so the prediction sees a K^_R that is up to 73 cycles
old. K^_R moves up to 73 x 1.56 % = 114 % before the DTC code reacts. That is a delayed integrator with a large
step, and it oscillates with a growing swing. Even with K^ taking effect at once (the model's first cut, no divider),
2^-6 then 2^-8 wandered by 1 to 6 % rms, and channel 9 + 1/64 ran away from +30 %. The plan's μ (R5: 2^-6, then
2^-8) was written for a far smaller step than a share of K^_R each cycle. Its own estimate of 38,000 to 67,000
cycles at f = 0.01 shows this.

**Fix (for the RTL's constants; the model reads whatever pll_pkg.sv holds).** The same model and blocks file, with
the divider's latency modelled, gave the results in the table below. Each row is the worst of the 16 lanes, and
the wander is the rms of K^_R/K_R - 1 over the last 15,000 of 40,000 cycles.

| LMS_SH0, LMS_SH1, LMS_GEAR0 | cycles to stay within 3 % | wander after the gear |
|---|---|---|
| 6, 8, 8192 (the RTL's first constants) | never (runs away) | - |
| 8, 10, 4096 | never (wanders out of 3 %) | 1.8 to 5.6 % |
| 10, 12, 2048 | 2,349 | 0.30 to 0.64 % |
| 11, 13, 2048 | 1,896 | 0.17 to 0.57 % |
| 12, 14, 8192 | 2,375 | 0.09 to 0.40 % |
| 13, 15, 16384 (the RTL's constants since, the plan's μ in DTC steps at K^ = 128) | 4,977 | 0.04 to 0.23 % |

The RTL now holds 13, 15 and 16384. With them, the whole model at tt (typed blocks, line DTC) meets every row:
lms 4,977 cycles, jitter 10.2 ps with 0.7 ps of LMS wander, spur -35.9 dBc. With 11, 13 and 2048 it read 1,896
cycles, 10.4 ps with 2.4 ps of wander, and -38.3 dBc. Steps of 2^-8 or more a cycle are out, whatever the gear,
as long as K^ follows K^_R only through the 73-cycle divider.
