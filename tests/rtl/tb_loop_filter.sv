// =====================================================================================================
// tb_loop_filter: self-checking bench of the PI filter: steps of both signs at the reset gains 5/64 and
// 2^-11, written gains, the preload, the rail with its anti-windup, and the 12 fraction bits of the next OTW
// =====================================================================================================
`timescale 1ns/1ps
module tb_loop_filter;
  logic clk = 1'b0, rst_n = 1'b1, preload = 1'b1, gain_wr = 1'b0;
  logic [11:0] otw0_in = 12'd2048;       // 128.0
  logic signed [15:0] phi_lf = '0;       // Q3.12 UI (phase_det's limited copy)
  logic [13:0] g_b = 14'd1888;           // 118.0
  logic [5:0]  alpha_in = '0;
  logic [3:0]  beta_sh_in = '0;
  logic [11:0] sd_acc = 12'd0;          // the Sigma-Delta's accumulator: 0 here, so sd_sum is the next OTW
  logic [20:0] sd_sum;
  logic        rail_hi, rail_lo;
  logic [11:0] otw;
  real worst_fine = 0.0;                 // |otw_d - reference| in fine LSB, UQ8.12 against the real PI
  int errors = 0, checks = 0;

  loop_filter dut (.*);
  always #10 clk = ~clk;

  // ---- a phase step of phi_code (Q.12) for ncyc cycles from a fresh preload, each OTW against the PI sum
  task automatic step(input string what, input int phi_code, input int ncyc, input real alpha,
                      input real beta, input real tol_lsb);
    real g, ph, want, got, worst, want_n;
    worst = 0.0;
    g = real'(g_b) / 16.0; ph = real'(phi_code) / 4096.0;
    @(negedge clk); preload = 1'b1; phi_lf = '0;
    @(negedge clk); preload = 1'b0;
    @(negedge clk);
    phi_lf = 16'(phi_code);
    for (int k = 1; k <= ncyc; k++) begin
      @(posedge clk); #1;
      got  = real'(otw) / 16.0;
      want = real'(otw0_in) / 16.0 + g * (alpha * ph + beta * real'(k) * ph);
      if (want > 255.9375) want = 255.9375;
      if (want < 0.0)      want = 0.0;
      if ($abs(got - want) > worst) worst = $abs(got - want);
      // the next OTW with its 12 fraction bits, off the rails (the Sigma-Delta's input)
      want_n = real'(otw0_in) / 16.0 + g * (alpha * ph + beta * real'(k + 1) * ph);
      if (want_n > 0.01 && want_n < 255.99 && !rail_hi && !rail_lo)
        if ($abs(real'(sd_sum) / 4096.0 - want_n) > worst_fine) worst_fine = $abs(real'(sd_sum) / 4096.0 - want_n);
    end
    checks++;
    if (worst > tol_lsb) begin
      errors++; $display("FAIL %s: worst |OTW - reference| %f LSB over %0d cycles (tol %f)", what, worst, ncyc, tol_lsb);
    end else
      $display("%s: worst |OTW - reference| %f fine LSB over %0d cycles", what, worst, ncyc);
    @(negedge clk); phi_lf = '0;
  endtask

  // ---- the cases
  initial begin
    real p1;
    #1 rst_n = 1'b0; #4 rst_n = 1'b1;
    // preload holds OTW at OTW_0
    repeat (3) @(posedge clk); #1;
    checks++; if (otw != 12'd2048) begin errors++; $display("FAIL preload: otw %0d", otw); end
    // reset defaults: +0.05 UI and -0.05 UI for 2000 cycles (the integral moves about 5.8 LSB)
    step("step +0.05 UI, alpha 5/64, beta 2^-11", 205, 2000, 5.0/64.0, 2.0**-11, 0.2);
    step("step -0.05 UI, alpha 5/64, beta 2^-11", -205, 2000, 5.0/64.0, 2.0**-11, 0.2);
    // the proportional part alone: the first OTW after the step
    @(negedge clk); preload = 1'b1; @(negedge clk); preload = 1'b0;
    @(negedge clk); phi_lf = 16'sd4096;   // 1 UI
    @(posedge clk); #1;
    p1 = real'(otw)/16.0 - 128.0;
    checks++;
    if ($abs(p1 - 118.0*(5.0/64.0 + 2.0**-11)) > 0.13) begin
      errors++; $display("FAIL first step of 1 UI: OTW moved %f LSB, expected %f", p1, 118.0*(5.0/64.0 + 2.0**-11));
    end
    @(negedge clk); phi_lf = '0;
    // written gains: alpha = 8/64, beta = 2^-6
    @(negedge clk); alpha_in = 6'd8; beta_sh_in = 4'd6; gain_wr = 1'b1; @(negedge clk); gain_wr = 1'b0;
    step("step +0.02 UI, alpha 1/8, beta 2^-6", 82, 500, 0.125, 2.0**-6, 0.2);
    // rail: a large step drives OTW to 255.9375 and holds it there
    step("step +0.5 UI to the rail", 2048, 200, 0.125, 2.0**-6, 0.2);
    // anti-windup: after the rail, a negative step leaves the rail at once (no wound-up sum)
    @(negedge clk); preload = 1'b1; @(negedge clk); preload = 1'b0;
    @(negedge clk); phi_lf = 16'sd2048;
    repeat (400) @(posedge clk);
    @(negedge clk); phi_lf = -16'sd2048;
    repeat (3) @(posedge clk); #1;
    checks++;
    if (otw >= 12'd4095) begin errors++; $display("FAIL anti-windup: OTW still on the rail after the sign change"); end
    checks++;
    if (worst_fine > 0.005) begin errors++; $display("FAIL next OTW (UQ8.12) off the PI by %f LSB", worst_fine); end
    else $display("next OTW (UQ8.12): worst |sd_sum - PI| %f fine LSB", worst_fine);
    if (errors == 0) $display("PASS tb_loop_filter: %0d checks", checks);
    else             $display("FAIL tb_loop_filter: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
