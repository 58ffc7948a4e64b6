# model bench: the DCO's shared devices were counted through N1 three times (design review V26)

**Seen.** The model bench took the ring's noise as N1's short-circuit noise current at 12 bias points of the
cycle, with VBN and VBP held and VSN and VDP free, times n_nodes = 3, weighted by the ISF. Design review V26 then
measured, at fast (band 1, fine 140), a `.noise` of the starving current into a held VSN times df/dI =
224.8 kHz/µA: −98.7 dBc/Hz at 1 MHz from the fine DAC's path, −111.3 from the starving array and −115.3 from the
bias line. The bench's ring figure at fast, −98.9 dBc/Hz, was below the DAC path alone.

**Cause.** The starving array XMN0 with its degeneration XRS0, the PMOS tail XMP0 and the DAC (its reference
chain XMR1, XMP1, XMP2, XMD0 and its units) feed VSN and VDP, which all three stages share. Their noise is one
current, common to the stages, so it reaches the frequency once and coherently: as df/dI times the current, with
df/dI the ISF's DC value summed over the stages. Through N1 with VSN free, only the part that N1's stage takes
from VSN was seen. That part was then counted three times as if the three nodes were independent. So the shared
noise was read too low, and the part that was read was counted three times.

**Fix (maaedgepredictclock/blocks.py, model.py, modelbench.py).** The DCO's noise is split into four paths in
blocks.json's noise.dco_side. Each path comes from its own `.noise`, and each device is counted once.

- ring_inv: N1's own devices. This is the old deck with VSN and VDP held too, at their transient values at each
  bias point. The result is taken three times, incoherently, through the ISF.
- starve and dac: one `.noise` with VBN and VBP held. N1..N3 are held at one bias point, and VSN and VDP at their
  means over the cycle. The output is df/dI_VSN·i(VSN) + df/dI_VDP·i(VDP). Both df/dI are measured on the
  held-bias deck by ±20 µA of DC into each rail. ngspice's per-device noise vectors (`noise ... 1`, the noise1
  plot) split the output by instance path.
- bias: the existing bias_noise, now with VSN and VDP held as well.

A second `.noise`, of the whole DCO with its bias cell live, is read and grouped the same way, and checks the
shared paths.

**Check (design run build/B-model-fast, schematic blocks, the drawn DTC extracted).** The fast corner, band 1 and
fine 151, gives these L(1 MHz) values at the ring's measured 912.1 MHz:

| path | L(1 MHz) |
|---|---|
| ring_inv | −100.43 dBc/Hz (thermal −104.62, flicker −102.52) |
| starve | −111.42 dBc/Hz |
| dac | −98.21 dBc/Hz |
| bias | −119.62 dBc/Hz |
| DCO, the four paths summed | −96.03 dBc/Hz |

The old single figure was −98.9 dBc/Hz. The DAC and array paths are V26's (−98.7 and −111.3 at code 140). The
ring inverters, however, read −100.4 dBc/Hz, not V26's −123: V26 took them from gate-offset sensitivities, and
this path takes their drain current noise at N1 through the ISF, as the bench always has. The two estimates are
not reconciled here. df/dI_VSN reads −221.7 kHz/µA and df/dI_VDP +0.8 kHz/µA. starve + dac +
bias, measured apart, agree with the whole deck within 0.09 dB from 10 kHz to 25 MHz (−0.05 dB at 1 MHz). Path by
path they agree less well:
- starve reads 1.3 dB below its group in the whole deck at 1 MHz (2.9 dB at 10 kHz). A likely cause, not
  checked: with VBN held ideally, XMN0's gate stays at AC ground and XRS0 degenerates its channel noise in full;
  with VBN live, the gate partly follows the source.
- bias reads 11.8 dB above its group at 1 MHz, from a flat floor of about 2 Hz²/Hz above 300 kHz. A copy of
  the fast run's bias deck with per-device vectors (build/B-dev/bn, one run of about 1 s) traced that floor. It is
  the starving array's own noise reaching VBN through XMN0's gate capacitance: at 1 MHz XMN0 gives 72 % of it and
  XRS0 18 %, and the bias cell's devices under 7 %. At 10 kHz the floor is gone, and the bias cell gives over 90 %
  (RN's stand-in 48 %). So the bias path counts part of the array's noise a second time: by the model's shaping at
  fast, 0.57 ps (in RSS) of its 1.17 ps, where the bias cell's devices alone give 1.03 ps. That is 0.015 ps of the
  10.96 ps total.

Neither deck apart gives XMN0's gate its real impedance; the whole deck does. There the array reads 1.3 dB
above its own deck, and the three groups' sum agrees with the sum apart. Not built: the bias path taken from the
bias cell's own devices (xbias.*) by per-device vectors, as the shared paths are.

**Left out, and why.** The ring's own devices also send their noise into VSN and VDP, their second terminals. In
the whole deck, at its one held bias point, this is 19 % of the output at 1 MHz at fast, 45 % at tt and 62 % at
slow (mostly xdco.xring.xmn1, whose drain is the held N2). Read through df/dI_VSN in the tail deck, that is
−104.2 / −101.3 / −101.0 dBc/Hz at fast / tt / slow. It is left out, because the split counts these devices per
node. That is not their whole effect, though. The same current leaves the node and enters VSN, so the two effects
are coherent and of opposite sign. df/dI into N1, from the ISF's mean isf_dc/(2π·q_max), is −105.7 / −109.3 /
−74.7 kHz/µA at fast / tt / slow, against df/dI_VSN −221.7 / −219.2 / −167.2 kHz/µA.

For a current drawn from the node into VSN, that gives −116 / −110 / −93 kHz/µA in all, against +106 / +109 /
+75 kHz/µA from the node alone. As a DC estimate, then, the whole effect is about as large as the node's (within
2 dB), but of the other sign. The estimate does not weight the device's noise by the phases at which it conducts.
A split that weights each ring device by Γ_node − Γ_VSN (an ISF of VSN from its own kicks) would count it whole.
This is not built.

The DAC's RG1 and RG2 (kit xhigh_po, noiseless in `.noise`) reach only the switched-off units' drains, not VSN, so
no 4kTR is added for them. The shared paths' noise near the harmonics of f_osc, which the ISF's rms would fold
down, is not counted either.

**Corners (runs/dco-noise-paths.txt).** The table below gives the jitter by path at 900 MHz, loop gain 0.70,
10 kHz to 25 MHz, in ps.

| path | tt | slow | fast |
|---|---|---|---|
| ring_inv | 7.16 | 6.67 | 6.91 |
| starve | 1.53 | 1.19 | 1.47 |
| dac | 5.17 | 3.81 | 7.13 |
| bias | 1.02 | 0.59 | 1.18 |
| the DCO (RSS) | 9.02 | 7.79 | 10.10 |
| jitter_ps | 10.29 | 8.37 | 10.96 |

Before this change, the ring and the bias line read 6.78 / 5.33 / 7.61 ps together, and jitter_ps was 8.38 /
6.14 / 8.71 ps (clean-clone CI of commit 483d890).
