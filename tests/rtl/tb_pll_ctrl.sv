// =====================================================================================================
// tb_pll_ctrl: self-checking bench of the logic's top in Icarus (four-state): reset, the test-register
// start in ACQUIRE (R6), ACQUIRE -> TRACK, clkout_en and ref_lost, and WAIT_BIAS's parked outputs without test_en
// =====================================================================================================
// the latency is measured in tb_loop_latency, the hold bit in tb_pll_hold
`timescale 1ns/1ps
module tb_pll_ctrl;
  logic clk = 1'b0, rst_n = 1'b1, ref_lost = 1'b0;
  logic [7:0] tdc_a = 8'h0F;
  logic [6:0] cnt = 7'd37;
  localparam logic [20:0] FCW = 21'd1178993;     // 17.99001
  int errors = 0, checks = 0;

  // ---- copy a: test_en set; copy c: test_en clear
  logic [7:0]  code_a, fine_a;
  logic [4:0]  band_a;
  logic        cken_a, pv_a;
  logic [2:0]  st_a;
  logic [11:0] otw_a;
  logic signed [19:0] phi_a;
  logic signed [6:0]  ie_a;
  logic [3:0]  nk_a;

  pll_ctrl u_a (.clk, .rst_n, .tdc_q(tdc_a), .cnt, .ref_lost, .fcw(FCW), .fcw_wr(1'b0), .restart(1'b0), .test_lms(1'b0), .test_en(1'b1), .test_oen(1'b0),
    .test_hold(1'b0), .test_frac(4'd0),
    .test_band(5'd20), .test_fine(8'd128), .test_kr(20'd301056), .test_k(16'd16735),
    .test_inv_k(16'd32081), .c_off(8'sd8), .rho(10'd392), .g_b(14'd1888), .dith_wr(1'b0),
    .dith_in(2'd0), .gain_wr(1'b0), .alpha_in(6'd0), .beta_sh_in(4'd0),
    .dtc_code(code_a), .band(band_a), .fine(fine_a), .clkout_en(cken_a), .state(st_a), .otw(otw_a),
    .phi(phi_a), .phi_valid(pv_a), .int_err(ie_a), .n_k(nk_a));

  logic [7:0]  code_c, fine_c;
  logic [4:0]  band_c;
  logic        cken_c, pv_c;
  logic [2:0]  st_c;
  logic [11:0] otw_c;
  logic signed [19:0] phi_c;
  logic signed [6:0]  ie_c;
  logic [3:0]  nk_c;
  pll_ctrl u_c (.clk, .rst_n, .tdc_q(tdc_a), .cnt, .ref_lost, .fcw(FCW), .fcw_wr(1'b0), .restart(1'b0), .test_lms(1'b0), .test_en(1'b0), .test_oen(1'b0),
    .test_hold(1'b0), .test_frac(4'd0),
    .test_band(5'd20), .test_fine(8'd100), .test_kr(20'd301056), .test_k(16'd16735),
    .test_inv_k(16'd32081), .c_off(8'sd8), .rho(10'd392), .g_b(14'd1888), .dith_wr(1'b0),
    .dith_in(2'd0), .gain_wr(1'b0), .alpha_in(6'd0), .beta_sh_in(4'd0),
    .dtc_code(code_c), .band(band_c), .fine(fine_c), .clkout_en(cken_c), .state(st_c), .otw(otw_c),
    .phi(phi_c), .phi_valid(pv_c), .int_err(ie_c), .n_k(nk_c));

  // ---- CLK_REF: rise m at 10 + 20*m ns
  initial begin #10; forever begin clk = 1'b1; #10; clk = 1'b0; #10; end end

  // ---- unknown outputs, checked at every falling edge from the reset on
  logic armed = 1'b0;
  always @(negedge clk) if (armed) begin
    checks++;
    // reduction XOR is X if any bit is X or Z ($isunknown in Icarus 13 misreads vectors over 128 bits)
    if ((^{code_a, band_a, fine_a, cken_a, st_a, otw_a, phi_a, pv_a, ie_a, nk_a,
           code_c, band_c, fine_c, cken_c, st_c, otw_c, phi_c, pv_c, ie_c, nk_c}) === 1'bx) begin
      errors++;
      if (errors < 5) $display("FAIL unknown output at %t: code %b band %b fine %b clkout_en %b state %b otw %b phi %b phi_valid %b int_err %b n_k %b",
                               $time, code_a, band_a, fine_a, cken_a, st_a, otw_a, phi_a, pv_a, ie_a, nk_a);
    end
  end

  // ---- rise counter and the counter stimulus of a locked oscillator, 8 ns after rise m
  int m = -1;
  always @(posedge clk) begin
    m <= m + 1;
  end
  always @(posedge clk) begin
    int mm;
    mm = m + 1;          // the rise that just happened
    #8;
    if (mm >= 2) cnt = 7'((37 + ((longint'(mm - 2) * longint'(FCW)) >>> 16)) % 128);
  end

  int track_rise = -1;
  int ie_bad = 0;
  always @(posedge clk) begin
    #1;
    if (m >= 1 && st_a == 3'd6 && track_rise < 0) track_rise = m;
    if (pv_a && ie_a != 7'sd0) ie_bad++;
  end

  // ---- the cases
  initial begin
    #1 rst_n = 1'b0; armed = 1'b1;
    #19 rst_n = 1'b1;                   // released at 20 ns, between rise 0 and rise 1
    @(posedge clk); #1;                 // rise 1
    checks++;
    if (st_a != 3'd5) begin errors++; $display("FAIL R6: state %0d after rise 1, expected ACQUIRE (5)", st_a); end
    if (band_a != 5'd20 || fine_a != 8'd128) begin
      errors++; checks++; $display("FAIL test register: band %0d fine %0d", band_a, fine_a);
    end
    // first valid phase (rise 4): integer error 0 after the load
    repeat (3) @(posedge clk); #1;
    checks++;
    if (!pv_a || ie_a != 7'sd0) begin errors++; $display("FAIL first capture: phi_valid %b integer error %0d", pv_a, ie_a); end
    checks++;
    if (cken_a) begin errors++; $display("FAIL clkout_en set in ACQUIRE"); end
    wait (m == 130); #2;
    checks++;
    if (track_rise != 68) begin errors++; $display("FAIL ACQUIRE -> TRACK at rise %0d, expected 68", track_rise); end
    checks++;
    if (ie_bad != 0) begin errors++; $display("FAIL integer error nonzero in %0d cycles", ie_bad); end
    checks++;
    // without test_en the sequence waits for the bias (WAIT_BIAS, 2048 cycles) with the codes parked
    if (st_c != 3'd1 || band_c != 5'd16 || fine_c != 8'd128 || otw_c != 12'd2048 || cken_c || pv_c ||
        code_c != 8'd0) begin
      errors++; $display("FAIL without test_en: state %0d band %0d fine %0d otw %0d code %0d", st_c, band_c,
                         fine_c, otw_c, code_c);
    end
    checks++;
    if (!cken_a) begin errors++; $display("FAIL clkout_en low in TRACK"); end
    ref_lost = 1'b1; #1;
    checks++;
    if (cken_a) begin errors++; $display("FAIL clkout_en stays with ref_lost"); end
    ref_lost = 1'b0;
    // reset again in TRACK: back to RESET at once, outputs known
    @(negedge clk); rst_n = 1'b0; #1;
    checks++;
    if (st_a != 3'd0 || cken_a || code_a != 8'd0) begin
      errors++; $display("FAIL reset in TRACK: state %0d clkout_en %b code %0d", st_a, cken_a, code_a);
    end
    @(negedge clk);
    if (errors == 0) $display("PASS tb_pll_ctrl: %0d checks", checks);
    else             $display("FAIL tb_pll_ctrl: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
