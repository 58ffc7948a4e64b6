# dco: the supply-ramp run did not start on the new bias within 3 us or 7 us

*The cells this note describes are the rebuilt bias and DCO of commits 40a1ddf to 5cb7156, measured there in design runs on that change's benches; they landed with commit 78420f2 on the present loop and settle benches (doc/notes/dco-bias-rebuild.md).*

**Bench that missed.** benches/dco.sp's ramp run (band 31, fine 0, BYP high) with the rebuilt bias cell:
ramp_started = 0 with a 3 us and then a 7 us window at tt and slow (build/d/f1_tt, f2_tt, f3_tt and
build/signoff/pll.sim.dco/spec/dco/slow of 13:35 and 13:37 UTC), so the rows read 99999 / 0 / 0. With the
private bias copy (480 k filters, 5 pF) it started at 1.86 us (tt) and 2.04 us (slow) (build/d/b2_*).

**Cause.** Not the ring: at 5.7 us (tt) VBN is already 0.78 V but VBP is still at 1.32 V, so the header is nearly off
and VDP sits at 0.81 V (build/d/r2_tt, ramp-only deck). VBP is pulled down by the 5.8 uA VBP diode into about
50 pF (20 pF MIM, its MOS capacitor, the header's gate), about 0.1 V/us; the bias cell reaches its final values in
20 to 28 us with BYP high. A slowly rising bias also gives the simulated ring no kick
(it sits at its DC point), so the ramp run now adds 10 fC into N1 every 0.5 us from 1.5 us (IKICK, zero elsewhere).

**Fix.** The ramp run is 20 us long (window 19.8 to 20 us) at reltol 1e-2 (only the start is judged). A faster VBP
start in the bias cell (a larger pull-down while BYP is high) would let the window shrink back; that is the bias
cell's, noted for the bias cell.

**Second failure: the 20 us window's CPU.** At fast the ring runs from about 7 us to the window's end at 1 GHz
class speeds with the bias still slewing, and the bench's ramp run alone took over 20 min of CPU there (build/d/dco-fast,
stopped; a plain-deck copy reached 9.05 us in 6.5 min, build/d/ramp). Gear at reltol 1e-3 with 2 ns steps was
no faster to 9 us (5.9 min) and, in the bench, left the ring at slow and tt still at VDD 0.3 us after the bias was
up (build/d/dco-slow, dco-tt: ramp_started 0), because its damping at these steps holds back the ring's start.
**Fix.** The ramp run keeps trap at reltol 1e-2 and stops once the bias is up (`stop when` VBP falls below 0.6 V,
the header on), then goes on for 0.3 us and judges the start over the last 0.2 us; a bias that never starts (the
start-up fault) runs the whole 30 us with the ring still, which is cheap.
