# dco: the rebuilt ring's flicker corner is 1.85 MHz, not <= 100 kHz (V14 not met)

*The cells this note describes are the rebuilt bias and DCO of commits 40a1ddf to 5cb7156, measured there in design runs on that change's benches; they landed with commit 78420f2 on the present loop and settle benches (doc/notes/dco-bias-rebuild.md).*

**Bench that missed.** `signoff sim signoff/pll.toml model --corner tt` on the rebuilt cells (schematic; the new
bias cell behind a 5-port wrapper with BYP low, build/priv/bias_model5.spice, because blocks.py still instances
the 5-port bias): L(1 MHz) of the ring -99.77 dBc/Hz, of which thermal -104.31 and flicker -101.65 dBc/Hz at
1 MHz, so the flicker corner is 1 MHz x 10^(2.66/10) = 1.85 MHz; jitter_ring_ps 7.03, jitter_bias_ps 0.75,
df/dVBN 3.00 GHz/V (build/signoff/pll.sim.model/spec/model/tt, blocks.json; run of 13:21 to 13:26 UTC).

**Cause (from .noise at the model's 12 bias points, build/d/nz/nz3.sp, point 8: N1 0.363, N2 1.182,
N3 1.859 V).** The 1/f current noise into N1 is the ring's own L = 0.3 um inverters (MN2 5.6e-10 A^2/Hz at 10 kHz
of 5.7e-10 total), then the fine DAC's VBD diode MD0 (9.0e-11): the degenerated starving array no longer shows
among the top sources. The 4x current lowered the thermal part as planned (-104.3 dBc/Hz), but the inverters'
flicker scales with their current over their area, so widening them with the current does not lower it, and the
waveform's ISF has a large DC part (isf_dc -0.99 against isf_rms 1.66), which upconverts it. The DAC's diode
(12 units of 16/2 in moderate inversion, gm/I about 16/V) adds a flicker that is common to all on-units.

**Fix (not done in this session).** Longer ring devices (2x Lmin is the top the slow corner's 952 MHz allows; a
longer L needs the bank's off capacitance cut to keep f_high >= 900 at slow), a rise/fall balance that brings
isf_dc towards 0 (PMOS/NMOS ratio, or starving both rails), and a larger VBD diode (more reference current) or a
lower DAC share.
