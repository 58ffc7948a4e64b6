// =====================================================================================================
// dtc_lms: the K^_R register and its trim in TRACK: sign-sign LMS with a gear shift where the fraction
// lets it work, and a wrap update on held (near-integer) channels (R5, S3, V9)
// =====================================================================================================
`timescale 1ns/1ps
`default_nettype none
module dtc_lms import pll_pkg::*; (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               load,       // K^_R := load_kr (the test register's value, or DTC_CAL's)
  input  logic [19:0]        load_kr,
  input  logic               en,         // the trim runs (ACQUIRE or TRACK, and not the plain test mode)
  input  logic [15:0]        frac,       // f, the FCW's fraction (UQ0.16)
  input  logic signed [19:0] phi,        // Q7.12 UI, registered
  input  logic               phi_valid,
  input  logic [15:0]        phrf_cap,   // PHRF of the cycle that the phase detector captures next
  output logic [19:0]        kr          // K^_R, UQ12.8
);

  // ---- PHRF of the cycle in phi (two stages, as the phase detector's capture and phi), and the last four
  // valid phi
  logic [15:0] phrf3_q, phrf4_q, phrf_prev_q;
  logic signed [19:0] h_q [4];
  logic [2:0]  hv_q;                     // consecutive valid phi in h_q, 0..4

  // ---- held channel: min(f, 1 - f) < 2^-LMS_HOLD_SH; on the low side PHRF rises slowly and wraps down,
  // on the high side it falls slowly and wraps up
  localparam int HB = 16 - LMS_HOLD_SH;
  logic held, lo_side, wrap;
  assign held    = (frac[15:HB] == '0) || (frac > 16'(65536 - (1 << HB)));
  assign lo_side = ~frac[15];
  assign wrap    = lo_side ? (phrf4_q < phrf_prev_q) : (phrf4_q > phrf_prev_q);

  // ---- gear: cycles of the loop (ACQUIRE, TRACK) since it was entered
  logic [14:0] gear_q;
  logic        gear1;
  assign gear1 = (gear_q == 15'(LMS_GEAR0));

  // ---- running LMS: K^_R += (K^_R >> sh) * sign(phi) * s, s = +1 for PHRF < 1/2 and -1 above: a K^ too
  // large delays FREF_DLY too much by (1 - PHRF)*(K^ - K) steps and so lowers phi most where PHRF is small
  // (a slipped edge reads -1 UI in ACQUIRE and -4 TDC steps in TRACK, on the same side)
  logic [19:0] step;
  logic        run_upd, up;
  logic [20:0] kr_up;
  assign step    = gear1 ? (kr >> LMS_SH1) : (kr >> LMS_SH0);
  assign run_upd = en & ~held & phi_valid & (phi != 20'sd0);
  assign up      = (phi > 20'sd0) == (phrf4_q < 16'h8000);
  assign kr_up   = {1'b0, kr} + {1'b0, step};

  // ---- wrap update: across a wrap the DTC code jumps by about K^ and phi steps by -(K^ - K)/K^ (a rising
  // code, low side) or +(K^ - K)/K^ (high side). The step is measured as the mean of phi over the wrap's
  // cycle and the three after it (the loop answers from the fourth, L = 3) less the mean over the four
  // before, which halves the TDC's quantisation in it (doc/notes/model-wrap-update.md); K^_R moves by half
  // of it: dK^_R = +-dphi*K^_R/2, formed by a serial 12 x 20 shift-add product
  logic               col_q;             // collecting the four after the wrap
  logic [1:0]         na_q;
  logic signed [21:0] sb_q, sa_q, sa_d, sum_h;
  logic signed [20:0] dphi;
  logic [11:0] dmag;
  assign sum_h = 22'(h_q[0]) + 22'(h_q[1]) + 22'(h_q[2]) + 22'(h_q[3]);
  assign sa_d  = sa_q + 22'(phi);
  assign dphi  = 21'((sa_d - sb_q) >>> 2);
  assign dmag = (dphi > 21'sd4095) ? 12'd4095 : (dphi < -21'sd4095) ? 12'd4095 :
                (dphi < 0) ? 12'(-dphi) : 12'(dphi);
  logic        mul_q, mul_up_q;
  logic [3:0]  mbit_q;
  logic [11:0] ma_q;
  logic [31:0] mb_q, macc_q, macc_d;
  logic [18:0] delta;
  logic [20:0] kr_wup;
  assign macc_d = macc_q + (ma_q[0] ? mb_q : 32'd0);
  assign delta  = macc_d[31:13];
  assign kr_wup = {1'b0, kr} + {2'b00, delta};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      kr <= '0; phrf3_q <= '0; phrf4_q <= '0; phrf_prev_q <= '0; hv_q <= '0;
      for (int i = 0; i < 4; i++) h_q[i] <= '0;
      gear_q <= '0; mul_q <= 1'b0; mul_up_q <= 1'b0; mbit_q <= '0; ma_q <= '0; mb_q <= '0; macc_q <= '0;
      col_q <= 1'b0; na_q <= '0; sb_q <= '0; sa_q <= '0;
    end else begin
      phrf3_q <= phrf_cap;
      phrf4_q <= phrf3_q;
      if (phi_valid) begin
        phrf_prev_q <= phrf4_q;
        h_q[0] <= phi; h_q[1] <= h_q[0]; h_q[2] <= h_q[1]; h_q[3] <= h_q[2];
        hv_q <= (hv_q == 3'd4) ? hv_q : hv_q + 3'd1;
      end else hv_q <= '0;
      gear_q  <= !en ? 15'd0 : gear1 ? gear_q : gear_q + 15'd1;
      if (load) begin
        kr <= load_kr; mul_q <= 1'b0; col_q <= 1'b0;
      end else if (!en) begin
        mul_q <= 1'b0; col_q <= 1'b0;
      end else if (col_q) begin
        // the four cycles from the wrap; a gap in phi drops the update
        if (!phi_valid) col_q <= 1'b0;
        else begin
          sa_q <= sa_d; na_q <= na_q + 2'd1;
          if (na_q == 2'd3) begin
            col_q <= 1'b0;
            mul_q <= 1'b1; mbit_q <= 4'd11; ma_q <= dmag; mb_q <= {12'd0, kr}; macc_q <= '0;
            mul_up_q <= lo_side ? (dphi > 0) : (dphi < 0);
          end
        end
      end else if (mul_q) begin
        ma_q <= ma_q >> 1; mb_q <= mb_q << 1; macc_q <= macc_d; mbit_q <= mbit_q - 4'd1;
        if (mbit_q == 4'd0) begin
          mul_q <= 1'b0;
          if (mul_up_q) kr <= kr_wup[20] ? 20'hFFFFF : kr_wup[19:0];
          else          kr <= ({1'b0, delta} > kr) ? 20'd0 : kr - {1'b0, delta};
        end
      end else if (held) begin
        if (phi_valid && hv_q == 3'd4 && wrap) begin
          col_q <= 1'b1; na_q <= 2'd1; sb_q <= sum_h; sa_q <= 22'(phi);
        end
      end else if (run_upd) begin
        if (up) kr <= kr_up[20] ? 20'hFFFFF : kr_up[19:0];
        else    kr <= kr - step;
      end
    end

endmodule

`default_nettype wire
