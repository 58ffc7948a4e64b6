# dco: at fast the supply-ramp run is 64 % of the bench's 908 s

**Seen.** benches/dco.sp costs about 910 s of CPU at fast against 300 s. At tt and slow it costs 213 and 222 s.
A profile copy at fast was the bench's deck with CPU marks after each transient. Its figures matched the bench's
to the digit. It spent 908 s (runs/dco-cpu-fast.txt):
- 271 s on the 66 sweep runs;
- 51 s on the band step;
- 582 s on the supply-ramp run.

**Cause.** At fast the ring starts at about 6.5 us. It then runs until VBP passes 0.6 V at 9.06 us, and for the
0.3 us after that. With BYP high, VBP slews at about 0.13 V/us: 5.8 uA into about 50 pF. Over that time, trap at
reltol 1e-2 under a 2 ns ceiling takes 25.7 Newton iterations a point, 432,173 in all. The same run takes 5.3 a
point at tt and 4.7 at slow, about 31,700 iterations and 41 to 47 s. Late in the run CKV overshoots the rails
by up to 0.24 V.

**Tried, none taken** (ramp-only copies, runs/dco-cpu-fast.txt):
- KLU: the same iterations, and 6 % slower side by side on the sweep.
- reltol 1e-3, trtol = 1, and ceilings of 0.1 to 1 ns: the ring's phase at fast still takes 310,000 to 430,000
  iterations. Those that cut iterations at fast cost 2 to 4 times more at tt and slow.

**Not fixed.** The ramp run stays: the plan's section 7 names a supply-ramp start for the dco bench, though the
bias start-up fault now reads the bias alone's row. The lever left is the bias cell's VBP slew while BYP is high,
as in doc/notes/dco-ramp-start-vbp.md. The fast corner's Newton count while the ring runs under a half-on header
is not explained.
