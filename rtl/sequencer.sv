// =====================================================================================================
// sequencer: the PLL's states on CLK_REF, from reset through the calibrations to TRACK, the loss-of-lock
// rules, band tracking in TRACK and the fault paths; in the test mode only RESET -> ACQUIRE -> TRACK, as the
// first loop had it
// =====================================================================================================
`timescale 1ns/1ps
`default_nettype none
module sequencer import pll_pkg::*; (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               test_en,
  input  logic               test_lms,
  input  logic               restart,     // register write: back to RESET
  input  logic               fcw_wr,      // register write: relock at the new FCW
  input  logic [16:0]        t16,         // FCW*256 to 1/16 count, floor(FCW*4096)
  input  logic               ref_lost,    // REF_LOST from its synchroniser (lock_det: set at once, released on CLK_REF)
  // phase detector and loop
  input  logic               phi_valid,
  input  logic signed [6:0]  int_err,
  input  logic               phi_near,    // lock_det: |phi| < 3 TDC steps in this reading
  input  logic               sat_lost,    // lock_det: the window of saturated TDC readings is full (V23)
  input  logic [3:0]         n_k,         // the TDC count in phi (a hop's time-out)
  input  logic [11:0]        otw,         // OTW, UQ8.4 (registered)
  // band search and SELECT
  output logic               bs_run,
  input  logic               bs_done,
  input  logic               bs_up_hi,
  output logic               sel_start,
  input  logic               sel_done,
  input  logic               sel_found,
  input  logic [4:0]         sel_band,
  output logic [4:0]         rd_band,     // record read port: band_n, or a hop's new band
  input  logic [12:0]        rd_lo,
  input  logic [12:0]        rd_hi,
  // DTC_CAL and the divider
  output logic               cal_run,
  input  logic               cal_done,
  output logic               div_start,
  output logic [1:0]         div_op,
  output logic [12:0]        div_span,
  output logic [11:0]        gm_do,       // a hop's settled OTW change, |.|
  output logic [17:0]        gm_df,       // a hop's recorded frequency step, |.|, 1/16 count
  output logic [17:0]        gm_f,        // the recorded frequency before the hop, 1/16 count
  input  logic               div_busy,
  input  logic               div_done,
  input  logic [1:0]         div_done_op,
  input  logic [13:0]        div_gb,      // UQ10.4
  input  logic [19:0]        div_kr_cal,
  input  logic [19:0]        div_kr_used,
  input  logic [19:0]        kr,
  output logic               kr_load,     // K^_R := div_kr_cal
  // the divider's products: OTW_0 in SELECT and at a hop, a band's recorded frequency at a hop
  output logic               mul_start,
  output logic               mul_f16,     // 1: the recorded frequency, 0: OTW_0
  output logic signed [18:0] mul_a,       // F - 16 N_lo, or o_now - 512
  output logic [13:0]        mul_b,       // G_b, or N_hi - N_lo
  output logic [12:0]        mul_lo,      // N_lo of the read band
  input  logic               mul_done,
  input  logic [17:0]        mul_q,
  // state and the values that the calibration found
  output state_t             state,
  output state_t             state_next,
  output logic [4:0]         band_n,
  output logic [11:0]        otw0_n,      // UQ8.4
  output logic [13:0]        gb_n,        // UQ10.4
  output logic               cal_fail,
  output logic               hop_pre,     // one-cycle preload of the loop filter at a hop (OTW := OTW_0, S := 0)
  output logic               hop_acq      // the phase detector's ACQUIRE form after a hop
);

  // ---- sub-phases of SELECT and DTC_CAL
  typedef enum logic [3:0] {
    P_SCAN0 = 4'd0, P_SCAN = 4'd1, P_GB0 = 4'd2, P_GB = 4'd3, P_OTW = 4'd4, P_KH0 = 4'd5, P_KH = 4'd6,
    P_CAL = 4'd7, P_KR0 = 4'd8, P_KR = 4'd9, P_OTW0 = 4'd10
  } phase_t;

  state_t      st_q, st_d;
  phase_t      ph_q, ph_d;
  logic [13:0] c_q;                        // WAIT_BIAS count, ACQUIRE time-out
  logic [6:0]  hold_q;                     // captured cycles with zero integer error (ACQUIRE)
  logic [4:0]  rail_q;                     // fine code on a rail (ACQUIRE, TRACK)
  logic        kr_valid_q, retry_q, hop_q, kh_stale_q;
  logic        normal, loop_st, lms_div;
  assign normal  = ~test_en;
  assign loop_st = (st_q == ST_ACQUIRE) || (st_q == ST_TRACK);
  assign lms_div = normal | test_lms;      // the divider's results are used
  assign state      = st_q;
  assign state_next = st_d;
  assign cal_fail   = (st_q == ST_CAL_FAIL);
  assign bs_run     = (st_q == ST_BAND_SEARCH);
  assign cal_run    = (st_q == ST_DTC_CAL);

  // ---- loss-of-lock and fault conditions (normal mode)
  logic int_slip, railed, rail_hi, rail_end, acq_end, hop_done;
  logic [4:0] nb;                          // the neighbour band towards the railed side
  logic       nb_ok;
  // the integer rule: |integer part| >= 2, widened to HOP_SLIP in a hop's ACQUIRE form (V48)
  assign int_slip = phi_valid && (hop_acq ? (int_err >= 7'(HOP_SLIP) || int_err <= -7'(HOP_SLIP))
                                          : (int_err >= 7'sd2 || int_err <= -7'sd2));
  logic [7:0] otw_i;
  assign otw_i    = otw[11:4];
  assign rail_hi  = (otw_i == 8'hFF);
  assign railed   = rail_hi || (otw_i == 8'h00);
  assign rail_end = railed && (rail_q == 5'(RAIL_N - 1));
  assign acq_end  = (c_q == 14'(ACQ_MAX - 1));
  always_comb begin
    // railed high asks for a faster band
    if (rail_hi == bs_up_hi) begin nb = band_n + 5'd1; nb_ok = (band_n != 5'd31); end
    else                     begin nb = band_n - 5'd1; nb_ok = (band_n != 5'd0);  end
  end

  // ---- band tracking (S1, V7, V8): phases of a hop, all in TRACK
  typedef enum logic [3:0] {
    H_IDLE = 4'd0, H_F = 4'd1, H_GB0 = 4'd2, H_GB = 4'd3, H_SET = 4'd4, H_PRE = 4'd5, H_WAIT = 4'd6,
    H_GM0 = 4'd7, H_GM = 4'd8, H_REB = 4'd9,
    H_FQ = 4'd10, H_FB = 4'd11, H_FBQ = 4'd12, H_SETQ = 4'd13   // the divider's products
  } hop_t;
  hop_t        hp_q;
  logic [8:0]  trk_q;                      // cycles of fine beyond 15/16 or below 1/16, one side
  logic        trk_hi_q;
  logic [11:0] o_now_q;                    // OTW when the hop began
  logic [17:0] f16_q, f16b_q;              // recorded frequency at o_now: present band, new band (1/16 count)
  logic [4:0]  hb_q;                       // the hop's new band
  logic [13:0] gnew_q;                     // the new band's G_b from its records
  logic [6:0]  hw_q;                       // cycles in a row with |phi| < 3 TDC steps, after a hop
  logic [10:0] ht_q;                       // cycles since the hop
  logic        beyond, beyond_hi, trk_end, hop_go;
  logic [4:0]  nbh;
  logic        nbh_ok;
  assign beyond_hi = (otw_i >= HOP_HI);
  assign beyond    = beyond_hi || (otw_i < HOP_LO);
  assign trk_end   = beyond && (beyond_hi == trk_hi_q) && (trk_q == 9'(HOP_N - 1));
  always_comb begin
    // fine high asks for a faster band
    if (beyond_hi == bs_up_hi) begin nbh = band_n + 5'd1; nbh_ok = (band_n != 5'd31); end
    else                       begin nbh = band_n - 5'd1; nbh_ok = (band_n != 5'd0);  end
  end
  assign hop_go  = normal && (st_q == ST_TRACK) && (st_d == ST_TRACK) && (hp_q == H_IDLE) && trk_end && nbh_ok;
  assign rd_band = (hp_q == H_FB || hp_q == H_FBQ || hp_q == H_GB0 || hp_q == H_GB || hp_q == H_SET ||
                     hp_q == H_SETQ) ? hb_q : band_n;
  assign hop_pre = (hp_q == H_PRE) || (hp_q == H_REB);
  assign hop_acq = (hp_q == H_PRE) || (hp_q == H_WAIT);
  // the hold ends after HOP_ACQ readings in a row with |phi| < 3 TDC steps (V48); after HOP_MAX cycles,
  // also at the first reading with integer part 0 and the TDC inside its range, which the TRACK form reads
  // as it is (no count lost, so the time-out cannot end in a slip)
  assign hop_done = (phi_near && hw_q == 7'(HOP_ACQ - 1)) ||
                    (ht_q >= 11'(HOP_MAX - 1) && phi_valid && int_err == 7'sd0 && n_k != 4'd0 && n_k != 4'd8);

  // ---- the products, formed on the divider's multiplier (kr_divider): the recorded frequency of the read
  // band at o_now, 16*N_lo + floor((o_now - 512)*(N_hi - N_lo)*21845/2^22) in 1/16 count (1/192 as
  // 21845/2^22), in H_F and H_FB; OTW_0 = 32*16 + floor((F - 16*N_lo)*G_b/4096), F = FCW*4096 in SELECT or
  // the recorded frequency at a hop (H_SET), each clamped to its range
  logic        hop_f16;
  logic [17:0] f_sel;
  assign hop_f16   = (hp_q == H_F) || (hp_q == H_FQ) || (hp_q == H_FB) || (hp_q == H_FBQ);
  assign f_sel     = (hp_q == H_SET) ? f16_q : {1'b0, t16};
  assign mul_f16   = hop_f16;
  assign mul_a     = hop_f16 ? $signed({7'd0, o_now_q}) - 19'sd512
                             : $signed({1'b0, f_sel}) - $signed({2'b00, rd_lo, 4'd0});
  assign mul_b     = hop_f16 ? {1'b0, rd_hi - rd_lo} : (hp_q == H_SET) ? gnew_q : gb_n;
  assign mul_lo    = rd_lo;
  assign mul_start = !div_busy && ((st_q == ST_SELECT && ph_q == P_OTW0) || hp_q == H_F || hp_q == H_SET ||
                                   (hp_q == H_FB && rd_hi > rd_lo));

  // ---- next state
  always_comb begin
    st_d = st_q;
    ph_d = ph_q;
    unique case (st_q)
      ST_RESET:       if (test_en) st_d = ST_ACQUIRE; else st_d = ST_WAIT_BIAS;
      ST_WAIT_BIAS:   if (c_q == 14'(WAIT_BIAS_N - 1)) st_d = ST_BAND_SEARCH;
      ST_BAND_SEARCH: if (bs_done) begin st_d = ST_SELECT; ph_d = P_SCAN0; end
      ST_SELECT:
        unique case (ph_q)
          P_SCAN0: ph_d = P_SCAN;
          P_SCAN:  if (sel_done) begin
                     if (sel_found) ph_d = P_GB0; else st_d = ST_CAL_FAIL;
                   end
          P_GB0:   if (rd_hi <= rd_lo) st_d = ST_CAL_FAIL;    // a dead band (fault path only)
                   else if (!div_busy) ph_d = P_GB;
          P_GB:    if (div_done && div_done_op == DIV_GB) ph_d = P_OTW0;
          P_OTW0:  if (!div_busy) ph_d = P_OTW;
          P_OTW:   if (mul_done) begin
                     if (!kr_valid_q)  begin st_d = ST_DTC_CAL; ph_d = P_CAL; end
                     else if (hop_q)   st_d = ST_ACQUIRE;
                     else              ph_d = P_KH0;
                   end
          P_KH0:   if (!div_busy) ph_d = P_KH;
          P_KH:    if (div_done && div_done_op == DIV_KHAT) st_d = ST_ACQUIRE;
          default: ph_d = P_SCAN0;
        endcase
      ST_DTC_CAL:
        unique case (ph_q)
          P_CAL:   if (cal_done) ph_d = P_KR0;
          P_KR0:   if (!div_busy) ph_d = P_KR;
          P_KR:    if (div_done && div_done_op == DIV_KR) begin
                     if (div_kr_cal == 20'd0 || div_kr_cal == 20'hFFFFF) st_d = ST_CAL_FAIL;
                     else ph_d = P_KH0;
                   end
          P_KH0:   if (!div_busy) ph_d = P_KH;
          P_KH:    if (div_done && div_done_op == DIV_KHAT) st_d = ST_ACQUIRE;
          default: ph_d = P_CAL;
        endcase
      ST_ACQUIRE:
        if (phi_valid && int_err == 7'sd0 && hold_q == 7'(ACQ_HOLD - 1)) st_d = ST_TRACK;
        else if (normal && rail_end) begin
          if (nb_ok) begin st_d = ST_SELECT; ph_d = P_GB0; end else st_d = ST_CAL_FAIL;
        end else if (normal && acq_end) begin
          if (retry_q) st_d = ST_CAL_FAIL; else st_d = ST_BAND_SEARCH;
        end
      ST_TRACK:
        if (normal && (int_slip || sat_lost)) st_d = ST_ACQUIRE;
        else if (normal && rail_end) begin
          if (nb_ok) begin st_d = ST_SELECT; ph_d = P_GB0; end else st_d = ST_CAL_FAIL;
        end
      ST_CAL_FAIL:    st_d = ST_CAL_FAIL;
      default:        st_d = ST_RESET;
    endcase
    // overriding events, normal mode; a restart in either
    if (normal && fcw_wr && (st_q == ST_SELECT || st_q == ST_DTC_CAL || loop_st || st_q == ST_CAL_FAIL)) begin
      st_d = ST_SELECT; ph_d = P_SCAN0;
    end
    if (normal && ref_lost) st_d = ST_RESET;
    if (restart)            st_d = ST_RESET;
  end

  // ---- the divider: G_b, K^_R and K^ in the sequence; K^ again whenever K^_R has changed since it was
  // formed, or the FCW was written, in ACQUIRE and TRACK
  logic bg, gm_ok;
  assign bg = lms_div && loop_st && !div_busy && (kr != div_kr_used || kh_stale_q) && (hp_q == H_IDLE);
  // a hop's measured G_b: the loop moves OTW against the recorded frequency step
  assign gm_do = (otw > o_now_q) ? otw - o_now_q : o_now_q - otw;
  assign gm_df = (f16b_q > f16_q) ? f16b_q - f16_q : f16_q - f16b_q;
  assign gm_f  = f16_q;
  assign gm_ok = (gm_do != 12'd0) && (gm_df != 18'd0) && ((f16b_q > f16_q) == (otw < o_now_q));
  always_comb begin
    div_start = 1'b0; div_op = DIV_KHAT;
    if (st_q == ST_SELECT && ph_q == P_GB0 && rd_hi > rd_lo && !div_busy) begin
      div_start = 1'b1; div_op = DIV_GB;
    end else if (st_q == ST_DTC_CAL && ph_q == P_KR0 && !div_busy) begin
      div_start = 1'b1; div_op = DIV_KR;
    end else if ((st_q == ST_SELECT || st_q == ST_DTC_CAL) && ph_q == P_KH0 && !div_busy) begin
      div_start = 1'b1; div_op = DIV_KHAT;
    end else if (hp_q == H_GB0 && rd_hi > rd_lo && !div_busy) begin
      div_start = 1'b1; div_op = DIV_GB;
    end else if (hp_q == H_GM0 && gm_ok && !div_busy) begin
      div_start = 1'b1; div_op = DIV_GM;
    end else if (bg && st_d == st_q) begin
      div_start = 1'b1; div_op = DIV_KHAT;
    end
  end
  assign div_span = rd_hi - rd_lo;
  assign kr_load  = (st_q == ST_DTC_CAL) && (ph_q == P_KR) && div_done && (div_done_op == DIV_KR);
  assign sel_start = (st_q == ST_SELECT) && (ph_q == P_SCAN0);

  // ---- registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st_q <= ST_RESET; ph_q <= P_SCAN0; c_q <= '0; hold_q <= '0;
      rail_q <= '0; kr_valid_q <= 1'b0; retry_q <= 1'b0; hop_q <= 1'b0; kh_stale_q <= 1'b0;
      band_n <= BAND_RST; otw0_n <= {FINE_RST, 4'd0}; gb_n <= '0;
      hp_q <= H_IDLE; trk_q <= '0; trk_hi_q <= 1'b0; o_now_q <= '0; f16_q <= '0; f16b_q <= '0; hb_q <= '0;
      gnew_q <= '0; hw_q <= '0; ht_q <= '0;
    end else begin
      st_q <= st_d;
      ph_q <= ph_d;
      // cycle count of the state (WAIT_BIAS, ACQUIRE), from 0 at each entry
      c_q  <= (st_d != st_q) ? 14'd0 : (c_q == 14'h3FFF) ? c_q : c_q + 14'd1;
      // ACQUIRE's zero-error run, as the first loop had it
      if (st_q != ST_ACQUIRE)                  hold_q <= '0;
      else if (phi_valid && int_err == 7'sd0)  hold_q <= hold_q + 7'd1;
      else if (phi_valid)                      hold_q <= '0;
      // fine on a rail (the TDC's saturation window is lock_det's)
      rail_q <= (!loop_st || st_d != st_q || !railed) ? 5'd0 : rail_q + 5'd1;
      // calibration results
      if (st_q == ST_RESET)  begin kr_valid_q <= 1'b0; retry_q <= 1'b0; end
      if (kr_load)           kr_valid_q <= 1'b1;
      if (st_q == ST_TRACK)  retry_q <= 1'b0;
      // a time-out searches again with a new DTC_CAL: K^_R may be what kept the loop out of TRACK
      if (st_q == ST_ACQUIRE && normal && acq_end) begin retry_q <= 1'b1; kr_valid_q <= 1'b0; end
      if (st_q == ST_SELECT && ph_q == P_SCAN && sel_done && sel_found) band_n <= sel_band;
      if (loop_st && rail_end && nb_ok && normal) band_n <= nb;
      // a hop (the fault path) enters SELECT at P_GB0; a scan (P_SCAN0) is no hop
      hop_q <= (st_d != ST_SELECT || ph_d == P_SCAN0) ? 1'b0 : (st_q != ST_SELECT) ? 1'b1 : hop_q;
      if (div_done && div_done_op == DIV_GB && st_q == ST_SELECT) gb_n <= div_gb;
      if (st_q == ST_SELECT && ph_q == P_OTW && mul_done) otw0_n <= mul_q[11:0];
      if (fcw_wr)                                      kh_stale_q <= 1'b1;
      else if (div_start && div_op == DIV_KHAT)        kh_stale_q <= 1'b0;
      // ---- band tracking: a hop of one band, the OTW moved to the new band's recorded frequency, the
      // ACQUIRE form until the TDC reads inside its range, then G_b from the measured step; a state change
      // drops it
      if (!normal || st_q != ST_TRACK || st_d != ST_TRACK) begin
        hp_q <= H_IDLE; trk_q <= '0;
      end else unique case (hp_q)
        H_IDLE: begin
          if (!beyond)                   trk_q <= '0;
          else if (beyond_hi != trk_hi_q) trk_q <= 9'd1;
          else if (trk_q != 9'h1FF)      trk_q <= trk_q + 9'd1;
          trk_hi_q <= beyond_hi;
          if (hop_go) begin hp_q <= H_F; o_now_q <= otw; hb_q <= nbh; trk_q <= '0; end
        end
        // the recorded frequencies at o_now of the present band, then of the new one (a dead one drops it)
        H_F:    if (!div_busy) hp_q <= H_FQ;
        H_FQ:   if (mul_done) begin f16_q <= mul_q; hp_q <= H_FB; end
        H_FB:   if (rd_hi <= rd_lo) hp_q <= H_IDLE; else if (!div_busy) hp_q <= H_FBQ;
        H_FBQ:  if (mul_done) begin f16b_q <= mul_q; hp_q <= H_GB0; end
        H_GB0:  if (rd_hi <= rd_lo) hp_q <= H_IDLE; else if (!div_busy) hp_q <= H_GB;
        H_GB:   if (div_done && div_done_op == DIV_GB) begin gnew_q <= div_gb; hp_q <= H_SET; end
        // OTW_0 of the new band at the present band's recorded frequency
        H_SET:  if (!div_busy) hp_q <= H_SETQ;
        H_SETQ: if (mul_done) begin otw0_n <= mul_q[11:0]; band_n <= hb_q; hp_q <= H_PRE; end
        H_PRE:  begin gb_n <= gnew_q; hw_q <= '0; ht_q <= '0; hp_q <= H_WAIT; end
        H_WAIT: begin
          // the hop lands off by the error of K^_DCO times the band's step; the ACQUIRE form holds until
          // hop_done, LOCKED up, the integer rule at +-HOP_SLIP meanwhile
          if (ht_q != 11'h7FF) ht_q <= ht_q + 11'd1;
          if (phi_valid) hw_q <= phi_near ? hw_q + 7'd1 : 7'd0;
          if (hop_done) hp_q <= H_GM0;
        end
        H_GM0:  if (!gm_ok) hp_q <= H_IDLE; else if (!div_busy) hp_q <= H_GM;
        H_GM:   if (div_done && div_done_op == DIV_GM) begin
          // the measured G_b, kept within a factor of two of the record's; the loop is re-based on the
          // present OTW so that the new G_b moves no code
          if (div_gb < {1'b0, gnew_q[13:1]})      gb_n <= {1'b0, gnew_q[13:1]};
          else if ({1'b0, div_gb} > {gnew_q, 1'b0}) gb_n <= gnew_q[13] ? 14'h3FFF : {gnew_q[12:0], 1'b0};
          else                                     gb_n <= div_gb;
          otw0_n <= otw; hp_q <= H_REB;
        end
        H_REB:  hp_q <= H_IDLE;
        default: hp_q <= H_IDLE;
      endcase
    end

endmodule

`default_nettype wire
