# dco: the bench's CPU went over 3 min at the rebuilt cells

*The cells this note describes are the rebuilt bias and DCO of commits 40a1ddf to 5cb7156, measured there in design runs on that change's benches; they landed with commit 78420f2 on the present loop and settle benches (doc/notes/dco-bias-rebuild.md).*

**Bench that missed.** benches/dco.sp on the rebuilt cells: 290 s (slow) and 321 s (tt) of CPU with 4-period
sweep runs, a 1/100-period band step and a 3 us ramp (build/d/b2_*, /usr/bin/time, one thread, three runs side
by side beside other design runs), against 71 s for the first cut.

**Cause.** Each Newton iteration costs about 0.63 ms against about 0.3 ms (build/d/dbg2_tt, rusage: 5,456
iterations, 3.46 s of device load for 30 ns): the bank's bit inverters and plate ties, the DAC's bit inverters, dump
switches and follower add about 80 devices to the deck's 180 or so. The band step adds 190 ns at 1/50 of a period,
and the new bias needs a 20 us ramp run (doc/notes/dco-ramp-start-vbp.md), most of it with the ring running.

**Fix so far.** Sweep runs measure rises 2 to 4 (two periods, 5.75 periods long), the band step at 1/50 of a
period, the ramp run at reltol 1e-2 with a 2 ns ceiling: 288 s at tt (build/d/f4_tt) with the 20 us ramp. Still
over 3 min; the ramp run is the lever left (a faster VBP start in the bias cell would let it end near 10 us).
