# The closed-loop decks' operating point on the redrawn DTC

**Seen.** With the drawn DTC in every bench and the code latch redrawn (decode before the latch, kit dlxtp_1 /
dlxbp_1 latches, LE from a dfrtp_4), every closed-loop deck stopped at its operating point: loop_open at tt and
loop at fast in their pilot, settle_open at tt and settle at slow in their main run, each with "singular matrix"
warnings at the DTC's nets and device bodies (xpll.xdtc.en3, m.xpll.xdtc.x787...#body) and "Timestep too small;
initial timepoint". The same decks on the redrawn DTC's schematic failed the same way at tt and fast (design runs
of 2026-12-22 11:47 to 12:25 UTC on the helper branch of the loop bench, build/C-*-drawn-failed.txt, not kept).

**Cause.** The loop decks went straight to ngspice's transient operating point (`noopiter gminsteps=0
srcsteps=0`), which had served the first latch (doc/notes/loop-op-ic-cost.md). It does not find the new latch's
state; the DTC's own calibration deck, with the default gmin stepping, did.

**Fix.** The loop decks keep plain Newton and source stepping off but let gmin stepping run first
(`noopiter srcsteps=0`; the transient operating point stays ngspice's last resort). On copies of the three failed
decks, each cut to `.tran 5p 10p` (plain ngspice, /tmp, not kept): loop_open's pilot at tt converged by true gmin
stepping in 50.7 s of CPU (the default options took 51.3 s the same way), the loop pilot at fast by true gmin
stepping in 21.0 s, the settling run at tt by dynamic gmin stepping in 8.2 s, none with a singular-matrix warning.
The whole benches on this setting first ran in CI.
