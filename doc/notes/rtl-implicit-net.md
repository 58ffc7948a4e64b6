# rtl: package constant in a port connection became an implicit net in Icarus

**Miss.** `iverilog -Wall` warned `implicit definition of wire 'FINE_RST'` in pll_ctrl: the
package constant, used inside a port-connection expression (`.otw0_in(test_en ? ... : {FINE_RST, 4'd0})`),
was not resolved through the module's `import pll_pkg::*` and became a 1-bit implicit wire (Z), so
without test_en OTW_0 would have been unknown in Icarus (Verilator resolved it). The bench ran only
with test_en set and passed.

**Cause.** Icarus does not apply the wildcard import in that context; implicit nets were allowed.

**Fix.** Every rtl file now starts with `` `default_nettype none `` (so such a name is an error), the
expression moved to a local `assign otw0_sel = ...`, and tb_pll_ctrl has a third copy without test_en
that must stay in RESET with band 16, fine 128, OTW 128.0 and no unknown output.
