# rtl: the hold and latency benches missed faults in their first form

- **tb_pll_hold did not see an integrator left running.** The first bench gave the held loop a random TDC reading
  of mean n = 4 for all 400 held cycles. A mutant whose hold forced OTW but let S integrate still passed: the sum
  of a zero-mean phase over 400 cycles moved the first OTW after the release by less than the 0.2 LSB tolerance.
  Fix: the last 200 held cycles read a steady n = 7 (n = 1 in the second copy), so a running integrator is
  0.9 LSB off at the release. Mutants run by hand in a scratch copy (hold off, Sigma-Delta preloaded by the hold,
  integrator not cleared, OTW_0 not reloaded, the bit on in_w2[30], LOOP_LATENCY = 2, one more register before
  fine) each fail the bench they concern.
- **At G_b = 118 a TDC step does not reach the fine code at once.** A step of two or three TDC levels moves
  OTW by under one fine LSB (5/64 * 0.07 UI * 118 = 0.65 LSB), and the Sigma-Delta may pass it on a cycle later,
  so "the rise at which fine first changes" would read 3 or 4 by the accumulator's state. That is why
  tb_pll_ctrl's old latency case checked OTW only. Fix: tb_loop_latency sets G_b = 255.9 LSB/UI in all three
  copies, so the step's first OTW change is over one LSB and fine must differ at the same rise as OTW.
