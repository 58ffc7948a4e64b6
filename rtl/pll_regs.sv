// =====================================================================================================
// pll_regs: the PLL's register block, an APB3 slave on CLK_REF (zero wait states)
// =====================================================================================================
// ---- register map (byte address, 32-bit registers; fields not listed read 0)
//   0x00 CTRL     [0]     RESTART    W   0         write 1: the sequence starts again from RESET (reads 0)
//   0x04 FCW      [20:0]  FCW        RW  0x0C0000  UQ5.16, 12.0; a write outside 9.0 .. 18.0 is clamped to
//                                                  the nearer limit and sets STATUS.FCW_CLAMPED; every write
//                                                  relocks (SELECT, the divider, ACQUIRE)
//   0x08 GAIN     [5:0]   ALPHA      RW  5         UQ0.6, alpha = 5/64
//                 [11:8]  BETA_SH    RW  11        beta = 2^-BETA_SH
//   0x0C DITHER   [1:0]   MODE       RW  1         0 off, 1 +-1 step, 2 +-2 steps, 3 off
//   0x10 C_OFF    [7:0]   C_OFF      RW  8         Q7.0 DTC steps
//   0x14 RHO      [9:0]   RHO        RW  392       UQ2.8, rho^ = TDC step / DTC step (1.53)
//   0x18 TEST     [0]     TEST_EN    RW  0         test mode: RESET leads to ACQUIRE from the values below
//                 [1]     TEST_OEN   RW  0         CLKOUT on while TEST_EN
//                 [2]     TEST_HOLD  RW  0         loop open, OTW = OTW_0, S = 0 (V2)
//                 [3]     TEST_LMS   RW  0         LMS and the divider run in the test mode
//                 [8:4]   BAND       RW  16
//                 [16:9]  FINE       RW  128       OTW_0 = FINE.FRAC (UQ8.4)
//                 [20:17] FRAC       RW  0
//   0x1C TEST_KR  [19:0]  KR         RW  301056    K^_R, UQ12.8 (1176.0 steps)
//   0x20 TEST_K   [15:0]  K          RW  25088     K^, UQ8.8 (98.0 = 1176/12)
//                 [31:16] INV_K      RW  21400     round(2^21/K^)
//   0x24 TEST_GB  [13:0]  G_B        RW  1888      G_b, UQ10.4 (118 fine LSB per UI per cycle)
//   0x28 STATUS   [0]     LOCKED     R   0
//                 [1]     CAL_FAIL   R   0         no band holds FCW; left by a reset, RESTART or an FCW write
//                 [2]     REF_LOST   R   0         live: the reference has stopped (released on CLK_REF)
//                 [3]     FCW_CLAMPED R  0         the last FCW write was clamped
//                 [4]     REF_LOST_SEEN R/W1C 0    sticky REF_LOST, cleared by writing 1
//                 [10:8]  STATE      R   0         0 RESET 1 WAIT_BIAS 2 BAND_SEARCH 3 SELECT 4 DTC_CAL
//                                                  5 ACQUIRE 6 TRACK 7 CAL_FAIL
//   0x2C CODES    [4:0]   BAND       R   16        band in use
//                 [15:8]  FINE       R   128       fine code in use
//                 [27:16] OTW        R   2048      UQ8.4 before the Sigma-Delta
//   0x30 KR       [19:0]  KR         R   0         K^_R in use, UQ12.8
//   0x34 KHAT     [15:0]  K          R   0         K^ in use, UQ8.8
//                 [31:16] INV_K      R   0         round(2^21/K^) in use
//   0x38 GB       [13:0]  G_B        R   0         G_b in use, UQ10.4
// PSLVERR is set for an address outside the map, an address not word-aligned, and a write to a read-only
// register (CODES, KR, KHAT, GB); such a write changes nothing. PREADY is always 1.
// the same table, with the access rules, in README section 4.4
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
