# dco bench: 4 min of CPU at the fast corner, over its 3 min budget

**Bench that missed.** `benches/dco.sp` at fast (schematic): 4 min 8 s of CPU (tt 2 min, slow 2 min).

**Cause.** The supply-ramp start ran to 10 us; the ring starts near 5 to 6 us (the bias filters must charge
first), and at fast its band 31 runs at 400 MHz, so about 4 us of oscillation cost most of the run. The sweep
runs also measured 4 periods after 3 to 4 settling periods in a window of 13 periods.

**Fix.** The ramp run ends at 6.8 us (the check window is its last 0.2 us, after the start at every corner), and
the sweep windows are 9 periods plus 1 ns. Fast then took 142 s of CPU; a later run of the same deck took
193 s with the machine at a load of about 7 (other simulations), so fast stays at the edge of the budget. Open.
