// =====================================================================================================
// pll_ctrl: top of the PLL control logic on CLK_REF (the 50 MHz reference rise), first cut
// =====================================================================================================
// Phase accumulator with prediction and dither, TDC decode, phase detector, PI filter and Sigma-Delta; the
// test register starts the loop in ACQUIRE from register values (R6) and its hold bit opens the loop (V2).
// sequence, timing and latency: the datasheet's sections on the loop and the logic
//
// ---- later parts (not built yet) attach here
//   - regs (APB3): drives the *_wr write ports and the static register inputs below;
//   - sequencer: RESET -> WAIT_BIAS -> BAND_SEARCH -> SELECT -> DTC_CAL -> ACQUIRE (the
//     test_en path below is its bypass); REF_LOST -> RESET;
//   - band_search: band, OTW_0 and G_b per band; D = 0 and CLKOUT gated during the search;
//   - dtc_cal and the serial divider: K^_R, then K^ = K^_R/FCW and 1/K^ on every FCW write;
//   - dtc_lms: sign LMS on K^_R in TRACK from sign(phi) and PHRF (phrf_cap is kept for it);
//   - lock_det: LOCKED, loss of lock (|integer part| >= 2, TDC saturated 64 cycles -> ACQUIRE;
//     fine railed 16 cycles -> SELECT); clkout_en then follows LOCKED instead of TRACK.
`timescale 1ns/1ps
`default_nettype none
module pll_ctrl import pll_pkg::*; (
  input  logic               clk,          // CLK_REF
  input  logic               rst_n,        // asynchronous, released synchronously to CLK_REF
  input  logic [7:0]         tdc_q,        // TDC thermometer (loads a kit std-cell input)
  input  logic [6:0]         cnt,          // retimed CKV edge count R_V
  input  logic               ref_lost,     // from the counter: no strobe for 256 CKV edges
  // static register inputs
  input  logic [20:0]        fcw,          // UQ5.16
  input  logic               test_en,
  input  logic               test_oen,     // test register: CLKOUT on while test_en (benches that run in lock)
  input  logic               test_hold,    // test register: while test_en, loop open, OTW = OTW_0, S = 0 (V2)
  input  logic [4:0]         test_band,
  input  logic [7:0]         test_fine,    // OTW_0 = test_fine.test_frac (UQ8.4)
  input  logic [3:0]         test_frac,
  input  logic [19:0]        test_kr,      // K^_R, UQ12.8
  input  logic [15:0]        test_k,       // K^, UQ8.8
  input  logic [15:0]        test_inv_k,   // round(2^21/K^)
  input  logic signed [7:0]  c_off,        // steps
  input  logic [9:0]         rho,          // rho^, UQ2.8
  input  logic [11:0]        g_b,          // G_b, UQ8.4
  input  logic               dith_wr,      // write port: dither mode (reset default +-1)
  input  logic [1:0]         dith_in,
  input  logic               gain_wr,      // write port: alpha, beta (reset defaults 5/64, 2^-11)
  input  logic [5:0]         alpha_in,
  input  logic [3:0]         beta_sh_in,
  // outputs (each reaches the analog through a kit std-cell buffer)
  output logic [7:0]         dtc_code,
  output logic [4:0]         band,
  output logic [7:0]         fine,
  output logic               clkout_en,
  output logic [2:0]         state,
  // debug words
  output logic [11:0]        otw,          // UQ8.4, before the Sigma-Delta
  output logic signed [19:0] phi,          // Q7.12 UI
  output logic               phi_valid,
  output logic signed [6:0]  int_err,      // integer part of the ACQUIRE phase error
  output logic [3:0]         n_k           // decoded TDC count
);

  // ---- state, test-register values taken on entry (K^_R is held for the later LMS and serial divider)
  state_t st_q, st_d;
  logic [6:0]  hold_q;                    // captured cycles with zero integer error
  logic        acquire, track, run_next, preload, loop_open, lf_preload;
  logic        clkout_en_q;
  logic [4:0]  band_q;
  logic [7:0]  fine_sd;
  logic [15:0] khat_q, invk_q;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [19:0] kr_q;
  logic [15:0] phrf_cap;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [15:0] khat_use;

  assign acquire = (st_q == ST_ACQUIRE);
  assign track   = (st_q == ST_TRACK);
  assign preload = (st_q == ST_RESET);
  // In RESET the prediction already uses the test register's K^, so the first code after release is valid.
  assign khat_use = preload ? test_k : khat_q;

  // ---- sequence: RESET -> ACQUIRE (test_en) -> TRACK
  always_comb begin
    st_d = st_q;
    unique case (st_q)
      ST_RESET:   if (test_en) st_d = ST_ACQUIRE;   // sequencer attaches here (WAIT_BIAS ...)
      ST_ACQUIRE: if (phi_valid && int_err == 7'sd0 && hold_q == 7'(ACQ_HOLD - 1)) st_d = ST_TRACK;
      ST_TRACK:   st_d = ST_TRACK;                  // lock_det attaches here (loss of lock)
      default:    st_d = ST_RESET;
    endcase
  end
  assign run_next = (st_d == ST_ACQUIRE) || (st_d == ST_TRACK);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st_q <= ST_RESET; hold_q <= '0;
      band_q <= BAND_RST; khat_q <= '0; invk_q <= '0; kr_q <= '0;
      clkout_en_q <= 1'b0;
    end else begin
      st_q <= st_d;
      if (!acquire)                            hold_q <= '0;
      else if (phi_valid && int_err == 7'sd0)  hold_q <= hold_q + 7'd1;
      else if (phi_valid)                      hold_q <= '0;
      if (preload && test_en) begin
        band_q <= test_band; khat_q <= test_k; invk_q <= test_inv_k; kr_q <= test_kr;
      end
      clkout_en_q <= (st_d == ST_TRACK);        // stand-in for LOCKED until lock_det attaches
    end

  // ---- outputs
  // A stopped reference stops CLK_REF, so REF_LOST gates CLKOUT without waiting for a rise (R14).
  assign clkout_en = (clkout_en_q | (test_en & test_oen)) & ~ref_lost;
  assign state     = st_q;

  // In RESET with the test register on, band and fine already show the register's values, from the first
  // instant of the reset on, so that the DCO runs at them before ACQUIRE begins (and is not switched from the
  // parked codes to them under way, which kicks its bias line).
  assign band = (preload && test_en) ? test_band : band_q;
  assign fine = (preload && test_en) ? test_fine : fine_sd;

  // ---- hold (V2): the loop filter is kept in its preload (OTW = OTW_0, S = 0) while the Sigma-Delta runs on,
  // so fine dithers around OTW_0 as in the loop; the release starts the loop from OTW_0 as the preload does
  assign loop_open  = test_en & test_hold;
  assign lf_preload = preload | loop_open;

  // ---- datapath
  // OTW_0: the test register's fine code in test mode, else the parked code (band search: later)
  logic [11:0] otw0_sel;
  assign otw0_sel = test_en ? {test_fine, test_frac} : {FINE_RST, 4'd0};
  logic [6:0]        rri_cap;
  logic signed [7:0] rem_cap;
  logic signed [2:0] del_cap;
  logic              valid_cap;
  logic [11:0]       otw_d;

  phase_acc u_acc (
    .clk, .rst_n, .run_next, .fcw, .k_hat(khat_use), .c_off, .dith_wr, .dith_in,
    .dtc_code, .rri_cap, .rem_cap, .del_cap, .phrf_cap, .valid_cap
  );

  phase_det u_pd (
    .clk, .rst_n, .acquire, .track, .tdc_q, .cnt, .rri_cap, .rem_cap, .del_cap, .valid_cap,
    .rho, .inv_k(invk_q), .phi, .phi_valid, .int_err, .n_k
  );

  loop_filter u_lf (
    .clk, .rst_n, .preload(lf_preload), .otw0_in(otw0_sel), .phi, .phi_valid, .g_b,
    .gain_wr, .alpha_in, .beta_sh_in, .otw_d, .otw
  );

  sigma_delta u_sd (.clk, .rst_n, .preload, .otw_d, .fine(fine_sd));

endmodule

`default_nettype wire
