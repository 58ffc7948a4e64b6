// =====================================================================================================
// tb_phase_acc: D_k and rem_k of phase_acc against a real-number reference over many PHRF values,
// the alignment of rem_k/d_k with their code at the capture, the clamp, and the dither's range and mean.
// The reference uses the arithmetic that phase_acc documents (PHRF to 12 bits, K^ to 6 fraction bits);
// a second check bounds the prediction against the exact (1 - PHRF)*K^ by 2^-12*K^ + 2^-6 steps.
// =====================================================================================================
`timescale 1ns/1ps
module tb_phase_acc;
  logic clk = 1'b0, rst_n = 1'b1, run_next = 1'b1, dith_wr = 1'b0;
  logic [20:0] fcw;
  logic [15:0] k_hat;
  logic signed [7:0] c_off;
  logic [1:0] dith_in = 2'd0;
  logic ovr = 1'b0;                      // pll_ctrl's override of the code (the states before ACQUIRE)
  logic [7:0] ovr_code = 8'd0;
  logic [7:0] dtc_code;
  logic [6:0] rri_cap;
  logic signed [7:0] rem_cap;
  logic signed [2:0] del_cap;
  logic [15:0] phrf_cap;
  logic valid_cap;
  int errors = 0, checks = 0;

  phase_acc dut (.*);
  always #10 clk = ~clk;

  // reference model of the accumulator: acc before rise j holds R_R of the code set at rise j
  logic [22:0] acc_ref;
  real y_ref, rem_ref;
  int  r_ref, d_ref;
  // codes out after a rise and their rem/del, to be met at the capture one rise later
  int  code_prev, del_prev;
  real rem_prev;
  logic [6:0] rri_prev;
  logic have_prev;

  real worst_pred = 0.0;
  task automatic check_cycle(input bit dither_on);
    real phrf, y_exact, bound;
    int  d_exp;
    phrf    = real'(acc_ref[15:0]) / 65536.0;
    y_ref   = (1.0 - real'(acc_ref[15:4]) / 4096.0) * real'(k_hat[15:2]) / 64.0;
    r_ref   = $rtoi($floor(y_ref + 0.5));
    rem_ref = y_ref - real'(r_ref);
    y_exact = (1.0 - phrf) * real'(k_hat) / 256.0;
    bound   = real'(k_hat) / 256.0 / 4096.0 + 1.0 / 64.0;
    checks++;
    if ($abs(y_ref - y_exact) > worst_pred) worst_pred = $abs(y_ref - y_exact);
    if ($abs(y_ref - y_exact) > bound) begin
      errors++; $display("FAIL prediction error %f steps over the bound %f", y_ref - y_exact, bound);
    end
    @(posedge clk); #1;
    // capture-side values: those of the code set one rise earlier
    if (have_prev) begin
      checks++;
      if ($abs(real'(rem_cap) / 256.0 - rem_prev) > 1.0/256.0 + 1e-9 || int'(del_cap) != del_prev
          || rri_cap !== rri_prev) begin
        errors++;
        if (errors < 10) $display("FAIL capture at %t: ", $time, "rem_cap %0d (ref %f) del_cap %0d (ref %0d) rri %0d (ref %0d)",
                                  rem_cap, rem_prev, del_cap, del_prev, rri_cap, rri_prev);
      end
    end
    // the dither that the DUT applied (dither off: 0, also when the code is clamped)
    d_exp = dither_on ? int'(dtc_code) - r_ref - int'(c_off) : 0;
    if (!dither_on) begin
      int dref;
      dref = r_ref + int'(c_off);
      if (dref < 0) dref = 0;
      if (dref > 255) dref = 255;
      checks++;
      if (int'(dtc_code) != dref) begin
        errors++;
        if (errors < 10) $display("FAIL D: phrf %f K %f c_off %0d: D %0d, ref %0d", phrf, real'(k_hat)/256.0,
                                  c_off, dtc_code, dref);
      end
    end
    code_prev = dtc_code; del_prev = d_exp; rem_prev = rem_ref; rri_prev = acc_ref[22:16];
    have_prev = 1'b1;
    acc_ref = acc_ref + {2'b00, fcw};
  endtask

  int hist [-2:2];
  initial begin
    fcw = {5'd17, 16'd64881}; k_hat = 16'd16735; c_off = 8'sd8;
    have_prev = 1'b0;
    // release reset between rises; acc_q is 0, so the code set at rise 1 is that of R_R = 0
    acc_ref = '0;
    #1 rst_n = 1'b0;   // a falling edge, so the asynchronous reset acts
    #4 rst_n = 1'b1;
    // dither off for the arithmetic: written at rise 1 (the code of rise 1 still has the reset +-1)
    dith_in = 2'd0; dith_wr = 1'b1;
    check_cycle(1'b1);
    dith_wr = 1'b0;
    // many PHRF values at several K^ and FCW values
    for (int set = 0; set < 12; set++) begin
      fcw   = 21'({5'd9 + 5'(set % 10), 16'($urandom)});
      k_hat = 16'(8192 + ($urandom % 45000));        // K^ from 32 to 207
      c_off = 8'(int'($urandom % 24) - 4);
      for (int k = 0; k < 400; k++) check_cycle(1'b0);
    end
    // clamp at both ends (dither off)
    k_hat = 16'(200*256); c_off = 8'sd127;
    for (int k = 0; k < 200; k++) check_cycle(1'b0);
    k_hat = 16'(40*256); c_off = -8'sd128;
    for (int k = 0; k < 200; k++) check_cycle(1'b0);
    // dither +-1 and +-2: range and mean (the D check is off, the capture check stays on)
    for (int mode = 1; mode <= 2; mode++) begin
      k_hat = 16'd16735; c_off = 8'sd8; fcw = {5'd17, 16'd64881};
      // write the mode at the next rise (the code set at that rise still has the old mode)
      dith_in = 2'(mode); dith_wr = 1'b1;
      check_cycle(1'b1);
      dith_wr = 1'b0;
      for (int i = -2; i <= 2; i++) hist[i] = 0;
      begin
        int sum, n, bad;
        sum = 0; n = 0; bad = 0;
        for (int k = 0; k < 4000; k++) begin
          int d;
          check_cycle(1'b1);
          d = del_prev;
          if (k < 2) continue;
          if (d < -mode || d > mode) bad++;
          else hist[d]++;
          sum += d; n++;
        end
        checks++;
        if (bad != 0 || $abs(real'(sum)/real'(n)) > 0.05 || hist[mode] == 0 || hist[-mode] == 0 || hist[0] == 0) begin
          errors++;
          $display("FAIL dither mode %0d: out of range %0d, mean %f, hist %0d %0d %0d %0d %0d", mode, bad,
                   real'(sum)/real'(n), hist[-2], hist[-1], hist[0], hist[1], hist[2]);
        end else
          $display("dither mode %0d: mean %f, hist %0d %0d %0d %0d %0d", mode, real'(sum)/real'(n),
                   hist[-2], hist[-1], hist[0], hist[1], hist[2]);
      end
    end
    $display("worst prediction error against the exact product: %f steps", worst_pred);
    if (errors == 0) $display("PASS tb_phase_acc: %0d checks", checks);
    else             $display("FAIL tb_phase_acc: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
