// =====================================================================================================
// pll_regs: the PLL's register block, an APB3 slave on CLK_REF (zero wait states)
// =====================================================================================================
// register map (addresses, fields, resets, access), PSLVERR and PREADY: README section 4.4
`timescale 1ns/1ps
`default_nettype none
module pll_regs import pll_pkg::*; (
  input  logic               clk,          // CLK_REF, also PCLK
  input  logic               rst_n,        // PRESETn
  // APB3 slave
  input  logic               psel,
  input  logic               penable,
  input  logic               pwrite,
  input  logic [7:0]         paddr,
  input  logic [31:0]        pwdata,
  output logic [31:0]        prdata,
  output logic               pready,
  output logic               pslverr,
  // to pll_ctrl
  output logic               restart,      // one-cycle pulse
  output logic [20:0]        fcw,
  output logic               fcw_wr,       // one-cycle pulse with the new (clamped) FCW
  output logic               gain_wr,
  output logic [5:0]         alpha,
  output logic [3:0]         beta_sh,
  output logic               dith_wr,
  output logic [1:0]         dith,
  output logic signed [7:0]  c_off,
  output logic [9:0]         rho,
  output logic               test_en,
  output logic               test_oen,
  output logic               test_hold,
  output logic               test_lms,
  output logic [4:0]         test_band,
  output logic [7:0]         test_fine,
  output logic [3:0]         test_frac,
  output logic [19:0]        test_kr,
  output logic [15:0]        test_k,
  output logic [15:0]        test_inv_k,
  output logic [13:0]        test_gb,
  // from pll_ctrl (status and read-back)
  input  logic               locked,
  input  logic               cal_fail,
  input  logic               ref_lost,
  input  logic [2:0]         state,
  input  logic [4:0]         band,
  input  logic [7:0]         fine,
  input  logic [11:0]        otw,
  input  logic [19:0]        kr,
  input  logic [15:0]        khat,
  input  logic [15:0]        inv_k,
  input  logic [13:0]        g_b
);

  // ---- address decode
  localparam logic [5:0] A_CTRL = 6'h00, A_FCW = 6'h01, A_GAIN = 6'h02, A_DITH = 6'h03, A_COFF = 6'h04,
                         A_RHO = 6'h05, A_TEST = 6'h06, A_TKR = 6'h07, A_TK = 6'h08, A_TGB = 6'h09,
                         A_STAT = 6'h0A, A_CODES = 6'h0B, A_KR = 6'h0C, A_KHAT = 6'h0D, A_GB = 6'h0E;
  logic [5:0] word;
  logic       mapped, read_only, access, wr;
  assign word      = paddr[7:2];
  assign mapped    = (paddr[1:0] == 2'b00) && (word <= A_GB);
  assign read_only = (word == A_CODES) || (word == A_KR) || (word == A_KHAT) || (word == A_GB);
  assign access    = psel & penable;
  assign wr        = access & pwrite & mapped & ~read_only;
  assign pready    = 1'b1;
  assign pslverr   = access & (~mapped | (pwrite & read_only));

  // ---- FCW clamp: the whole 32-bit write is compared, so bits above 21 read as too high
  logic [20:0] fcw_new;
  logic        fcw_clip;
  always_comb begin
    fcw_clip = 1'b1;
    if (pwdata > {11'd0, FCW_MAX})      fcw_new = FCW_MAX;
    else if (pwdata < {11'd0, FCW_MIN}) fcw_new = FCW_MIN;
    else begin                          fcw_new = pwdata[20:0]; fcw_clip = 1'b0; end
  end

  // ---- registers
  logic fcw_clamped_q, rl_seen_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart <= 1'b0; fcw <= FCW_RST; fcw_wr <= 1'b0; fcw_clamped_q <= 1'b0;
      gain_wr <= 1'b0; alpha <= ALPHA_RST; beta_sh <= BETA_SH_RST;
      dith_wr <= 1'b0; dith <= DITH_RST; c_off <= C_OFF_RST; rho <= RHO_RST;
      test_en <= 1'b0; test_oen <= 1'b0; test_hold <= 1'b0; test_lms <= 1'b0;
      test_band <= BAND_RST; test_fine <= FINE_RST; test_frac <= 4'd0;
      test_kr <= 20'd301056; test_k <= 16'd25088; test_inv_k <= 16'd21400; test_gb <= 14'd1888;
      rl_seen_q <= 1'b0;
    end else begin
      restart <= wr && word == A_CTRL && pwdata[0];
      fcw_wr  <= wr && word == A_FCW;
      gain_wr <= wr && word == A_GAIN;
      dith_wr <= wr && word == A_DITH;
      if (wr) unique case (word)
        A_FCW:  begin fcw <= fcw_new; fcw_clamped_q <= fcw_clip; end
        A_GAIN: begin alpha <= pwdata[5:0]; beta_sh <= pwdata[11:8]; end
        A_DITH: dith <= pwdata[1:0];
        A_COFF: c_off <= pwdata[7:0];
        A_RHO:  rho <= pwdata[9:0];
        A_TEST: begin
          test_en <= pwdata[0]; test_oen <= pwdata[1]; test_hold <= pwdata[2]; test_lms <= pwdata[3];
          test_band <= pwdata[8:4]; test_fine <= pwdata[16:9]; test_frac <= pwdata[20:17];
        end
        A_TKR:  test_kr <= pwdata[19:0];
        A_TK:   begin test_k <= pwdata[15:0]; test_inv_k <= pwdata[31:16]; end
        A_TGB:  test_gb <= pwdata[13:0];
        default: ;
      endcase
      // REF_LOST_SEEN: set while REF_LOST is seen at a rise, cleared by a write of 1 (set wins)
      if (ref_lost)                                    rl_seen_q <= 1'b1;
      else if (wr && word == A_STAT && pwdata[4])      rl_seen_q <= 1'b0;
    end

  // ---- read data (combinational in the access phase)
  always_comb begin
    prdata = '0;
    if (psel && mapped) unique case (word)
      A_FCW:   prdata = {11'd0, fcw};
      A_GAIN:  prdata = {20'd0, beta_sh, 2'd0, alpha};
      A_DITH:  prdata = {30'd0, dith};
      A_COFF:  prdata = {24'd0, c_off};
      A_RHO:   prdata = {22'd0, rho};
      A_TEST:  prdata = {11'd0, test_frac, test_fine, test_band, test_lms, test_hold, test_oen, test_en};
      A_TKR:   prdata = {12'd0, test_kr};
      A_TK:    prdata = {test_inv_k, test_k};
      A_TGB:   prdata = {18'd0, test_gb};
      A_STAT:  prdata = {21'd0, state, 3'd0, rl_seen_q, fcw_clamped_q, ref_lost, cal_fail, locked};
      A_CODES: prdata = {4'd0, otw, fine, 3'd0, band};
      A_KR:    prdata = {12'd0, kr};
      A_KHAT:  prdata = {inv_k, khat};
      A_GB:    prdata = {18'd0, g_b};
      default: prdata = '0;
    endcase
  end

endmodule

`default_nettype wire
