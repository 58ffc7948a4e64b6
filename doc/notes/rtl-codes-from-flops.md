# rtl: the codes that face the analog, each from a flop (the logic's timing rework, V32)

**Before.** pll_ctrl decoded band, fine and dtc_code after their flops with muxes on the state (`st_q`): band from
the test register in RESET, from the band search in BAND_SEARCH, else band_q; fine from the test register, the
sequence's codes or the Sigma-Delta; D from DTC_CAL, 0 or the prediction. CLKOUT was `(test_en ? (clkout_en_q |
test_oen) : locked) & ~ref_lost`. The codes arrived 3.3 to 11 ns after CLK_REF at ss in the stock flow (V32).

**Now.** Each code is a flop's output:

- fine: the Sigma-Delta's flop; dtc_code: phase_acc's stage-1 flop; band: a flop in pll_ctrl.
- When the state after the rise is ACQUIRE or TRACK (run_next), each takes the loop's next value (the
  Sigma-Delta's code, the prediction, the band in use), so the loop's timing and its latency of 3 are those of the
  first loop.
- In any other state each takes the value that the old decoding gave in the cycle before the rise: the band
  search, SELECT, DTC_CAL and the parked codes reach the DCO and the DTC one cycle after the sequencer sets them
  (a band or fine change of the band search settles 15 cycles where it settled 16; DTC_CAL's alternation and ramp
  are shifted by one cycle against its counting, which swaps A and B and leaves |A − B|).
- CLKOUT: a flop that takes, in the test mode, TRACK after the rise or TEST_OEN (as before), and otherwise LOCKED
  while TRACK stays after the rise and REF_LOST's synchroniser is clear; it then rises one cycle after LOCKED
  and falls with it (tb_pll_top checks CLKOUT = LOCKED and LOCKED of the cycle before). REF_LOST's asynchronous
  gate stays, as one AND gate after the flop: a stopped reference stops CLK_REF, so it must act without a rise
  (R14).
- bias_byp was already a flop.

**The reset and the test mode.** The flops reset to the parked codes (band 16, fine 128, D = 0, CLKOUT off). These
are also the values of pll_top's test register after a reset (TEST_EN 0, BAND 16, FINE 128), so on the chip the
codes in the reset are those of the logic before. With the test register on, RESET's first rise (after the reset)
takes its band and fine, as before at that rise.

pll_cosim differs: the loop benches hold the test register's words across the reset (they start in the test mode
from the reset, maaedgepredictclock/loopbench.py), and the logic before showed band and fine at those words from the
first instant of the reset on, so that the DCO ran at them from the operating point on. The wrapper therefore shows
band, fine and CLKOUT as the test register sets them until the first CLK_REF rise after the reset, from which
pll_ctrl's flops hold the same values (tb_pll_hold checks the wrapper against pll_ctrl bit for bit from that rise
on, and the test register's band and fine in the reset). This is simulation glue only; pll_top has no such path.

**Tried and dropped.** Flops that load the test register's values in the reset asynchronously (`if (!rst_n) band_o
<= test_en ? test_band : BAND_RST`): Yosys makes them $aldff cells, which dfflibmap does not map to the kit's
cells (the netlist kept them as behavioural regs and OpenROAD's reader stopped on them). Verilator also makes no
edge of a reset that is low from time zero, so the wrapper's view would have been needed anyway.
