# dco: band sweep read 60 % high from a start-up kick on VBN

**Bench that missed.** First `benches/dco.sp` sweep at tt (schematic), starving array of 2125 units of 0.84/1 um
in weak inversion: band 0 read 860 MHz, but a 30 ns run printing VBN showed it jump from 0.561 V (DC operating
point) to 0.597 V within 2 ns of the ring starting and stay there; the settled oscillator ran at 530 MHz.

**Cause.** Each sweep run starts from the DC operating point, where the ring sits at its trip point and VSN is
near 0 V. When the ring starts, VSN rises to about 0.35 V and the starving array goes from triode to saturation;
the change of its gate charge (17 pF of gate area) lands on VBN, whose RC filter holds it for its 4 us time
constant. In weak inversion 36 mV of VBN is a factor of 2.5 in current. A real DCO sees this only once, at
start-up, long before the band search; the bench saw it in every run.

**Fix.** (1) The starving array runs in strong inversion (units of 2/1 um at about 0.2 V overdrive, 110 of them:
0.2 pF of gate), so the same charge moves the current little, and the filter capacitance is mostly the MIM.
(2) The bench starts the ring's rails VSN and VDP (ring nodes, not bias nodes) at the values the previous run
ended with (`.ic`), and band 0 of each fine code runs twice; VBN now moves by < 0.5 mV at start and the
frequency settles within 3 periods.
