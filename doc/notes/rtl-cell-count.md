# rtl: first cut over the cell budget

**Miss.** Yosys `synth -flatten` + ABC on sky130_fd_sc_hd tt (a quick estimate, not the OpenROAD flow)
gave 6,419 cells for pll_ctrl, against about 4,000 for the whole logic at the end (the sequencer, band
search, DTC calibration, LMS, lock detector and registers still to come).

**Cause.** Wide multipliers: (1 - PHRF)*K^ at 17 x 16 bits, the phase numerator carried the clamp
correction (18 bits) into the 1/K^ multiply, and the PI took a 20-bit phase into alpha.

**Fix so far.** The prediction uses PHRF to 12 bits and K^ to UQ8.6 (13 x 14; error under
2^-12*K^ + 2^-6 steps, checked in tb_phase_acc); d_k is carried as the dither alone (3 bits, no clamp
correction; the DTC range keeps a valid set-up off the clamp), so the numerator is 14 bits; the PI
limits phi to +-8 UI (16 bits). Result: 5,212 cells (phase_acc 1,088, phase_det 1,608, loop_filter
2,059, sigma_delta 54, the rest control and test-register flops).

**Still open.** Ablation of loop_filter: the G_b*u multiply (12 x 16) is about 900 cells, alpha*phi
about 370, the beta shifter about 180. Candidates, each a change to a register format to agree with the
loop model first: G_b as UQ8.2, beta_sh as 3 bits, 1/K^ as a 12-bit mantissa and 2-bit exponent.

**The whole logic (00:15 UTC, `make cells`: read_slang, synth -top pll_top, ABC on tt_025C_1v80, lpflow
cells not used).** 20,345 cells, 174,283 um2, 2,257 flip-flops, five times the plan's ~4,000. The largest:
band_search 4,464 (the 32 bands' N_lo and N_hi, 832 flops, and their read multiplexer, now one port shared by the
scan and the sequencer), sequencer 4,456 (the hop's recorded-frequency product and the shared OTW_0 product),
kr_divider 2,612 (the operand products of K^_R and of the hop's G_b), loop_filter 2,059, dtc_lms 1,859,
phase_det 1,641, phase_acc 1,089, dtc_cal 807, pll_regs 501, lock_det 425 (its threshold 3*rho^*inv_k now a
serial shift-add: 925 before). Candidates: the records as N_lo and an 11-bit span; one shared multiplier for the
sequencer's two products and the divider's operand set-up (all used in different phases). Timing at the slow
corner is not checked yet.

**The logic's timing rework, size (V34; `make cells` as above, Yosys 0.69, the runs in runs/cells-by-module.txt).** 20,301 cells,
174,213 µm², 2,258 flip-flops on commit 68ab2a2 (the 20,345 above was an earlier run of the same flow), now 14,565
cells, 141,509 µm², 2,243 flip-flops. sequencer 4,456 → 1,644: its three products (19×12 OTW_0, 14×13 and ×21845 of
the recorded frequency) run on the divider's adder as a shift-add multiplier, a multiplier bit a cycle. kr_divider
2,612 → 1,530: its 18×17 gm_df·T16 and ×49152 set-ups go the same way, the division's compare and subtract are one
adder, which the product's steps share, and the quotient shifts into the dividend's register behind it. band_search
4,464 → 2,756: the 832 record bits lost their reset (edfxtp in place of dfrtp and a hold multiplexer); the two 13-bit
32:1 read multiplexers remain. dtc_cal 807 → 668: A and B share one accumulator adder. The flow moves unchanged
modules by up to 131 cells from one design to the next (ABC). The cycles each product adds and the logic bench's runs:
doc/notes/rtl-serial-products.md. Candidate left: the records as N_lo and an 11-bit span gave band_search 2,806 cells
and 36,112 µm² against 2,887 and 37,690 in the same design (no fewer cells, 1,578 µm² less; not taken, same note).
The largest blocks are now band_search 2,756, loop_filter 2,059, dtc_lms 1,858, sequencer 1,644, phase_det 1,616 and
kr_divider 1,530.
