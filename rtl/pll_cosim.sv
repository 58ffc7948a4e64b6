// =====================================================================================================
// pll_cosim: pll_ctrl wrapped for ngspice's d_cosim (Verilator through `ngspice vlnggen`)
// =====================================================================================================
// One input vector and one output vector, each split into 32-bit words: vlnggen orders ports by storage
// class and its shim handles ports of at most 32 bits (doc/notes/rtl-cosim-wide-ports.md); rtl/rtl.mk
// checks the generated port order against the word order below and fails the build otherwise.
//
// ---- word table
// Order of the d_cosim nodes: words in declaration order, each word MSB first. So d_in node p
// (p = 0..159) is bit 31 - (p mod 32) of word p div 32 (in_w0[31] is node 0, in_w0[0] node 31,
// in_w1[31] node 32, ...), and d_out node p (0..95) likewise of out_w0..out_w2.
//
// Input vector (160 nodes)
//   in_w0  [0]      clk        CLK_REF
//          [1]      rst_n      asynchronous reset, active low, released synchronously to CLK_REF
//          [9:2]    tdc_q      TDC thermometer, tdc_q[0] = in_w0[2]
//          [16:10]  cnt        R_V, retimed 7-bit CKV edge count
//          [17]     ref_lost
//          [18]     test_en
//          [23:19]  test_band
//          [31:24]  test_fine  OTW_0 = test_fine.test_frac (UQ8.4)
//   in_w1  [20:0]   fcw        UQ5.16 (N.f, 9.0 to 18.0)
//          [28:21]  c_off      Q7.0 steps (two's complement)
//          [30:29]  dith_in    0 off, 1 +-1, 2 +-2
//          [31]     dith_wr    1 = take dith_in; 0 = keep the reset default +-1
//   in_w2  [19:0]   test_kr    K^_R, UQ12.8 steps per reference period
//          [29:20]  rho        rho^, UQ2.8
//          [30]     test_oen   1 = CLKOUT enabled from the test register (loop benches), else it follows TRACK
//          [31]     test_hold  1 = while test_en, loop open: OTW held at OTW_0, integrator cleared, the
//                              Sigma-Delta running on OTW_0 (V2); 0 = the loop as built
//   in_w3  [15:0]   test_k     K^, UQ8.8 steps per oscillator period
//          [31:16]  test_inv_k round(2^21/K^)
//   in_w4  [13:0]   g_b        G_b, UQ10.4 fine LSB per UI per cycle
//          [19:14]  alpha_in   UQ0.6
//          [23:20]  beta_sh_in beta = 2^-beta_sh_in
//          [24]     gain_wr    1 = take alpha_in, beta_sh_in; 0 = keep 5/64, 2^-11
//          [28:25]  test_frac  the 4 fraction bits of OTW_0
//          [29]     test_lms   1 = LMS and the divider run in the test mode; 0 in the loop benches
//          [31:30]  0
// Output vector (96 nodes)
//   out_w0 [7:0]    dtc_code   D of the next FREF edge
//          [12:8]   band
//          [20:13]  fine
//          [21]     clkout_en
//          [24:22]  state      0 RESET, 1 WAIT_BIAS, 2 BAND_SEARCH, 3 SELECT, 4 DTC_CAL,
//                              5 ACQUIRE, 6 TRACK, 7 CAL_FAIL
//          [31:25]  int_err    Q6.0 integer part of the ACQUIRE phase error (debug)
//   out_w1 [19:0]   phi        Q7.12 UI, two's complement (debug)
//          [23:20]  n_k        decoded TDC count of the cycle in phi (debug)
//          [24]     phi_valid
//          [25]     locked
//          [26]     cal_fail
//          [27]     ref_lost_o REF_LOST as the status pin shows it
//          [28]     bias_byp   the bias filter's resistor bypass (WAIT_BIAS; 0 in the test mode)
//          [31:29]  0
//   out_w2 [11:0]   otw        UQ8.4 fine word before the Sigma-Delta (debug)
//          [31:12]  kr         K^_R in use, UQ12.8
// FCW write and restart strobes are tied to 0: the benches set the registers as static words.
`timescale 1ns/1ps
`default_nettype none
module pll_cosim (
  input  logic [31:0] in_w0,
  input  logic [31:0] in_w1,
  input  logic [31:0] in_w2,
  input  logic [31:0] in_w3,
  input  logic [31:0] in_w4,
  output logic [31:0] out_w0,
  output logic [31:0] out_w1,
  output logic [31:0] out_w2
);
  // ---- outputs of pll_ctrl
  logic [7:0]         dtc_code, fine;
  logic [4:0]         band;
  logic               clkout_en, phi_valid;
  logic [2:0]         state;
  logic [11:0]        otw;
  logic [4:0]         band_c;          // pll_ctrl's band, fine and CLKOUT (the wrapper's reset view below)
  logic [7:0]         fine_c;
  logic               clkout_c;
  logic signed [19:0] phi;
  logic signed [6:0]  int_err;
  logic [3:0]         n_k;
  logic               locked, cal_fail, ref_lost_o, bias_byp;
  logic [19:0]        kr;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0]        khat, invk;
  logic [13:0]        gb;
  /* verilator lint_on UNUSEDSIGNAL */

  // ---- spare input bits
  /* verilator lint_off UNUSEDSIGNAL */
  logic [1:0] spare_w4;
  /* verilator lint_on UNUSEDSIGNAL */
  assign spare_w4 = in_w4[31:30];

  // ---- the logic
  pll_ctrl u_ctrl (
    .clk        (in_w0[0]),
    .rst_n      (in_w0[1]),
    .tdc_q      (in_w0[9:2]),
    .cnt        (in_w0[16:10]),
    .ref_lost   (in_w0[17]),
    .fcw        (in_w1[20:0]),
    .fcw_wr     (1'b0),
    .restart    (1'b0),
    .test_lms   (in_w4[29]),
    .test_en    (in_w0[18]),
    .test_oen   (in_w2[30]),
    .test_hold  (in_w2[31]),
    .test_band  (in_w0[23:19]),
    .test_fine  (in_w0[31:24]),
    .test_frac  (in_w4[28:25]),
    .test_kr    (in_w2[19:0]),
    .test_k     (in_w3[15:0]),
    .test_inv_k (in_w3[31:16]),
    .c_off      (in_w1[28:21]),
    .rho        (in_w2[29:20]),
    .g_b        (in_w4[13:0]),
    .dith_wr    (in_w1[31]),
    .dith_in    (in_w1[30:29]),
    .gain_wr    (in_w4[24]),
    .alpha_in   (in_w4[19:14]),
    .beta_sh_in (in_w4[23:20]),
    .dtc_code, .band(band_c), .fine(fine_c), .clkout_en(clkout_c), .bias_byp, .state, .otw, .phi, .phi_valid, .int_err, .n_k,
    .locked, .cal_fail, .ref_lost_o, .kr_o(kr), .khat_o(khat), .invk_o(invk), .gb_o(gb)
  );

  // ---- the reset: the test register of the benches holds across the reset (pll_top's is reset with it, to the
  // parked codes that pll_ctrl's flops take), so until the first CLK_REF rise after the reset the wrapper shows
  // band, fine and CLKOUT as the test register sets them, as the logic before its timing rework showed them from the
  // first instant of the reset on; from that rise pll_ctrl's flops hold the same values (simulation only)
  logic       run_q;
  always_ff @(posedge in_w0[0] or negedge in_w0[1])
    if (!in_w0[1]) run_q <= 1'b0;
    else           run_q <= 1'b1;
  assign band      = run_q ? band_c : (in_w0[18] ? in_w0[23:19] : pll_pkg::BAND_RST);
  assign fine      = run_q ? fine_c : (in_w0[18] ? in_w0[31:24] : pll_pkg::FINE_RST);
  assign clkout_en = run_q ? clkout_c : (in_w0[18] & in_w2[30] & ~in_w0[17]);

  // ---- output words
  assign out_w0 = {int_err, state, clkout_en, fine, band, dtc_code};
  assign out_w1 = {3'd0, bias_byp, ref_lost_o, cal_fail, locked, phi_valid, n_k, phi};
  assign out_w2 = {kr, otw};
endmodule

`default_nettype wire
