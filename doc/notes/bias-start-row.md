# bias: the start-up fault reran the dco bench, and the ramp bench's 90 % measure could void its run

**Seen.** The bias start-up fault (MS3's drain on vn) was aimed at dco_high. That row needs the dco bench, up to
15 min of CPU a corner, so the fault reran that bench at every corner. The bench's supply-ramp start was what
caught the fault. The bias alone's ramp bench (benches/bias_startup.sp, about 4 s a corner) had no row.

A known-answer case, run while that row was being written, found a flaw in the bench's 90 % time: a `meas ...
when v(vbn)=0.9*final cross=1` line. With VBN coming down from above its final value, the measure failed and
ngspice printed an error. signoff voids such a run, so the row would get no value: neither a pass nor a fail.

**Cause.** The fault was aimed at the row that first caught it, not at the shortest row that could catch it. The
90 % measure assumed that VBN rises through 90 % of its final value. A bias that starts does so from a ramp, but a
fault or a garbled input need not.

**Fix.**
- The ramp bench prints t_vbn_1pct_us: the last 20 ns point with VBN outside 1 % of its final value. A bias that
  has not started by 60 us prints 60: that is a supply current under 30 uA, VBN moving by 1 % over 59 to 60 us, or
  VBN under 0.2 V. The new row bias_start_vbn is at most 25 us at every corner.
- t_start_us is now taken from the vector: the first 20 ns point at 90 % or above. The three measures left
  (two averages and a find, over the run's own span) cannot fail on any waveform.
- The fault fails bias_start_vbn.

**Check** (runs/fault-bias-start.txt, schematic):
- As built: 15.59 / 18.81 / 13.23 us at tt / slow / fast. At the temperature and supply ends: 13.23 to 18.81 us.
- With the step halved, the figures move by at most 0.015 us.
- Patched copy: 60 us at every corner and at both temperature ends.
- Nine known-answer cases pass: a factor of 2 in the time constant, either sign of approach, a swapped sign of VBN,
  no start, no current, a ramp that never settles, and a late glitch.
