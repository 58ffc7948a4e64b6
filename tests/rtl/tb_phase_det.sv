// =====================================================================================================
// tb_phase_det: phase_det signs and values. A later CKV edge (a larger TDC count, or in ACQUIRE the
// edge one index lower) must give a more positive phi; the fraction must equal
// [d - rem + rho^*(n - 4)]/K^; TRACK clips to +-4rho^/K^, and with slip_sign an edge slipped one index
// reads full scale on its own side (R1); ACQUIRE's first capture loads R_R,I from R_V so that the integer
// error starts at 0, and later integer slips read +-1 UI.
// =====================================================================================================
`timescale 1ns/1ps
module tb_phase_det;
  logic clk = 1'b0, rst_n = 1'b1, acquire = 1'b0, track = 1'b0, valid_cap = 1'b0, slip_sign = 1'b0;
  logic [7:0] tdc_q = 8'h0F;
  logic [6:0] cnt = '0, rri_cap = '0;
  logic signed [7:0] rem_cap = '0;
  logic signed [2:0] del_cap = '0;
  logic [9:0]  rho;
  logic [15:0] inv_k;
  logic signed [19:0] phi;
  logic phi_valid;
  logic signed [15:0] phi_lf;
  logic signed [6:0] int_err;
  logic [3:0] n_k;
  int errors = 0, checks = 0;
  real k_real, rho_real;

  phase_det dut (.*);
  always #10 clk = ~clk;

  // the loop filter's copy: phi limited to +-8 UI while phi_valid, else 0, at every rise
  int lf_bad = 0;
  always @(posedge clk) begin
    #1;
    if (rst_n && phi_lf !== (!phi_valid ? 16'sd0 : phi > 20'sd32767 ? 16'sd32767 :
                             phi < -20'sd32768 ? -16'sd32768 : 16'(phi))) lf_bad++;
  end

  function automatic logic [7:0] therm(input int n);
    return 8'((1 << n) - 1);
  endfunction

  // present one cycle's capture inputs before a rise; phi appears after the following rise
  task automatic cycle(input int n, input int del, input int rem256, input int rri, input int cv,
                       output real phi_ui, output int ie);
    @(negedge clk);
    tdc_q = therm(n); del_cap = 3'(del); rem_cap = 8'(rem256); rri_cap = 7'(rri); cnt = 7'(cv);
    valid_cap = 1'b1;
    @(posedge clk);          // capture
    @(negedge clk);
    valid_cap = 1'b0;
    @(posedge clk); #1;      // phi registered
    phi_ui = real'(phi) / 4096.0;
    ie = int'(int_err);
  endtask

  task automatic expect_near(input string what, input real got, input real want, input real tol);
    checks++;
    if ($abs(got - want) > tol) begin
      errors++;
      $display("FAIL %s: phi %f UI, expected %f (tol %f)", what, got, want, tol);
    end
  endtask

  initial begin
    real p, p_prev, want, lsb;
    int ie;
    k_real = 65.371; rho_real = 392.0/256.0;
    rho = 10'd392; inv_k = 16'($rtoi(2.0**21 / k_real + 0.5));
    lsb = 2.0 / 4096.0;        // Q.12 truncations of the two products
    #1 rst_n = 1'b0; #4 rst_n = 1'b1;

    // ---- TRACK: fraction and signs
    track = 1'b1;
    cycle(4, 0, 0, 0, 1, p, ie);  expect_near("TRACK n=4", p, 0.0, lsb);
    p_prev = p;
    for (int n = 5; n <= 8; n++) begin
      cycle(n, 0, 0, 0, 1, p, ie);
      expect_near($sformatf("TRACK n=%0d", n), p, rho_real*(n-4)/k_real, lsb);
      checks++;
      if (!(p > p_prev)) begin errors++; $display("FAIL later CKV edge (n=%0d) did not raise phi", n); end
      p_prev = p;
    end
    cycle(3, 0, 0, 0, 1, p, ie);  expect_near("TRACK n=3", p, -rho_real/k_real, lsb);
    checks++; if (!(p < 0)) begin errors++; $display("FAIL earlier CKV edge gave phi >= 0"); end
    // dither and residue: phi = (d - rem + rho*(n-4))/K
    for (int t = 0; t < 200; t++) begin
      int n, d, r;
      n = $urandom % 9; d = int'($urandom % 5) - 2; r = int'($urandom % 256) - 128;
      cycle(n, d, r, 0, 1, p, ie);
      want = (real'(d) - real'(r)/256.0 + rho_real*(n-4)) / k_real;
      if (want >  4.0*rho_real/k_real) want =  4.0*rho_real/k_real;
      if (want < -4.0*rho_real/k_real) want = -4.0*rho_real/k_real;
      expect_near($sformatf("TRACK n=%0d d=%0d rem=%0d/256", n, d, r), p, want, lsb);
    end
    // a larger code D (dither +1) with the same CKV edge reads one step less on the TDC: phi unchanged
    cycle(5, 0, 0, 0, 1, p_prev, ie);
    rho = 10'd256; // rho^ = 1: one DTC step is one TDC step
    cycle(5, 0, 0, 0, 1, p_prev, ie);
    cycle(4, 1, 0, 0, 1, p, ie);
    expect_near("dither cancels", p, p_prev, lsb);
    rho = 10'd392;
    // clip at +-4 rho/K
    cycle(8, 2, -100, 0, 1, p, ie);  expect_near("TRACK clip +", p,  4.0*rho_real/k_real, lsb);
    cycle(0, -2, 100, 0, 1, p, ie);  expect_near("TRACK clip -", p, -4.0*rho_real/k_real, lsb);
    // a slipped edge: the first loop's form reads the TDC (full scale high for a late slip); with
    // slip_sign the integer part decides the side
    cycle(8, 0, 0, 0, 2, p, ie);  expect_near("TRACK late slip, first loop's form", p, 4.0*rho_real/k_real, lsb);
    slip_sign = 1'b1;
    cycle(8, 0, 0, 0, 2, p, ie);  expect_near("TRACK late slip with slip_sign", p, -4.0*rho_real/k_real, lsb);
    cycle(0, 0, 0, 0, 0, p, ie);  expect_near("TRACK early slip with slip_sign", p, 4.0*rho_real/k_real, lsb);
    cycle(5, 0, 0, 0, 1, p, ie);  expect_near("TRACK no slip with slip_sign", p, rho_real/k_real, lsb);
    slip_sign = 1'b0;

    // ---- ACQUIRE: load, then slips of one edge
    track = 1'b0; acquire = 1'b0;
    @(negedge clk); acquire = 1'b1;
    // first capture: R_R,I = 100, R_V = 37: the load makes the integer error 0
    cycle(4, 0, 0, 100, 37, p, ie);
    checks++; if (ie != 0) begin errors++; $display("FAIL ACQUIRE load: integer error %0d", ie); end
    expect_near("ACQUIRE load", p, 0.0, lsb);
    // next cycle in step (R_R,I +18, R_V +18): 0
    cycle(4, 0, 0, 118, 55, p, ie);
    checks++; if (ie != 0) begin errors++; $display("FAIL ACQUIRE in step: integer error %0d", ie); end
    // CKV late by one period: the TDC measured the edge one index lower: +1 UI
    cycle(4, 0, 0, 8, 72, p, ie);      // 118+18 = 136 = 8 mod 128; R_V 55+17 = 72 instead of 73
    checks++; if (ie != 1) begin errors++; $display("FAIL ACQUIRE late edge: integer error %0d", ie); end
    expect_near("ACQUIRE late edge", p, 1.0, lsb);
    // CKV early by one period: one index higher: -1 UI, plus a fraction
    cycle(6, 0, 0, 26, 92, p, ie);     // in step R_V would be 91
    checks++; if (ie != -1) begin errors++; $display("FAIL ACQUIRE early edge: integer error %0d", ie); end
    expect_near("ACQUIRE early edge", p, -1.0 + 2.0*rho_real/k_real, lsb);
    // ACQUIRE does not clip: n=8 with d=+2
    cycle(8, 2, 0, 44, 109, p, ie);
    expect_near("ACQUIRE no clip", p, (2.0 + 4.0*rho_real)/k_real, lsb);
    // leaving and re-entering ACQUIRE loads again
    @(negedge clk); acquire = 1'b0; @(negedge clk); acquire = 1'b1;
    cycle(4, 0, 0, 5, 90, p, ie);
    checks++; if (ie != 0) begin errors++; $display("FAIL ACQUIRE reload: integer error %0d", ie); end

    checks++; if (lf_bad != 0) begin errors++; $display("FAIL phi_lf differed from phi limited in %0d cycles", lf_bad); end
    if (errors == 0) $display("PASS tb_phase_det: %0d checks", checks);
    else             $display("FAIL tb_phase_det: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
