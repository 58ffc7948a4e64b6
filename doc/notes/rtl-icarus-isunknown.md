# rtl: Icarus 13 `$isunknown` reads X on a known vector over 128 bits

**Miss.** tb_pll_ctrl's unknown-output check failed on every cycle although each output alone was
known: `$isunknown` of the 138-bit concatenation of two copies' outputs returned 1 (a 69-bit vector
gave 0, the same vector concatenated twice gave 1).

**Cause.** Icarus Verilog 13 `$isunknown` on vectors wider than 128 bits (a simulator fault).

**Fix.** The bench tests `(^{...}) === 1'bx`: a reduction XOR is X when any bit is X or Z, at any width.
