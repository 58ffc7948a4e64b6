# The model's jitter row was read from the linear model outside its range (design review V19)

**Seen.** V19: in the first loop's CI the in-loop phase error's 3σ was 2.3 / 0.99 / 3.7 times the TDC's
half-window at tt / slow / fast, and the model's own time-domain lane read 815 and 1,694 ps at tt and fast, with
15 % and 46 % of its TDC readings clipped. The loop slipped. The bench still printed the linear sum as
`jitter_ps`, and the row read that figure as if the loop were linear.

**Cause.** The jitter figure (M16, M17) is the sum of each source through |E|² or |H|² of the linear loop. That
sum holds only while the TDC reads the phase error in its range. Once readings saturate, the detector gives at
most ±4ρ̂, the loop's gain falls and the loop slips. The noise then grows far beyond the linear figure. Nothing
in the bench checked the lane it had run.

**Fix (maaedgepredictclock/model.py M23, modelbench.py).** The bench now prints the in-loop error of the jitter
lane (FCW 17.99, every device noise in it, the nominal gain, cycles LMS_GEAR0 + 8,192 onwards, 65,536 cycles)
beside the jitter figures:
- `sigma_e_ui`, `sigma_e_ps`: the rms of the sampled phase ε_k about the TDC's centre (code 4). It is taken
  before the TDC's clip, so a saturated reading counts at its true error.
- `tdc_half_window_ps`: 4τ, the eight stages' half span. This is also the detector's ±4ρ̂.
- `clip_share`: the share of readings at 0 or 8, which are saturated.
- `jitter_linear_ps`: the linear figure, the worst of gains 0.70, 1.00 and 1.36 (what `jitter_ps` was).
- `jitter_td_ps`: the lane's own jitter. `jitter_td_error_db` = 20·log10(jitter_td / jitter_fd_nominal) compares
  it with the linear figure at the same, nominal gain. The two then differ only by the loop's non-linearity, not
  by the gain spread.

`jitter_ps` is printed, and `jitter_valid = 1`, only where both hold:
- 3σ_e < tdc_half_window;
- |jitter_td_error_db| ≤ 1 dB.

Otherwise the bench prints `jitter_valid = 0` and no `jitter_ps` line. The row then fails for want of its figure,
and no number is made up. The by-source lines `jitter_<source>_ps` are printed either way, so the README's table
by source keeps its figures.

**Tests (tests/test_model.py).**
- Known answers of the rule, run in both orders (inside and agreeing, on the window's edge, outside, and the lane
  1.6 dB above or 1.9 dB below).
- A NaN, an infinity, a negative or zero value, a string, None or a bool as any input raises.
- σ_e of a known uniform lane and its clip share.
- The bench's lines both ways. The typed tt file stands, with jitter_ps equal to jitter_linear_ps. With its DCO
  noise 40 dB up, the bench prints no jitter_ps and jitter_valid = 0.

**Figures.** Each figure is schematic: a `signoff sim signoff/pll.toml model --corner C -j 1 --out build/m1/RUN`
measurement, then `python3 -m maaedgepredictclock.modelbench --blocks build/m1/RUN/spec/model/C/blocks.json`.
The table below gives the figures at each corner and run.

| run | cells | jitter_valid | linear / td / linear at nominal (ps) | td error | σ_e | 3σ_e / half-window | clip share |
|---|---|---|---|---|---|---|---|
| model-slow | committed (HEAD b397ec9) | 1 | 48.67 / 32.98 / 34.30 | −0.34 dB | 38.3 ps (0.0345 UI) | 0.78 (of 148.1 ps) | 0.06 % |
| head/…/model-tt | committed (HEAD b397ec9) | 0 | 87.94 / 815.5 / 61.66 | +22.4 dB | 95.0 ps (0.0855 UI) | 2.47 (of 115.4 ps) | 14.9 % |
| head/…/model-fast | committed (HEAD b397ec9) | 0 | 113.50 / 1,694 / 79.35 | +26.6 dB | 195.2 ps (0.1756 UI) | 6.36 (of 92.0 ps) | 45.5 % |

The tt and fast runs were made in build/m1/head, a copy of HEAD's tree with this change's Python, since the tree's
xschem/bias.sch is already the new cell. At tt and fast the bench printed no jitter_ps, and signoff read the jitter
and jitter_stretch rows as "not measured: no line 'jitter_ps = number'". Those rows then fail. At tt the lane's
815.5 ps and its 14.9 % clipped readings are V19's 815 ps and 15 %; at fast, 1,694 ps and 45.5 % against V19's
1,694 ps and 46 %. At slow on the committed cells the linear figure stands
(48.7 ps, against the 15 ps row). The window is defined as
4τ. With 3.5τ, where the first reading saturates, the slow ratio would be 0.89.
