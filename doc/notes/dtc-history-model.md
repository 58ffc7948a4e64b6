# The model bench's DTC transfer on the drawn cell: a code-8 cycle after code 252 read one tap early

**Seen.** The first model bench on the drawn DTC (signoff sim signoff/pll.toml model --corner slow, build/M-model-slow,
2026-12-22, the cell as first drawn, extracted) stopped on "blocks.json: dtc.delay_s does not rise with the code".
The block measurement reads codes 8 to 12 after two code-252 cycles; on the extracted cell code 8 read 1,124.6 ps,
code 9 1,237.9, code 10 1,267.0, code 11 1,294.9 and code 12 1,326.4 ps. Code 8 after code 252 is 102 ps early, one
tap: the selects had not settled when FREF_P rose (design review V38: the selects are driven weakly into 108 to 201
fF). The reconstruction then took a tree offset 102 ps off for the even taps, and every odd tap stepped back.

**Cause.** The latch's history, not the transfer: the same cell read a code-0 cycle after code 255 14 ps fast
(runs/dtc-layout.txt), and the select drivers are redrawn for it (V38).

**Fix.** The block measurement reads the fine codes after one more cycle at code 8 (blocks.measure_dtc), so the
model takes the static transfer, and the noise stages are read on that cycle too. The history itself is judged on
the drawn cell by signoff/dtc.toml's history row (at most 1 ps at every corner), not hidden by the model.
