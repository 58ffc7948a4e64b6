// =====================================================================================================
// pll_top: the PLL's whole logic on CLK_REF, the APB3 register block (pll_regs) and the core (pll_ctrl)
// =====================================================================================================
`timescale 1ns/1ps
`default_nettype none
module pll_top import pll_pkg::*; (
  input  logic        clk,        // CLK_REF (the FREF rise), also the APB clock
  input  logic        rst_n,      // asynchronous, released synchronously to CLK_REF
  // ---- APB3 slave
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // ---- analog side, in
  input  logic [7:0]  tdc_q,      // TDC thermometer
  input  logic [6:0]  cnt,        // retimed 7-bit CKV edge count R_V
  input  logic        ref_lost,   // from the counter: no strobe for 256 CKV edges
  // ---- analog side, out
  output logic [7:0]  dtc_code,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic        clkout_en,
  output logic        bias_byp,   // bias filter resistor bypass, high in WAIT_BIAS
  // ---- status pins
  output logic        locked,
  output logic        cal_fail,
  output logic        ref_lost_o, // REF_LOST, set at once, released two CLK_REF rises after the input
  output logic [2:0]  state
);

  // ---- register values
  logic               restart, fcw_wr, gain_wr, dith_wr;
  logic [20:0]        fcw;
  logic [5:0]         alpha;
  logic [3:0]         beta_sh;
  logic [1:0]         dith;
  logic signed [7:0]  c_off;
  logic [9:0]         rho;
  logic               test_en, test_oen, test_hold, test_lms;
  logic [4:0]         test_band;
  logic [7:0]         test_fine;
  logic [3:0]         test_frac;
  logic [19:0]        test_kr, kr;
  logic [15:0]        test_k, test_inv_k, khat, inv_k;
  logic [13:0]        test_gb, g_b;
  logic [11:0]        otw;
  // debug words of the core that the top does not bring out
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [19:0] phi;
  logic               phi_valid;
  logic signed [6:0]  int_err;
  logic [3:0]         n_k;
  /* verilator lint_on UNUSEDSIGNAL */

  pll_regs u_regs (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .restart, .fcw, .fcw_wr, .gain_wr, .alpha, .beta_sh, .dith_wr, .dith, .c_off, .rho,
    .test_en, .test_oen, .test_hold, .test_lms, .test_band, .test_fine, .test_frac,
    .test_kr, .test_k, .test_inv_k, .test_gb,
    .locked, .cal_fail, .ref_lost(ref_lost_o), .state, .band, .fine, .otw, .kr, .khat, .inv_k, .g_b
  );

  pll_ctrl u_ctrl (
    .clk, .rst_n, .tdc_q, .cnt, .ref_lost,
    .fcw, .fcw_wr, .restart, .test_en, .test_oen, .test_hold, .test_lms, .test_band, .test_fine,
    .test_frac, .test_kr, .test_k, .test_inv_k, .c_off, .rho, .g_b(test_gb),
    .dith_wr, .dith_in(dith), .gain_wr, .alpha_in(alpha), .beta_sh_in(beta_sh),
    .dtc_code, .band, .fine, .clkout_en, .bias_byp, .state,
    .otw, .phi, .phi_valid, .int_err, .n_k,
    .locked, .cal_fail, .ref_lost_o, .kr_o(kr), .khat_o(khat), .invk_o(inv_k), .gb_o(g_b)
  );

endmodule

`default_nettype wire
