// =====================================================================================================
// pll_ctrl: the core of the PLL control logic on CLK_REF (the 50 MHz reference rise); every register value
// is a plain input (pll_regs in pll_top, or pll_cosim's input words)
// =====================================================================================================
// The sequencer, band search, DTC calibration, serial divider, LMS and lock detector attach to the first loop's
// datapath here; the datapath, the sequence and their timing: README sections 4.1 to 4.6.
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
  input  logic               fcw_wr,       // one-cycle pulse: FCW written (relock)
  input  logic               restart,      // one-cycle pulse: back to RESET
  input  logic               test_en,
  input  logic               test_oen,     // test register: CLKOUT on while test_en (benches that run in lock)
  input  logic               test_hold,    // test register: while test_en, loop open, OTW = OTW_0, S = 0 (V2)
  input  logic               test_lms,     // test register: LMS and the divider run in the test mode
  input  logic [4:0]         test_band,
  input  logic [7:0]         test_fine,    // OTW_0 = test_fine.test_frac (UQ8.4)
  input  logic [3:0]         test_frac,
  input  logic [19:0]        test_kr,      // K^_R, UQ12.8
  input  logic [15:0]        test_k,       // K^, UQ8.8
  input  logic [15:0]        test_inv_k,   // round(2^21/K^)
  input  logic signed [7:0]  c_off,        // steps
  input  logic [9:0]         rho,          // rho^, UQ2.8
  input  logic [13:0]        g_b,          // G_b of the test mode, UQ10.4
  input  logic               dith_wr,      // write port: dither mode (reset default +-1)
  input  logic [1:0]         dith_in,
  input  logic               gain_wr,      // write port: alpha, beta (reset defaults 5/64, 2^-11)
  input  logic [5:0]         alpha_in,
  input  logic [3:0]         beta_sh_in,
  // outputs, each from a flop (clkout_en through REF_LOST's gate), each to the analog through a kit std-cell buffer
  output logic [7:0]         dtc_code,
  output logic [4:0]         band,
  output logic [7:0]         fine,
  output logic               clkout_en,
  output logic               bias_byp,     // the bias filter's resistor bypass: WAIT_BIAS alone, never in the test mode
  output logic [2:0]         state,
  // debug words
  output logic [11:0]        otw,          // UQ8.4, before the Sigma-Delta
  output logic signed [19:0] phi,          // Q7.12 UI
  output logic               phi_valid,
  output logic signed [6:0]  int_err,      // integer part of the ACQUIRE phase error
  output logic [3:0]         n_k,          // decoded TDC count
  // status and read-back
  output logic               locked,
  output logic               cal_fail,
  output logic               ref_lost_o,   // REF_LOST: set at once, released on CLK_REF
  output logic [19:0]        kr_o,         // K^_R in use
  output logic [15:0]        khat_o,       // K^ in use
  output logic [15:0]        invk_o,       // inv_k in use
  output logic [13:0]        gb_o          // G_b in use, UQ10.4
);

  // ---- state and the values in use
  state_t      st_q, st_d;
  logic        acquire, track, run_next, preload, loop_open, lf_preload, loop_st, normal, lms_div;
  logic        bias_byp_q, clkout_q;
  logic [4:0]  band_q, band_qd, band_o;
  logic [15:0] khat_q, invk_q;
  logic [19:0] kr_q;
  logic [15:0] phrf_cap;
  logic [15:0] khat_use;

  assign acquire  = (st_q == ST_ACQUIRE);
  assign track    = (st_q == ST_TRACK);
  assign loop_st  = acquire | track;
  assign normal   = ~test_en;
  assign lms_div  = normal | test_lms;
  // RESET (the test mode) or any state before ACQUIRE (normal): the loop filter and Sigma-Delta preload
  assign preload  = ~loop_st;
  // In RESET the prediction already uses the test register's K^, so the first code after release is valid.
  assign khat_use = (st_q == ST_RESET) ? test_k : khat_q;
  assign run_next = (st_d == ST_ACQUIRE) || (st_d == ST_TRACK);

  // ---- sequencer, band search, DTC calibration, divider
  logic        bs_run, bs_done, bs_up_hi, sel_start, sel_done, sel_found, cal_run, cal_done;
  logic        div_start, div_busy, div_done, kr_load;
  logic [1:0]  div_op, div_done_op;
  logic [4:0]  sel_band, bs_band, band_n;
  logic [7:0]  bs_fine, cal_code, cal_fine;
  logic [12:0] t, rd_lo, rd_hi, div_span;
  logic [18:0] cal_sum, cal_diff;
  logic [11:0] otw0_n;
  logic [13:0] div_gb, gb_n;              // UQ10.4
  logic [19:0] div_kr_cal, div_kr_used;
  logic [15:0] div_khat, div_invk;

  assign t = fcw[20:8];
  logic        hop_pre, hop_acq, phi_near, sat_lost, ref_lost_s;
  logic [4:0]  rd_band;
  logic [11:0] gm_do;
  logic [17:0] gm_df, gm_f;
  logic               mul_start, mul_f16, mul_done;
  logic signed [18:0] mul_a;
  logic [13:0]        mul_b;
  logic [12:0]        mul_lo;
  logic [17:0]        mul_q;
  sequencer u_seq (
    .clk, .rst_n, .test_en, .test_lms, .restart, .fcw_wr, .t16(fcw[20:4]), .ref_lost(ref_lost_s),
    .phi_valid, .int_err, .phi_near, .sat_lost, .n_k, .otw,
    .bs_run, .bs_done, .bs_up_hi, .sel_start, .sel_done, .sel_found, .sel_band, .rd_band, .rd_lo, .rd_hi,
    .cal_run, .cal_done, .div_start, .div_op, .div_span, .gm_do, .gm_df, .gm_f, .div_busy, .div_done, .div_done_op,
    .div_gb, .div_kr_cal, .div_kr_used, .kr(kr_q), .kr_load,
    .mul_start, .mul_f16, .mul_a, .mul_b, .mul_lo, .mul_done, .mul_q,
    .state(st_q), .state_next(st_d), .band_n, .otw0_n, .gb_n, .cal_fail, .hop_pre, .hop_acq
  );

  band_search u_bs (
    .clk, .rst_n, .run(bs_run), .cnt, .sel_start, .t, .rd_band, .bs_band, .bs_fine,
    .done(bs_done), .up_hi(bs_up_hi), .sel_done, .sel_found, .sel_band, .rd_lo, .rd_hi
  );

  dtc_cal u_cal (
    .clk, .rst_n, .run(cal_run), .cnt, .fine0(otw0_n[11:4]), .cal_code, .cal_fine, .done(cal_done),
    .cal_sum, .cal_diff
  );

  kr_divider u_div (
    .clk, .rst_n, .start(div_start), .op(div_op), .span(div_span), .gm_do, .gm_df, .gm_f, .cal_sum, .cal_diff,
    .kr(kr_q), .fcw, .mul_start, .mul_f16, .mul_a, .mul_b, .mul_lo,
    .busy(div_busy), .done(div_done), .done_op(div_done_op), .gb(div_gb), .kr_cal(div_kr_cal),
    .khat(div_khat), .inv_k(div_invk), .kr_used(div_kr_used), .mul_done, .mul_q
  );

  // ---- K^_R and its trim (LMS in ACQUIRE and TRACK, never in the plain test mode: test_lms = 0)
  logic kr_ld;
  assign kr_ld = ((st_q == ST_RESET) && test_en) || kr_load;
  dtc_lms u_lms (
    .clk, .rst_n, .load(kr_ld), .load_kr(test_en ? test_kr : div_kr_cal), .en(loop_st & lms_div),
    .frac(fcw[15:0]), .phi, .phi_valid, .phrf_cap, .kr(kr_q)
  );

  // ---- lock detector
  lock_det u_lock (
    .clk, .rst_n, .ref_lost, .track, .stay(st_d == ST_TRACK), .phi, .phi_valid, .rho, .inv_k(invk_q), .n_k,
    .hop_acq, .locked, .phi_near, .sat_lost, .ref_lost_o, .ref_lost_s
  );

  // ---- the values in use: the test register's in the test mode, the divider's and the sequencer's else
  always_comb begin
    band_qd = band_q;
    if (st_q == ST_RESET && test_en) band_qd = test_band;
    if (normal)                      band_qd = band_n;
  end
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band_q <= BAND_RST; khat_q <= '0; invk_q <= '0;
      bias_byp_q <= 1'b0;
    end else begin
      band_q <= band_qd;
      if (st_q == ST_RESET && test_en) begin
        khat_q <= test_k; invk_q <= test_inv_k;
      end else if (div_done && div_done_op == DIV_KHAT && lms_div) begin
        khat_q <= div_khat; invk_q <= div_invk;
      end
      bias_byp_q  <= normal & (st_d == ST_WAIT_BIAS);   // from a flop: the switch sees no decoding glitch
    end

  // ---- the codes that face the analog, each from a flop
  // A loop state after the rise (run_next) takes the loop's next code (the Sigma-Delta's, the prediction's, the
  // band in use): the loop's timing is the first loop's. Any other state takes the sequence's code of the cycle
  // before the rise: the band search, SELECT and DTC_CAL reach the DCO and the DTC one cycle after the sequencer
  // sets them (doc/notes/rtl-codes-from-flops.md). DTC_CAL alternates D, the other states before ACQUIRE give
  // D = 0 and park fine at 128. The reset gives the parked codes (band 16, fine 128, D = 0, CLKOUT off), which are
  // the test register's reset values too; in RESET with the test register on, the first rise after the reset
  // takes its band and fine (pll_cosim, whose test register holds across the reset, shows them from time zero
  // until that rise, so that the DCO is not switched under way: doc/notes/rtl-codes-from-flops.md).
  logic [7:0] dtc_seq, fine_seq, fine_hold;
  logic [4:0] band_seq;
  always_comb begin
    unique case (st_q)
      ST_BAND_SEARCH: fine_seq = bs_fine;
      ST_DTC_CAL:     fine_seq = cal_fine;
      ST_SELECT:      fine_seq = otw0_n[11:4];
      default:        fine_seq = FINE_RST;
    endcase
    band_seq  = (st_q == ST_RESET && test_en) ? test_band : (normal && st_q == ST_BAND_SEARCH) ? bs_band : band_q;
    fine_hold = (st_q == ST_RESET && test_en) ? test_fine : (normal && !loop_st) ? fine_seq : fine;
    dtc_seq   = (normal && !loop_st) ? ((st_q == ST_DTC_CAL) ? cal_code : 8'd0) : dtc_code;
  end
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band_o   <= BAND_RST;
      clkout_q <= 1'b0;
    end else begin
      band_o   <= run_next ? band_qd : band_seq;
      // CLKOUT: the test mode's rule (TRACK after the rise, as the first loop had it, or TEST_OEN), or LOCKED while TRACK stays and REF_LOST's synchroniser is clear (it
      // follows LOCKED one cycle late on the rise and falls with it)
      clkout_q <= test_en ? ((st_d == ST_TRACK) | test_oen) : (locked & (st_d == ST_TRACK) & ~ref_lost_s);
    end

  // ---- outputs
  // A stopped reference stops CLK_REF, so REF_LOST gates CLKOUT without waiting for a rise (R14): one gate after
  // the flop.
  assign clkout_en = clkout_q & ~ref_lost;
  assign band      = band_o;
  assign state     = st_q;
  assign bias_byp  = bias_byp_q;
  assign kr_o      = kr_q;
  assign khat_o    = khat_q;
  assign invk_o    = invk_q;
  assign gb_o      = test_en ? g_b : gb_n;

  // ---- hold (V2): the loop filter is kept in its preload (OTW = OTW_0, S = 0) while the Sigma-Delta runs on,
  // so fine dithers around OTW_0 as in the loop; the release starts the loop from OTW_0 as the preload does
  assign loop_open  = test_en & test_hold;
  assign lf_preload = preload | loop_open | hop_pre;

  // ---- datapath
  // OTW_0: the test register's fine code in test mode, else the selected band's
  logic [11:0] otw0_sel;
  assign otw0_sel = test_en ? {test_fine, test_frac} : otw0_n;
  logic [6:0]        rri_cap;
  logic signed [7:0] rem_cap;
  logic signed [2:0] del_cap;
  logic              valid_cap;
  logic [20:0]       sd_sum;
  logic [11:0]       sd_acc;
  logic              rail_hi, rail_lo;
  logic signed [15:0] phi_lf;

  phase_acc u_acc (
    .clk, .rst_n, .run_next, .fcw, .k_hat(khat_use), .c_off, .dith_wr, .dith_in,
    .ovr(~run_next), .ovr_code(dtc_seq), .dtc_code, .rri_cap, .rem_cap, .del_cap, .phrf_cap, .valid_cap
  );

  phase_det u_pd (
    .clk, .rst_n, .acquire(acquire | hop_acq), .track(track & ~hop_acq), .slip_sign(lms_div), .tdc_q, .cnt,
    .rri_cap, .rem_cap, .del_cap, .valid_cap,
    .rho, .inv_k(invk_q), .phi, .phi_valid, .phi_lf, .int_err, .n_k
  );

  loop_filter u_lf (
    .clk, .rst_n, .preload(lf_preload), .otw0_in(otw0_sel), .phi_lf, .g_b(gb_o),
    .gain_wr, .alpha_in, .beta_sh_in, .sd_acc, .sd_sum, .rail_hi, .rail_lo, .otw
  );

  sigma_delta u_sd (.clk, .rst_n, .preload(preload | hop_pre), .pre_fine(otw0_sel[11:4]), .sd_sum, .rail_hi, .rail_lo,
                    .ovr(~run_next), .ovr_fine(fine_hold), .acc(sd_acc), .fine);

endmodule

`default_nettype wire
