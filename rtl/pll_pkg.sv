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
  //   g_b        UQ10.4  (14 b)  G_b = fine LSB per UI of phase error per cycle
  //   alpha      UQ0.6   (6 b)   proportional gain, reset 5/64
  //   beta_sh    4 b             integral gain beta = 2^-beta_sh, reset 11
  //   A          UQ11.16 (27 b)  (alpha + beta)*G_b, registered in the loop filter
  //   T          Q3.16   (20 b)  S >>> beta_sh, the integrator's term (S Q15.12 UI, saturating)
  //   otw        UQ8.12  (20 b)  fine tuning word into the Sigma-Delta (read back and to the sequencer as UQ8.4)

  // ---- sequencer states (3 b)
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
  // register resets of pll_regs (not read by pll_ctrl)
  /* verilator lint_off UNUSEDPARAM */
  localparam logic signed [7:0] C_OFF_RST = 8'sd8;   // code offset of the loop benches at tt
  localparam logic [9:0]  RHO_RST     = 10'd392; // rho^ = 1.53, the tt TDC step over the DTC step
  localparam logic [20:0] FCW_RST     = 21'h0C0000; // 12.0: 600 MHz, mid-range
  localparam logic [20:0] FCW_MIN     = 21'h090000; // 9.0: an FCW below is clamped to it and flagged
  localparam logic [20:0] FCW_MAX     = 21'h120000; // 18.0: an FCW above is clamped to it and flagged
  /* verilator lint_on UNUSEDPARAM */

  // ---- operations of the serial divider (kr_divider)
  localparam logic [1:0] DIV_GB   = 2'd0;   // G_b = floor(786432 / (N_hi - N_lo))
  localparam logic [1:0] DIV_KR   = 2'd1;   // K^_R = round(49152 * (A + B) / |A - B|) after DTC_CAL
  localparam logic [1:0] DIV_KHAT = 2'd2;   // K^ = round(K^_R * 2^16 / FCW), then inv_k = round(2^29 / K^)
  localparam logic [1:0] DIV_GM   = 2'd3;   // G_b measured at a hop: dF = |dF16|*T16/F16, then 4096*|dOTW|/dF

  // ---- sequence lengths (cycles of CLK_REF)
  localparam int         WAIT_BIAS_N = 2048;   // bias filter settled to 0.1 % (R8)
  localparam int         BS_SETTLE   = 16;     // band search: settle after each band or fine change
  localparam int         BS_COUNT    = 256;    // band search: cycles counted at each fine code
  localparam logic [7:0] BS_FINE_LO  = 8'd32;  // band search: the two fine codes, 192 apart
  localparam logic [7:0] BS_FINE_HI  = 8'd224;
  localparam int         CAL_N       = 4096;   // DTC_CAL: cycles, D alternating 0 and CAL_D
  localparam logic [7:0] CAL_D       = 8'd192;
  localparam int         LOCK_N      = 64;     // LOCKED after |phi| < 3 TDC steps for this many cycles
  localparam int         SAT_WIN     = 64;     // loss of lock (V23): of the last SAT_WIN TDC readings in TRACK ...
  localparam int         SAT_WIN_N   = 32;     // ... this many at n = 0 or n = 8, either side
  localparam int         RAIL_N      = 16;     // fault path: fine on a rail this many cycles -> next band
  localparam int         ACQ_MAX     = 16384;  // ACQUIRE not left within this many cycles: search again
  localparam int         HOP_N       = 256;    // band tracking: fine beyond 15/16 or below 1/16 this long
  localparam logic [7:0] HOP_HI      = 8'd240; // 15/16 of the fine span
  localparam logic [7:0] HOP_LO      = 8'd16;  // 1/16 of the fine span
  localparam int         HOP_ACQ     = 64;     // after a hop, the ACQUIRE form until |phi| < 3 TDC steps (the
                                             // lock detector's threshold) this many cycles in a row (V48) ...
  localparam int         HOP_MAX     = 1024;   // ... or, after this many cycles, until a reading with integer
                                             // part 0 and the TDC inside its range
  localparam int         HOP_SLIP    = 6;      // the integer rule in a hop's ACQUIRE form: |integer part| >= this
                                             // (the loop filter reads phi to +-8 UI; the drift bench peaks at 5.1)

  // ---- sign LMS on K^_R (R5, S3, V9), in ACQUIRE and TRACK: step K^_R >> LMS_SH0 for the first LMS_GEAR0
  // cycles of the loop, then K^_R >> LMS_SH1; the plan's mu = 2^-6, then 2^-8, taken in DTC steps of K^ at
  // K^ = 128 (2^-7 of it);
  // held channels (min(f, 1 - f) < 2^-LMS_HOLD_SH) take the wrap update instead
  localparam int         LMS_SH0     = 13;
  localparam int         LMS_SH1     = 15;
  localparam int         LMS_GEAR0   = 16384;
  localparam int         LMS_HOLD_SH = 7;

  // ---- loop latency as built, for the phase-domain model: reference cycles from the sampled edge k to
  // the rise at which the fine code reflects it, beyond the DCO's own cycle (tests/rtl/tb_loop_latency.sv
  // measures it and checks it against this value); the logic itself does not read it
  /* verilator lint_off UNUSEDPARAM */
  localparam int         LOOP_LATENCY = 3;
  /* verilator lint_on UNUSEDPARAM */

endpackage

`default_nettype wire
