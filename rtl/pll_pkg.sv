// =====================================================================================================
// pll_pkg: shared encodings, fixed-point formats and reset defaults of the PLL control logic
// =====================================================================================================
`timescale 1ns/1ps
`default_nettype none
package pll_pkg;

  // ---- fixed-point formats (UQm.n unsigned, Qm.n two's complement, m integer and n fraction bits)
  //   fcw        UQ5.16  (21 b)  frequency control word N.f, 9.0 to 18.0
  //   R_R        UQ7.16  (23 b)  phase accumulator, integer part mod 128 (matches the 7-bit edge counter)
  //   PHRF       UQ0.16  (16 b)  fraction of R_R
  //   k_hat      UQ8.8   (16 b)  K^ = DTC steps per oscillator period
  //   inv_k      16 b            round(2^21 / K^): 1/K^ as an integer scaled by 2^21 (K^ >= 32)
  //   k_r        UQ12.8  (20 b)  K^_R = DTC steps per reference period (for the later serial divider / LMS)
  //   rho        UQ2.8   (10 b)  rho^ = TDC step / DTC step
  //   c_off      Q7.0    (8 b)   DTC code offset in steps
  //   rem        Q0.8    (8 b)   prediction residue in DTC steps, -0.5 <= rem < 0.5
  //   phi        Q7.12   (20 b)  phase error in UI (oscillator periods)
  //   g_b        UQ8.4   (12 b)  G_b = fine LSB per UI of phase error per cycle
  //   alpha      UQ0.6   (6 b)   proportional gain, reset 5/64
  //   beta_sh    4 b             integral gain beta = 2^-beta_sh, reset 11
  //   otw        UQ8.4   (12 b)  fine tuning word with 4 fraction bits, before the Sigma-Delta

  // ---- sequencer states (3 b): only RESET, ACQUIRE and TRACK are reached in this first cut; the others
  // are the encodings that the sequencer (a later part) will use
  typedef enum logic [2:0] {
    ST_RESET       = 3'd0,
    ST_WAIT_BIAS   = 3'd1,
    ST_BAND_SEARCH = 3'd2,
    ST_SELECT      = 3'd3,
    ST_DTC_CAL     = 3'd4,
    ST_ACQUIRE     = 3'd5,
    ST_TRACK       = 3'd6,
    ST_CAL_FAIL    = 3'd7
  } state_t;

  // ---- reset defaults (the gains are those of the plan's section 3 at the built latency, V6)
  localparam logic [5:0] ALPHA_RST   = 6'd5;   // alpha = 5/64
  localparam logic [3:0] BETA_SH_RST = 4'd11;  // beta  = 2^-11
  localparam logic [1:0] DITH_RST    = 2'd1;   // dither +-1 step
  localparam logic [7:0] FINE_RST    = 8'd128; // fine code parked mid-range out of the loop
  localparam logic [4:0] BAND_RST    = 5'd16;  // band parked mid-range until the band search runs
  localparam int         ACQ_HOLD    = 64;     // cycles of zero integer error that end ACQUIRE

  // ---- loop latency as built, for the phase-domain model: reference cycles from the sampled edge k to
  // the rise at which the fine code reflects it, beyond the DCO's own cycle (tests/rtl/tb_loop_latency.sv
  // measures it and checks it against this value); the logic itself does not read it
  /* verilator lint_off UNUSEDPARAM */
  localparam int         LOOP_LATENCY = 3;
  /* verilator lint_on UNUSEDPARAM */

endpackage

`default_nettype wire
