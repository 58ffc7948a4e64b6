# rtl: d_cosim ports wider than 32 bits get wrong bits

**Miss.** The plan was one input vector and one output vector for `pll_cosim` (160 and 96 bits).
ngspice 45's Verilator shim (`scripts/src/verilator_shim.cpp`, used by `ngspice vlnggen`) sets and
reads port bits with an `int` shift, `1 << (msb - index)`. A 40-bit passthrough built with vlnggen
and driven with only its top input bit high read back bits 39 and 7 high (the shift count wraps mod
32). A port over 64 bits becomes `VL_INW` and its `VL_DATA` line does not compile.

**Cause.** The shim supports ports of at most 32 bits. vlnggen also orders ports by Verilator's
storage class (8-, 16-, then 32-bit ports), not by declaration.

**Fix.** `pll_cosim` keeps one input vector and one output vector as seen from SPICE, split into
32-bit words (`in_w0..in_w4`, `out_w0..out_w2`), all of one storage class, so they stay in
declaration order; each word is MSB first on the d_cosim node list. `rtl/rtl.mk` checks the
generated `inputs.h`/`outputs.h` order against the documented one and fails the build otherwise.
vlnggen names its output after the first `*.v` argument; with `*.sv` sources it writes `.so`, which
the rule renames to `build/cosim/pll_cosim.so`.
