# dco: a band step does not settle to 20 ppm in 50 ns (the bank settles; VBN does not)

*The cells this note describes are the rebuilt bias and DCO of commits 40a1ddf to 5cb7156, measured there in design runs on that change's benches; they landed with commit 78420f2 on the present loop and settle benches (doc/notes/dco-bias-rebuild.md).*

**Bench that missed.** The band-step run of benches/dco.sp (band 15 -> 16 at fine 128, the frequency over 16
rises from each 10 ns after the step against the window at 150 ns). With the private bias copy: drift 166 ppm
(tt), 105 (slow), 270 (fast) from 50 ns on, settled (20 ppm) only at 130 to 150 ns (build/d/b2_*); with the
rebuilt bias cell (RN 2 MOhm): 518 ppm at tt (build/d/f1_tt).

**Cause.** Split by holding one node at a time (build/d/st3_tt, st4_tt, st5_tt, plain ngspice, schematic, tt):
- VBN held by a source: the frequency is within +-10 ppm of its end value from 60 ns on, 40 ppm at 50 ns. So the
  bank itself (plates, ties, vmid) settles with a time constant of about 10 ns.
- vmid held by a source: no better (447 ppm), so the divider node's 105 mV dip, which recovers over 11 us, is not
  the cause.
- 40 pF added on VBN: 163 ppm against 233, so the drift comes through VBN.
VBN moves by tens of uV after the step (window means 0.808457 to 0.808488 V from 70 to 160 ns with the 40 pF) and
df/dVBN is about 1.9 GHz/V at 477 MHz, so 5 uV is already 20 ppm. The starving array's 22,400 um^2 of gate
puts about 124 pF from VBN to its source net: VBN is bootstrapped by vsa and sees the VSN step through the
array's Cgd, and is held only through the bias filter's resistor.

**Fix (not done).** A DCO-side hold of VBN that does not add noise (a large MOS capacitor at the DCO from VBN to
VSS, 40 pF was not enough), or a smaller array gate: the array's area follows from the bias diode's 400 um^2 at
50 uA (0.125 uA/um^2), so a denser unit needs more diode current. The figures are printed by the bench as
bandstep_drift_ppm and bandstep_settle_ns.
