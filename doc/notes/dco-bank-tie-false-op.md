# dco: xhigh_po plate ties gave false operating points (bands that did not oscillate)

*The cells this note describes are the rebuilt bias and DCO of commits 40a1ddf to 5cb7156, measured there in design runs on that change's benches; they landed with commit 78420f2 on the present loop and settle benches (doc/notes/dco-bias-rebuild.md).*

**Bench that missed.** The first full dco bench on the rebuilt cells (build/d/b1_tt, the bench deck on the
schematic netlists with a private bias copy) printed f = 0 for bands 4, 5, 11, 14 to 17, 19 and 20 at tt and for
8 bands at slow, and non-monotonic bands (29, 30, 31 equal at 365.78 MHz).

**Cause.** Each off plate of the bank is tied to the divider node vmid through a small switch and a tie resistor.
The first ties were res_xhigh_po, whose body is a behavioural resistance that grows with |V| (its `bp2`, `bq2`
law). With the .ic on the ring's rails, Newton settled on false solutions: in the failing runs the initial
transient solution had vmid at 15.7 to 22.9 V (or -0.86 V) and a tie's mid node at 990 V, and the ring started
from there. A plain op of the same deck (build/d/dbg_tt) read vmid = 1.0001 V, so only the bench's sequence of
.ic starts met it.

**Fix.** Ties of res_high_po (linear body), 0.35 x 55 um (about 50 k) a bank LSB, W scaled by 2^k: vmid read
1.00005 to 1.00011 V in every run of the same sequence (build/d/s12_tt), and no band failed in the next full
runs (build/d/b2_*).
