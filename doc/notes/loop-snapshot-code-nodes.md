# Loop bench: the DCO's snapshot held the fine DAC's bit inverters at the snapshot's code

*The cells this note describes are the rebuilt bias and DCO of commits 40a1ddf to 5cb7156, measured there in design runs on that change's benches; they landed with commit 78420f2 on the present loop and settle benches (doc/notes/dco-bias-rebuild.md).*

**Seen.** On the rebuilt DCO (schematic), the loop bench's pilot at slow read the DCO drifting -675 ppm a reference
cycle, and +1,171 ppm a cycle when started from the operating point with no snapshot (build/d/loop-slow and
build/d/loop-nosnap-slow, `signoff sim signoff/pll.toml loop --corner slow`); at fast the pilot's operating point
failed ("timestep too small") and, at trap's default tolerances, took 9.6 min of CPU through gmin stepping
(build/d/optest). A DCO deck started from the snapshot (3 us at band 0, fine 141) and run at fine 132 drifted from
899.97 to 897.57 MHz over 300 ns, VBD falling 1.9 mV with it (build/d/drift/drift.sp, plain ngspice, Gear).

**Cause.** The snapshot (every node of the DCO and the bias at the end of the settling run, given to the later
decks by .ic) skipped the old DAC's unit drains but held the new DAC's bit inverters' outputs fb0..fb7 at the
snapshot code's levels. At another code each such inverter fights its own input through the operating point, and its
release at t = 0 swings the switch gates it drives, which kicks VBD; VBD's diode then restores it over about 70 ns.

**Fix.** SNAPSHOT_SKIP leaves out the DAC's nodes that follow the code (d0..d7 and fb0..fb7). The same deck from the
same snapshot without them reads 897.48 MHz in its first 20 ns window and 897.54 MHz at 300 ns (+68 ppm in all, under
5 ppm a 20 ns window after the first 40 ns; build/d/drift/drift2.sp). The DCO itself settles within about 40 ns
of a code change.
