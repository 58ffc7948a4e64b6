# dco: a kit resistor's m is dropped inside a subcircuit (the degenerated array read 11.9 k, not 42 ohm)

*The cells this note describes are the rebuilt bias and DCO of commits 40a1ddf to 5cb7156, measured there in design runs on that change's benches; they landed with commit 78420f2 on the present loop and settle benches (doc/notes/dco-bias-rebuild.md).*

**Bench that missed.** The first private copy of the bias (build/priv/bias.spice, the VBN diode as 5 groups of the
starving unit) read VBN = 1.34 V at tt instead of about 0.81 V, and the rebuilt ring ran at 1.6 to 1.9 GHz with
VBN near 1 V (design decks build/d/q1_*, plain ngspice, schematic).

**Cause.** ngspice applies `m` on a kit resistor instance only at the top level or one level down: inside a
subcircuit (bias, dco_ring, dco_dac, dco_bank) `sky130_fd_pr__res_high_po_0p35 ... mult=5 m=5` is one strip.
Shown by build/u/mtest3.sp / mtest4.sp: a 0.35 x 11 um strip with m=5 reads 0.119 V at 10 uA inside a .subckt
(11.9 k) and 0.0238 V at the top level. MOS and MIM instances honour m at every depth (build/u/mtest6.sp).

**Fix.** N strips in parallel are written as one body of the generic kit resistor, `sky130_fd_pr__res_high_po`
(symbol res_high_po.sym) with W = 0.35 N and the strip's L: the array's 280 group resistors are W = 98, L = 11
(the wide body reads 4.7 % below N strips, from the head and width terms: 2.27 k for W = 1.75 against 2.38 k).
The bias cell follows the same rule (its VBN diode's resistors are an instance array).
