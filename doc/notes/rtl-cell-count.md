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
