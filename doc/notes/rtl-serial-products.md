# rtl: the event products made serial moved the logic bench's DTC_CAL, and two records read a cycle short

**Change.** The logic's timing rework, part 2 (design review V34): SELECT's and the hop's OTW_0 product, the hop's recorded-frequency
product (with its ×21845), the divider's gm_df·T16 and cal_sum·49152 set-ups now run on kr_divider's one adder as a
shift-add multiplier (a multiplier bit a cycle, the multiplicand in den_q, the accumulator in rem_q, the multiplier
shifted out of num_q); the band records lost their reset; dtc_cal shares one accumulator adder between A and B.
Design runs of the logic bench (`python3 -m maaedgepredictclock.logicbench`, cases cold_start_* and
fcw_write_locked, model plant, RTL in Icarus) against the same bench on commit 68ab2a2's rtl/ (`--rtl`).

**Miss 1.** The first cut read band 9's records at tt as N_lo 2922 and N_hi 3321 where the unchanged logic reads
2933 and 3334 from the same counts (255 of 256 cycles), so OTW_0 came out 2395 against 2302 and ACQUIRE took 333
cycles against 67. After that fix, DTC_CAL's sums still came out 50381 / 9551 against 50391 / 9541 (K̂_R 1012.79
against 1014.05 at tt).

**Cause 1.** The bench sets R_V and raises CLK_REF in the same time step. In Icarus a flop's process that reads a
value two continuous assignments away from R_V (the records' own write process on acc_d = acc_q + (cnt − cnt_q);
dtc_cal's shared sum on e = cnt − cnt_q) ran before that value had followed the new R_V; the unchanged code reads
only one assignment away, in the process that also holds its other flops, and reads the new value.

**Fix 1.** The records are written the cycle after a count's last, from the count's register (acc_q, with its band
and side in three small registers); dtc_cal's shared adder and its final A + B and |A − B| are functions called in
the process on e. Both now read as before: identical bench inputs up to ACQUIRE, and the same K̂_R and OTW_0 at its
entry in all three cold starts and in fcw_write_locked (tt 1014.05 / 2302, slow 810.61 / 1623, fast 1271.32 / 2100).

**Miss 2.** With OTW_0 on the multiplier (15 cycles), SELECT took 55 cycles where it took 40, DTC_CAL began 15 cycles
later, and cold_start_fast's K̂_R left DTC_CAL 6.2 % low (1182.76 against 1260.72); at LOCKED it was −3.06 %, over
the case's 3 % (K̂ −3.98 %). The arithmetic was exact (the sums were another run's).

**Cause 2.** DTC_CAL's estimate depends on the free DCO's phase when its count starts (doc/notes/rtl-dtc-cal-sweep.md);
15 more cycles at fine 128 in SELECT moved that phase at fast by enough to land the run 6 % off, where the
unchanged timing lands it +0.8 % off. The estimator's spread is not changed here.

**Fix 2.** G_b's division starts at the dividend's bit 21 (786432 < 2^20, so its top quotient bits are zero): 22
steps, and SELECT's G_b and OTW_0 together take the 40 cycles they took before. DTC_CAL then starts at the same
cycle (19,536 in the cold starts) and reads the same sums. K̂_R's division still takes 17 more cycles for its
product (ACQUIRE at 23,782 against 23,765); every case of the logic bench passes (build/S-logic-all).

**Cycles now** (start to the result's use, tb_kr_divider and tb_sequencer count them): SELECT's P_GB0 + P_GB +
P_OTW0 + P_OTW 1 + 23 + 1 + 15 = 40 (1 + 38 + 1 before); DTC_CAL's P_KR 55 (38); a hop's H_F to H_PRE 1 + 46 + 1 + 46 + 1
+ 23 + 1 + 15 = 134 (41), H_F waiting first for a K^ division still running; H_GM 92 (75); K^ 75 as before.

**Not done.** The records as N_lo and an 11-bit span (doc/notes/rtl-cell-count.md): band_search 2,806 cells and
36,112 µm² against 2,887 and 37,690 (a Yosys run on a copy, build/S-span); the span would saturate above 2,047
counts (the widest at S1's extremes is 822, cold), for 1,578 µm² and no cells; not taken.
