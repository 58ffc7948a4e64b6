// =====================================================================================================
// tb_loop_latency: self-checking bench of the loop latency as built, measured in reference rises from a
// phase step at the TDC to the fine code and to the first DCO sample it moves, against pll_pkg's LOOP_LATENCY
// =====================================================================================================
`timescale 1ns/1ps
module tb_loop_latency;
  import pll_pkg::*;

  logic clk = 1'b0, rst_n = 1'b1;
  logic [7:0] tdc_a = 8'h0F, tdc_b = 8'h0F, tdc_c = 8'h0F;
  logic [6:0] cnt = 7'd37;
  localparam logic [20:0] FCW     = 21'd1178993;   // 17.99
  localparam logic [13:0] GB      = 14'd4095;      // G_b = 255.9 LSB/UI: a 3-level TDC step moves OTW > 1 LSB
  localparam int          STEP_T  = 90;            // copy b: TDC from n = 4 to 7 in cycle 90 (TRACK)
  localparam int          STEP_A  = 30;            // copy c: TDC from n = 4 to 1 in cycle 30 (ACQUIRE)
  int errors = 0, checks = 0;

  function automatic logic [7:0] therm(input int n);
    return 8'((1 << n) - 1);
  endfunction

  // ---- three copies of the logic: a steady, b and c with a phase step; everything else is the same
  logic [7:0]  code_a, code_b, code_c, fine_a, fine_b, fine_c;
  logic [4:0]  band_a, band_b, band_c;
  logic        cken_a, cken_b, cken_c, pv_a, pv_b, pv_c;
  logic [2:0]  st_a, st_b, st_c;
  logic [11:0] otw_a, otw_b, otw_c;
  logic signed [19:0] phi_a, phi_b, phi_c;
  logic signed [6:0]  ie_a, ie_b, ie_c;
  logic [3:0]  nk_a, nk_b, nk_c;

  pll_ctrl u_a (.clk, .rst_n, .tdc_q(tdc_a), .cnt, .ref_lost(1'b0), .fcw(FCW), .fcw_wr(1'b0), .restart(1'b0), .test_lms(1'b0), .test_en(1'b1),
    .test_oen(1'b0), .test_hold(1'b0), .test_frac(4'd0), .test_band(5'd20), .test_fine(8'd128),
    .test_kr(20'd301056), .test_k(16'd16735), .test_inv_k(16'd32081), .c_off(8'sd8), .rho(10'd392),
    .g_b(GB), .dith_wr(1'b0), .dith_in(2'd0), .gain_wr(1'b0), .alpha_in(6'd0), .beta_sh_in(4'd0),
    .dtc_code(code_a), .band(band_a), .fine(fine_a), .clkout_en(cken_a), .state(st_a), .otw(otw_a),
    .phi(phi_a), .phi_valid(pv_a), .int_err(ie_a), .n_k(nk_a));
  pll_ctrl u_b (.clk, .rst_n, .tdc_q(tdc_b), .cnt, .ref_lost(1'b0), .fcw(FCW), .fcw_wr(1'b0), .restart(1'b0), .test_lms(1'b0), .test_en(1'b1),
    .test_oen(1'b0), .test_hold(1'b0), .test_frac(4'd0), .test_band(5'd20), .test_fine(8'd128),
    .test_kr(20'd301056), .test_k(16'd16735), .test_inv_k(16'd32081), .c_off(8'sd8), .rho(10'd392),
    .g_b(GB), .dith_wr(1'b0), .dith_in(2'd0), .gain_wr(1'b0), .alpha_in(6'd0), .beta_sh_in(4'd0),
    .dtc_code(code_b), .band(band_b), .fine(fine_b), .clkout_en(cken_b), .state(st_b), .otw(otw_b),
    .phi(phi_b), .phi_valid(pv_b), .int_err(ie_b), .n_k(nk_b));
  pll_ctrl u_c (.clk, .rst_n, .tdc_q(tdc_c), .cnt, .ref_lost(1'b0), .fcw(FCW), .fcw_wr(1'b0), .restart(1'b0), .test_lms(1'b0), .test_en(1'b1),
    .test_oen(1'b0), .test_hold(1'b0), .test_frac(4'd0), .test_band(5'd20), .test_fine(8'd128),
    .test_kr(20'd301056), .test_k(16'd16735), .test_inv_k(16'd32081), .c_off(8'sd8), .rho(10'd392),
    .g_b(GB), .dith_wr(1'b0), .dith_in(2'd0), .gain_wr(1'b0), .alpha_in(6'd0), .beta_sh_in(4'd0),
    .dtc_code(code_c), .band(band_c), .fine(fine_c), .clkout_en(cken_c), .state(st_c), .otw(otw_c),
    .phi(phi_c), .phi_valid(pv_c), .int_err(ie_c), .n_k(nk_c));

  // ---- CLK_REF (rise m at 10 + 20*m ns) and the rise counter
  initial begin #10; forever begin clk = 1'b1; #10; clk = 1'b0; #10; end end
  int m = -1;
  always @(posedge clk) m <= m + 1;

  // ---- stimulus of cycle m, 8 ns after rise m: the count of a locked oscillator and the TDC readings
  always @(posedge clk) begin
    int mm;
    mm = m + 1;
    #8;
    if (mm >= 2) cnt = 7'((37 + ((longint'(mm - 2) * longint'(FCW)) >>> 16)) % 128);
    tdc_b = (mm >= STEP_T) ? therm(7) : therm(4);
    tdc_c = (mm >= STEP_A) ? therm(1) : therm(4);
  end

  // ---- the bench's DCO, as the phase-domain model has it: the phase sampled in cycle m is the sum of the
  // fine codes of the cycles before it (the code out after rise m runs the DCO until rise m+1)
  longint th_a = 0, th_b = 0, th_c = 0;
  int cap_b = -1, phi_rb = -1, otw_rb = -1, fine_rb = -1, smp_rb = -1;
  int cap_c = -1, phi_rc = -1, otw_rc = -1, fine_rc = -1, smp_rc = -1;
  int st_track_b = -1, st_track_c = -1;
  always @(posedge clk) begin
    #1;
    if (m >= 1) begin
      // samples of cycle m, before this cycle's codes act
      if (smp_rb < 0 && th_b != th_a) smp_rb = m;
      if (smp_rc < 0 && th_c != th_a) smp_rc = m;
      // first rise at which each register of the step's path differs from the steady copy
      if (cap_b  < 0 && u_b.u_pd.q3_q !== u_a.u_pd.q3_q) cap_b  = m;
      if (cap_c  < 0 && u_c.u_pd.q3_q !== u_a.u_pd.q3_q) cap_c  = m;
      if (phi_rb < 0 && phi_b  !== phi_a)  phi_rb  = m;
      if (phi_rc < 0 && phi_c  !== phi_a)  phi_rc  = m;
      if (otw_rb < 0 && otw_b  !== otw_a)  otw_rb  = m;
      if (otw_rc < 0 && otw_c  !== otw_a)  otw_rc  = m;
      if (fine_rb < 0 && fine_b !== fine_a) fine_rb = m;
      if (fine_rc < 0 && fine_c !== fine_a) fine_rc = m;
      if (st_track_b < 0 && st_b == 3'd6) st_track_b = m;
      if (st_track_c < 0 && st_c == 3'd6) st_track_c = m;
      th_a += longint'(fine_a); th_b += longint'(fine_b); th_c += longint'(fine_c);
    end
  end

  // ---- one step's figures: rises from the sampled edge k
  task automatic judge(input string what, input int k, input int cap, input int phr, input int otr,
                       input int fir, input int smp, output int n);
    n = fir - k;
    $display("%s: TDC step in cycle %0d: captured at rise %0d, phi at %0d, OTW at %0d, fine at %0d, first moved DCO sample %0d",
             what, k, cap, phr, otr, fir, smp);
    checks++;
    if (cap != k + 1) begin errors++; $display("FAIL %s: captured at rise %0d, not at k+1 = %0d", what, cap, k + 1); end
    checks++;
    if (!(phr > cap && fir > phr && otr == fir)) begin
      errors++; $display("FAIL %s: the path is out of order (capture %0d, phi %0d, OTW %0d, fine %0d)", what, cap, phr, otr, fir);
    end
    checks++;
    if (smp != fir + 1) begin
      errors++; $display("FAIL %s: the new fine code of rise %0d first moved the sample of cycle %0d, not %0d",
                         what, fir, smp, fir + 1);
    end
    checks++;
    if (n != LOOP_LATENCY) begin
      errors++; $display("FAIL %s: latency %0d cycles, pll_pkg::LOOP_LATENCY is %0d", what, n, LOOP_LATENCY);
    end
  endtask

  // ---- the case
  initial begin
    int n_t, n_a;
    #1 rst_n = 1'b0;
    #19 rst_n = 1'b1;                   // released at 20 ns, between rise 0 and rise 1
    wait (m == STEP_T + 12); #2;
    checks++;
    if (!(STEP_A + 8 < st_track_c) || !(st_track_b < STEP_T)) begin
      errors++; $display("FAIL the steps are not in ACQUIRE and TRACK: TRACK from rise %0d (b), %0d (c)", st_track_b, st_track_c);
    end
    judge("TRACK, up", STEP_T, cap_b, phi_rb, otw_rb, fine_rb, smp_rb, n_t);
    judge("ACQUIRE, down", STEP_A, cap_c, phi_rc, otw_rc, fine_rc, smp_rc, n_a);
    checks++;
    if (n_t != n_a) begin errors++; $display("FAIL latency %0d in TRACK, %0d in ACQUIRE", n_t, n_a); end
    else $display("latency_cycles = %0d", n_t);
    if (errors == 0) $display("PASS tb_loop_latency: %0d checks", checks);
    else             $display("FAIL tb_loop_latency: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
