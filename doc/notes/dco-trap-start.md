# A DCO deck started by `.ic` stops at once under trap

**Failure.** With every DCO deck on trap (one integration method, design review V24), the loop bench's coarse band
sweep at slow stopped on its band-24 case at 0.28 ps: "Timestep too small ... trouble with node
xdco.xbank.bb3", so the bench gave no figure (design run build/L1-slow, 2026-12-21; the settle bench at slow the
same, build/S1-slow). Under Gear the same deck ran (372.70 MHz).

**Cause.** The ring was started by `.ic` (its first node low, its rails at their running values). ngspice holds
those nodes through the operating point and lets them go at t = 0, so the transient begins from a state that is
no DC solution of the deck. Trap's first steps then fail to converge where Gear's damping carried them. Tried on
copies of the coarse deck cut to that case (slow, one ngspice each):

| start | result |
|---|---|
| `.ic` as built (KLU) | timestep too small at 0.28 ps |
| the same without KLU; with xmu 0.49; with a 1 ps first step | the same at 0.23 to 0.76 ps |
| `.ic` of the rails alone, or of the first node alone | the same |
| the holds as B-sources released at once (`time > 0 ? 0 : ...`) | the same |
| no `.ic` (the metastable operating point) | ran, 425.07 MHz (the rails' jump then kicks VBN: doc/notes/dco-vbn-start-kick.md) |
| B-source holds (1e3 S) let go linearly over 200 ps | ran, 372.586 MHz |
| the same over 50 ps | ran, 372.587 MHz |
| Gear with `.ic` | ran, 372.699 MHz |

**Fix.** loopbench.start_hold: every DCO deck (the ring's start of kick_setup, and the snapshot of settle_dco that
the near codes start from) holds its start by B-sources that let go linearly over START_FADE = 50 ps. The
operating point is then a DC solution of the deck with its holds, and the release is continuous. The loop decks'
snapshot hold (hold_at_op, released at once) is unchanged: it ran under trap at every corner in CI.
