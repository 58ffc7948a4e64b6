// =====================================================================================================
// tb_pll_hold: self-checking bench of the test register's hold bit (V2): the loop open with the fine code
// dithering around OTW_0 while everything else runs as without it, and the loop closed again from OTW_0
// =====================================================================================================
`timescale 1ns/1ps
module tb_pll_hold;
  logic clk = 1'b0, rst_n = 1'b1, hold = 1'b1;
  logic [7:0] tdc_h = 8'h0F, tdc_g = 8'h0F;
  logic [6:0] cnt = 7'd37;
  localparam logic [20:0] FCW     = 21'd1178993;   // 17.99
  localparam logic [13:0] GB      = 14'd1888;      // G_b = 118 LSB/UI (UQ10.4)
  localparam logic [3:0]  FRAC    = 4'd5;          // OTW_0 = 128 + 5/16: the Sigma-Delta dithers 128/129
  localparam int          OTW0    = 128*16 + 5;
  localparam int          REL_TDC = 200;           // TDC steady from this cycle: n = 7 in h, n = 1 in g
  localparam int          RELEASE = 400;           // first rise without the hold
  localparam int          NPOST   = 200;           // cycles checked after the release
  int errors = 0, checks = 0;

  function automatic logic [7:0] therm(input int n);
    return 8'((1 << n) - 1);
  endfunction

  // ---- h: held, then asked up; f: the same without the hold; g: held, then asked down
  logic [7:0]  code_h, code_f, code_g, fine_h, fine_f, fine_g;
  logic [4:0]  band_h, band_f, band_g;
  logic        cken_h, cken_f, cken_g, pv_h, pv_f, pv_g;
  logic [2:0]  st_h, st_f, st_g;
  logic [11:0] otw_h, otw_f, otw_g;
  logic signed [19:0] phi_h, phi_f, phi_g;
  logic signed [6:0]  ie_h, ie_f, ie_g;
  logic [3:0]  nk_h, nk_f, nk_g;
  logic        lk_h, cf_h, rl_h;
  logic [19:0] kr_h;

  pll_ctrl u_h (.clk, .rst_n, .tdc_q(tdc_h), .cnt, .ref_lost(1'b0), .fcw(FCW), .fcw_wr(1'b0), .restart(1'b0), .test_lms(1'b0), .test_en(1'b1),
    .test_oen(1'b0), .test_hold(hold), .test_frac(FRAC), .test_band(5'd20), .test_fine(8'd128),
    .test_kr(20'd301056), .test_k(16'd16735), .test_inv_k(16'd32081), .c_off(8'sd8), .rho(10'd392),
    .g_b(GB), .dith_wr(1'b0), .dith_in(2'd0), .gain_wr(1'b0), .alpha_in(6'd0), .beta_sh_in(4'd0),
    .dtc_code(code_h), .band(band_h), .fine(fine_h), .clkout_en(cken_h), .state(st_h), .otw(otw_h),
    .phi(phi_h), .phi_valid(pv_h), .int_err(ie_h), .n_k(nk_h), .locked(lk_h), .cal_fail(cf_h),
    .ref_lost_o(rl_h), .kr_o(kr_h));
  pll_ctrl u_f (.clk, .rst_n, .tdc_q(tdc_h), .cnt, .ref_lost(1'b0), .fcw(FCW), .fcw_wr(1'b0), .restart(1'b0), .test_lms(1'b0), .test_en(1'b1),
    .test_oen(1'b0), .test_hold(1'b0), .test_frac(FRAC), .test_band(5'd20), .test_fine(8'd128),
    .test_kr(20'd301056), .test_k(16'd16735), .test_inv_k(16'd32081), .c_off(8'sd8), .rho(10'd392),
    .g_b(GB), .dith_wr(1'b0), .dith_in(2'd0), .gain_wr(1'b0), .alpha_in(6'd0), .beta_sh_in(4'd0),
    .dtc_code(code_f), .band(band_f), .fine(fine_f), .clkout_en(cken_f), .state(st_f), .otw(otw_f),
    .phi(phi_f), .phi_valid(pv_f), .int_err(ie_f), .n_k(nk_f));
  pll_ctrl u_g (.clk, .rst_n, .tdc_q(tdc_g), .cnt, .ref_lost(1'b0), .fcw(FCW), .fcw_wr(1'b0), .restart(1'b0), .test_lms(1'b0), .test_en(1'b1),
    .test_oen(1'b0), .test_hold(hold), .test_frac(FRAC), .test_band(5'd20), .test_fine(8'd128),
    .test_kr(20'd301056), .test_k(16'd16735), .test_inv_k(16'd32081), .c_off(8'sd8), .rho(10'd392),
    .g_b(GB), .dith_wr(1'b0), .dith_in(2'd0), .gain_wr(1'b0), .alpha_in(6'd0), .beta_sh_in(4'd0),
    .dtc_code(code_g), .band(band_g), .fine(fine_g), .clkout_en(cken_g), .state(st_g), .otw(otw_g),
    .phi(phi_g), .phi_valid(pv_g), .int_err(ie_g), .n_k(nk_g));

  // ---- w: the d_cosim wrapper with h's inputs, the hold on in_w2[31]
  logic [31:0] in_w0, in_w1, in_w2, in_w3, in_w4, out_w0, out_w1, out_w2;
  assign in_w0 = {8'd128, 5'd20, 1'b1, 1'b0, cnt, tdc_h, rst_n, clk};
  assign in_w1 = {1'b0, 2'd0, 8'd8, FCW};
  assign in_w2 = {hold, 1'b0, 10'd392, 20'd301056};
  assign in_w3 = {16'd32081, 16'd16735};
  assign in_w4 = {3'd0, FRAC, 1'b0, 4'd0, 6'd0, GB};
  pll_cosim u_w (.*);

  // ---- CLK_REF (rise m at 10 + 20*m ns) and the rise counter
  initial begin #10; forever begin clk = 1'b1; #10; clk = 1'b0; #10; end end
  int m = -1;
  always @(posedge clk) m <= m + 1;

  // ---- stimulus of cycle m, 8 ns after rise m: a locked count, a seeded random TDC, then a steady one
  int unsigned lcg = 32'd12345;
  always @(posedge clk) begin
    int mm, n;
    mm = m + 1;
    #8;
    if (mm >= 2) cnt = 7'((37 + ((longint'(mm - 2) * longint'(FCW)) >>> 16)) % 128);
    lcg = lcg * 32'd1103515245 + 32'd12345;
    n = int'((lcg >> 16) % 9);
    tdc_h = (mm >= REL_TDC) ? therm(7) : therm(n);
    tdc_g = (mm >= REL_TDC) ? therm(1) : therm(n);
    if (mm == RELEASE - 1) hold = 1'b0;
  end

  // ---- checks at every rise
  int held_sum = 0, held_n = 0, fine_lo = 999, fine_hi = -1, otw_bad = 0, twin_bad = 0, wrap_bad = 0;
  int phi_pos = 0, phi_neg = 0, phi_zero = 0, free_moved = 0, track_rise = -1, st1 = -1;
  int post_sum_h = 0, post_sum_g = 0, post_n = 0, dir_bad = 0;
  real s_h = 0.0, s_g = 0.0, prev_h = 0.0, prev_g = 0.0, worst_pi = 0.0;
  always @(posedge clk) begin
    #1;
    if (m == 1) st1 = int'(st_h);
    if (m >= 1 && track_rise < 0 && st_h == 3'd6) track_rise = m;
    // the wrapper is h, bit for bit, from the first rise after the reset; in the reset it shows the test
    // register's band and fine (and h the parked codes)
    if (m == 0 && (out_w0[12:8] !== 5'd20 || out_w0[20:13] !== 8'd128)) wrap_bad++;
    if (m >= 1 && (out_w0 !== {ie_h, st_h, cken_h, fine_h, band_h, code_h} ||
                   out_w1 !== {4'd0, rl_h, cf_h, lk_h, pv_h, nk_h, phi_h} || out_w2 !== {kr_h, otw_h}))
      wrap_bad++;
    if (m >= 1 && m < RELEASE) begin
      // held: OTW at OTW_0, fine on the two codes around it with OTW_0's mean
      if (otw_h !== 12'(OTW0) || otw_g !== 12'(OTW0)) otw_bad++;
      if (int'(fine_h) < fine_lo) fine_lo = int'(fine_h);
      if (int'(fine_h) > fine_hi) fine_hi = int'(fine_h);
      if (m >= 2 && held_n < 16*24) begin held_sum += int'(fine_h); held_n++; end
      // everything else as without the hold
      if ({code_h, band_h, cken_h, st_h, phi_h, pv_h, ie_h, nk_h} !==
          {code_f, band_f, cken_f, st_f, phi_f, pv_f, ie_f, nk_f}) twin_bad++;
      if (pv_h) begin
        if (phi_h > 0) phi_pos++; else if (phi_h < 0) phi_neg++; else phi_zero++;
      end
      if (otw_f !== 12'(OTW0)) free_moved++;
    end
    if (m >= RELEASE && m < RELEASE + NPOST) begin
      // released: OTW = OTW_0 + G_b*(alpha*phi + beta*S) from S = 0, on the phi registered one rise earlier
      real want_h, want_g;
      s_h += prev_h; s_g += prev_g;
      want_h = real'(OTW0)/16.0 + real'(GB)/16.0 * (5.0/64.0 * prev_h + 2.0**-11 * s_h);
      want_g = real'(OTW0)/16.0 + real'(GB)/16.0 * (5.0/64.0 * prev_g + 2.0**-11 * s_g);
      if ($abs(real'(otw_h)/16.0 - want_h) > worst_pi) worst_pi = $abs(real'(otw_h)/16.0 - want_h);
      if ($abs(real'(otw_g)/16.0 - want_g) > worst_pi) worst_pi = $abs(real'(otw_g)/16.0 - want_g);
      if (!(phi_h > 0 && phi_g < 0)) dir_bad++;
      if (m >= RELEASE + 8) begin post_sum_h += int'(fine_h); post_sum_g += int'(fine_g); post_n++; end
    end
    prev_h = real'(phi_h) / 4096.0; prev_g = real'(phi_g) / 4096.0;
  end

  // ---- the verdict
  initial begin
    real mean_h, mean_g;
    #1 rst_n = 1'b0;
    #19 rst_n = 1'b1;                   // released at 20 ns, between rise 0 and rise 1
    wait (m == RELEASE + NPOST + 2); #2;
    checks++;
    if (st1 != 5 || track_rise != 68) begin
      errors++; $display("FAIL sequence with the hold: state %0d after rise 1, TRACK from rise %0d (expected 5, 68)", st1, track_rise);
    end
    checks++;
    if (otw_bad != 0) begin errors++; $display("FAIL held OTW left OTW_0 in %0d cycles", otw_bad); end
    checks++;
    if (fine_lo != 128 || fine_hi != 129 || held_sum * 16 - held_n * OTW0 > 16 || held_n * OTW0 - held_sum * 16 > 16) begin
      errors++; $display("FAIL held fine: codes %0d..%0d, mean %f over %0d cycles, OTW_0 %f", fine_lo, fine_hi,
                         real'(held_sum)/real'(held_n), held_n, real'(OTW0)/16.0);
    end else
      $display("held: fine %0d..%0d, mean %f over %0d cycles (OTW_0 %f)", fine_lo, fine_hi,
               real'(held_sum)/real'(held_n), held_n, real'(OTW0)/16.0);
    checks++;
    if (twin_bad != 0) begin errors++; $display("FAIL held copy differs from the free one outside the fine code in %0d cycles", twin_bad); end
    checks++;
    if (phi_pos < 50 || phi_neg < 50 || phi_zero > 20) begin
      errors++; $display("FAIL phi while held: %0d positive, %0d negative, %0d zero", phi_pos, phi_neg, phi_zero);
    end else
      $display("held: phi %0d positive, %0d negative, %0d zero; the free copy's OTW left OTW_0 in %0d cycles",
               phi_pos, phi_neg, phi_zero, free_moved);
    checks++;
    if (free_moved < 100) begin errors++; $display("FAIL the free copy's OTW left OTW_0 in only %0d cycles", free_moved); end
    checks++;
    if (wrap_bad != 0) begin errors++; $display("FAIL pll_cosim (hold on in_w2[31]) differs from pll_ctrl in %0d cycles", wrap_bad); end
    checks++;
    if (worst_pi > 0.2) begin errors++; $display("FAIL after the release: OTW off the PI from OTW_0 and S = 0 by %f LSB", worst_pi); end
    mean_h = real'(post_sum_h) / real'(post_n); mean_g = real'(post_sum_g) / real'(post_n);
    checks++;
    if (dir_bad != 0 || mean_h < real'(OTW0)/16.0 + 0.5 || mean_g > real'(OTW0)/16.0 - 0.5 ||
        int'(otw_h) < OTW0 + 16 || int'(otw_g) > OTW0 - 16) begin
      errors++; $display("FAIL after the release: mean fine %f (phi > 0), %f (phi < 0), last OTW %f, %f, %0d sign faults",
                         mean_h, mean_g, real'(otw_h)/16.0, real'(otw_g)/16.0, dir_bad);
    end else
      $display("released: OTW within %f LSB of the PI from OTW_0; mean fine %f with phi > 0, %f with phi < 0",
               worst_pi, mean_h, mean_g);
    if (errors == 0) $display("PASS tb_pll_hold: %0d checks", checks);
    else             $display("FAIL tb_pll_hold: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
