// =====================================================================================================
// tb_ctrl_identity: the first loop's pll_ctrl (ref_pll_ctrl, from the commit that the loop benches signed
// off on) and the present one side by side in the test mode, every output compared at every cycle
// =====================================================================================================
// Needs the reference sources that `make rtl-identity REF=commit` writes from git (ref_*: the modules renamed). Runs of
// random register values, each from a reset: a random TDC word and either a random or a locked count with
// rare slips, the hold bit, dither and gain writes, REF_LOST pulses and FCW changes at random cycles.
`timescale 1ns/1ps
module tb_ctrl_identity;
  localparam int RUNS = 12;
  localparam int CYC  = 1500;            // cycles a run
  logic clk = 1'b0, rst_n = 1'b1;

  // ---- inputs, shared
  logic [7:0]  tdc_q = '0;
  logic [6:0]  cnt = '0;
  logic        ref_lost = 1'b0, test_oen = 1'b0, test_hold = 1'b0, dith_wr = 1'b0, gain_wr = 1'b0;
  logic [20:0] fcw = 21'd1178993;
  logic [4:0]  test_band = 5'd20;
  logic [7:0]  test_fine = 8'd128;
  logic [3:0]  test_frac = 4'd0, beta_sh_in = 4'd0;
  logic [19:0] test_kr = 20'd301056;
  logic [15:0] test_k = 16'd16735, test_inv_k = 16'd32081;
  logic signed [7:0] c_off = 8'sd8;
  logic [9:0]  rho = 10'd392;
  logic [11:0] g_b = 12'd1888;
  logic [1:0]  dith_in = 2'd0;
  logic [5:0]  alpha_in = 6'd0;

  // ---- outputs: r = reference, n = new
  logic [7:0]  code_r, code_n, fine_r, fine_n;
  logic [4:0]  band_r, band_n;
  logic        cken_r, cken_n, pv_r, pv_n;
  logic [2:0]  st_r, st_n;
  logic [11:0] otw_r, otw_n;
  logic signed [19:0] phi_r, phi_n;
  logic signed [6:0]  ie_r, ie_n;
  logic [3:0]  nk_r, nk_n;

  ref_pll_ctrl u_r (.clk, .rst_n, .tdc_q, .cnt, .ref_lost, .fcw, .test_en(1'b1), .test_oen, .test_hold,
    .test_band, .test_fine, .test_frac, .test_kr, .test_k, .test_inv_k, .c_off, .rho, .g_b, .dith_wr,
    .dith_in, .gain_wr, .alpha_in, .beta_sh_in,
    .dtc_code(code_r), .band(band_r), .fine(fine_r), .clkout_en(cken_r), .state(st_r), .otw(otw_r),
    .phi(phi_r), .phi_valid(pv_r), .int_err(ie_r), .n_k(nk_r));
  pll_ctrl u_n (.clk, .rst_n, .tdc_q, .cnt, .ref_lost, .fcw, .fcw_wr(1'b0), .restart(1'b0),
    .test_en(1'b1), .test_oen, .test_hold, .test_lms(1'b0),
    .test_band, .test_fine, .test_frac, .test_kr, .test_k, .test_inv_k, .c_off, .rho, .g_b, .dith_wr,
    .dith_in, .gain_wr, .alpha_in, .beta_sh_in,
    .dtc_code(code_n), .band(band_n), .fine(fine_n), .clkout_en(cken_n), .state(st_n), .otw(otw_n),
    .phi(phi_n), .phi_valid(pv_n), .int_err(ie_n), .n_k(nk_n),
    .locked(), .cal_fail(), .ref_lost_o(), .kr_o(), .khat_o(), .invk_o(), .gb_o());

  // ---- CLK_REF
  initial begin #10; forever begin clk = 1'b1; #10; clk = 1'b0; #10; end end

  // ---- comparison at every fall (and 1 ns after each input change below)
  int compared = 0, diffs = 0, track_cycles = 0, held_cycles = 0;
  logic armed = 1'b0;
  logic risen = 1'b0;                    // a rise since the last reset
  always @(posedge clk or negedge rst_n) risen <= rst_n;
  logic gw1 = 1'b0, gw2 = 1'b0;          // a gain write taken at the rise before last: A = (alpha + beta)*G_b
  always @(posedge clk) begin gw1 <= gain_wr; gw2 <= gw1; end   // follows one rise later than the first loop's u
  logic oen_r = 1'b0;                    // TEST_OEN at the last rise: CLKOUT's flop takes a change at the next rise
  always @(posedge clk) oen_r <= test_oen;
  task automatic compare(input string where);
    int df, dw;
    logic bad;
    compared++;
    // since the logic's timing rework: fine within one code and OTW within 4 of its Q.4 LSBs (the first loop's three truncations
    // reach 0.19 LSB at G_b = 255.9; the Sigma-Delta now takes 12 fraction bits), and band and fine from the first
    // rise after the reset on (their flops reset to the parked codes)
    df  = int'(fine_r) - int'(fine_n);
    dw  = int'(otw_r) - int'(otw_n);
    bad = ({code_r, st_r, phi_r, pv_r, ie_r, nk_r} !== {code_n, st_n, phi_n, pv_n, ie_n, nk_n});
    if (risen && cken_r !== cken_n && oen_r === test_oen) bad = 1'b1;
    if (risen && (band_r !== band_n || (!gw2 && (df > 1 || df < -1)))) bad = 1'b1;
    if (!gw2 && (dw > 4 || dw < -4)) bad = 1'b1;
    if (risen && (^{otw_n, fine_n}) === 1'bx) bad = 1'b1;
    if (bad) begin
      diffs++;
      if (diffs <= 5)
        $display("FAIL %s at %t: ref code %0d band %0d fine %0d cken %b st %0d otw %0d phi %0d pv %b ie %0d nk %0d / new code %0d band %0d fine %0d cken %b st %0d otw %0d phi %0d pv %b ie %0d nk %0d",
                 where, $time, code_r, band_r, fine_r, cken_r, st_r, otw_r, phi_r, pv_r, ie_r, nk_r,
                 code_n, band_n, fine_n, cken_n, st_n, otw_n, phi_n, pv_n, ie_n, nk_n);
    end
  endtask
  always @(negedge clk) if (armed) begin
    compare("fall");
    if (st_r == 3'd6) track_cycles++;
    if (test_hold) held_cycles++;
  end

  // ---- seeded stimulus: inputs change 8 ns after each rise (the analog side's timing)
  int unsigned seed = 32'd20261219;
  function automatic int unsigned rnd(input int unsigned n);
    seed = seed * 32'd1664525 + 32'd1013904223;
    return (seed >> 8) % n;
  endfunction

  int k = 0, locked_cnt = 0, off = 0;
  logic [6:0] base = 7'd37;
  task automatic run_one(input int r);
    logic [15:0] kk;
    // register values of this run, inside the ranges the registers allow
    fcw        = 21'(32'h90000 + rnd(32'h90001));            // 9.0 .. 18.0
    kk         = 16'(8192 + rnd(40000));                        // K^ 32 .. 188
    test_k     = kk;
    test_inv_k = 16'((64'd1 << 29) / kk);
    test_kr    = 20'(rnd(1 << 20));
    test_band  = 5'(rnd(32));
    test_fine  = 8'(rnd(256));
    test_frac  = 4'(rnd(16));
    c_off      = 8'(rnd(256));
    rho        = 10'(rnd(1024));
    // G_b of 32 LSB/UI and more: 8 UI then spans the fine range, so that the first loop's limit of u = alpha*phi +
    // beta*S to +-8 UI and the present limit of T = beta*S to +-8 UI both meet the rail (doc/notes/rtl-loop-datapath.md)
    g_b        = 12'(512 + rnd(3584));   // the first loop's 12 bits (the new port pads them)
    test_oen   = rnd(2) == 1;
    test_hold  = (r % 3) == 1;
    locked_cnt = (r % 2 == 0);
    base       = 7'(rnd(128));
    // reset, released between two rises
    @(negedge clk); rst_n = 1'b0; #1; compare("reset");
    repeat (2) @(negedge clk);
    #5 rst_n = 1'b1;
    for (int c = 0; c < CYC; c++) begin
      @(posedge clk); #8;
      // TDC: random, or a thermometer near mid-scale
      if (rnd(4) == 0) tdc_q = 8'(rnd(256));
      else             tdc_q = 8'((1 << (2 + rnd(5))) - 1);
      // count: a locked oscillator with rare slips, or random
      if (locked_cnt) begin
        if (c > 600 && rnd(1500) == 0) off = off + int'(rnd(5)) - 2;
        cnt = 7'(int'(base) + off + int'((longint'(c - 1) * longint'(fcw)) >>> 16));  // R_R,I of the cycle
      end else cnt = 7'(rnd(128));
      // events
      dith_wr = rnd(97) == 0;  dith_in = 2'(rnd(4));
      gain_wr = rnd(89) == 0;  alpha_in = 6'(rnd(64)); beta_sh_in = 4'(6 + rnd(8));
      if (rnd(150) == 0) test_hold = ~test_hold;
      if (rnd(300) == 0) test_oen = ~test_oen;
      if (!locked_cnt && rnd(400) == 0) fcw = 21'(32'h90000 + rnd(32'h90001));
      ref_lost = rnd(250) == 0;
      #1 compare("inputs");
    end
  endtask

  initial begin
    armed = 1'b1;
    for (int r = 0; r < RUNS; r++) run_one(r);
    @(negedge clk);
    $display("cycles_compared = %0d (%0d in TRACK, %0d with the hold bit)", compared, track_cycles,
             held_cycles);
    if (diffs == 0 && track_cycles > 1000 && held_cycles > 1000)
      $display("PASS tb_ctrl_identity: %0d checks", compared);
    else
      $display("FAIL tb_ctrl_identity: %0d of %0d comparisons differ (TRACK %0d, held %0d cycles)",
               diffs, compared, track_cycles, held_cycles);
    $finish;
  end
endmodule
