# ref_buf: the FREF_P width spread over the corners

Bench `benches/ref_buf_tb.sp` (signoff sim, design mode, schematic with estimated wire loads), limit
4 to 8.5 ns at every corner, target 6 ns at tt. The width is an RC (R1, C1) and a detector (MD1).

## 1. Mid-rail detector: 0.7 % left at the slow corner
- Failure: R1 = res_xhigh_po_0p35 L = 10.1, C1 = MIM 7 x 7, detector p 1.5/n 0.42 at L = 0.5:
  6.00 ns tt, 8.44 ns slow, 4.29 ns fast (ratio 1.97 against the window's 2.125).
- Cause: the kit's R and C move together at the corners: a probe deck measured R1 +15 % / -15 % and
  C1 +14 % / -13 % (slow / fast), so RC alone spans 1.79. The detector's low gain on the 0.1 V/ns
  ramp added 0.5 ns more at slow (the width ran 0.64 ns past the X crossing of VDD/2 at slow,
  0.06 ns at fast). Positive feedback alone (MFB, shorting R1 once the detector trips) left it at
  8.38 / 4.29 ns.
- Fix: an n-strong detector (MD1N 2/0.5, MD1P 0.42/2) that trips near the n threshold, which falls
  when hot; the slow corner is hot, so it offsets the high R and C. With xhigh_po L = 12:
  5.98 / 7.59 / 4.50 ns.
- Also met on the way: with MD1P at 0.42/1 the detector tripped at 0.72 V, not near Vthn, and with
  R1 at L = 20 the pulse at tt was ended by the reference's fall at 9 ns, not by the RC. Fixed by
  MD1P L = 2 and a shorter R1.

## 2. xhigh_po: over 8.5 ns at ss, -40 C
- Failure: the same cell run off the signoff corners (`--at temp=-40` at slow, `--at temp=125` at
  fast): 8.80 ns at ss 1.71 V -40 C, 4.02 ns at ff 1.89 V 125 C.
- Cause: res_xhigh_po's tc1 is -1.47e-3/K (R about 25 % higher at -40 C than at 125 C), the same sign as
  the detector's shift, so cold ss and hot ff fall outside though the three corners pass.
- Fix: R1 = res_high_po_0p35 L = 43 (tc1 -4.3e-4/K, ~39 kohm) with C1 = MIM 10 x 10 (~208 fF):
  5.75 ns tt, 7.41 ns slow, 4.36 ns fast, 7.99 ns at ss -40 C, 4.19 ns at ff 125 C. Power rose from
  0.040 to 0.055 mW at tt (budget 0.2 mW).

## Not done
No mismatch run; the least margin is 4.6 % (ff, 125 C, off the signoff corners) and 12 % on them.
The in-band noise (budget 0.4 ps rms) is not estimated yet.
