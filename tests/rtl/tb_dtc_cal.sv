// =====================================================================================================
// tb_dtc_cal: self-checking bench of DTC_CAL around a free stand-in DCO: K^_R = 49152*(A + B)/|A - B|
// (UQ12.8) within 1 % of T_R/DTC step, on channels at and near a multiple of 50 MHz (S2), with the
// multiple at the selected fine code or one or two beside it, and far from one (and within 5 % with the
// multiple inside the ramp, a channel where the LMS runs); the alternation of D (0 and 192),
// the fine steps (8 codes 4 to 11 LSBs from the selected one, one a pair) and the run's length
// =====================================================================================================
`timescale 1ns/1ps
module tb_dtc_cal;
  localparam real TR = 20.0e-9;
  logic clk = 1'b0, rst_n = 1'b0, run = 1'b0;
  logic [6:0]  cnt = '0;
  logic [7:0]  fine0 = 8'd128, cal_code, cal_fine;
  logic        done;
  logic [18:0] cal_sum, cal_diff;
  int errors = 0, checks = 0;

  dtc_cal dut (.*);
  always #10 clk = ~clk;

  // ---- stand-in: DCO at f0 + KF*(fine - fine0), DTC step ds; the edge index of cycle k is the first CKV
  // edge after FREF + D*ds; the count is applied 8 ns after the rise that sent D
  real f0 = 500.0e6, kf = 250.0e3, ds = 15.0e-12, theta = 0.0;
  always @(posedge clk) begin
    real f;
    longint e;
    #1;
    f = f0 + kf * (real'(cal_fine) - real'(fine0));
    e = longint'($floor(theta + f * real'(cal_code) * ds)) + 1;
    theta = theta + f * TR;
    #7 cnt = 7'(e % 128);
  end

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin errors++; $display("FAIL %s", what); end
  endtask

  task automatic cal(input real f, input real d, input logic [7:0] fn, input real tol);
    int cyc, d0, d192, fmin, fmax;
    real kr, kr_true;
    f0 = f; ds = d; fine0 = fn;
    @(negedge clk); run = 1'b1;
    cyc = 0; d0 = 0; d192 = 0; fmin = 255; fmax = 0;
    while (!done) begin
      @(negedge clk); cyc++;
      if (cal_code == 8'd0) d0++; else if (cal_code == 8'd192) d192++;
      if (cal_fine < fmin) fmin = cal_fine;
      if (cal_fine > fmax) fmax = cal_fine;
    end
    @(negedge clk); run = 1'b0;
    kr      = 49152.0 * real'(cal_sum) / real'(cal_diff) / 256.0;
    kr_true = TR / d;
    $display("f %.6f MHz, step %.1f ps: K^_R %.2f against %.2f (%.3f %%)", f * 1e-6, d * 1e12, kr, kr_true,
             100.0 * (kr / kr_true - 1.0));
    check(kr > (1.0 - tol) * kr_true && kr < (1.0 + tol) * kr_true, $sformatf("K^_R %.2f against %.2f", kr, kr_true));
    check(cyc == 16 + 4096 + 2, $sformatf("run of %0d cycles", cyc));   // settle, count, the sums
    check(d192 == 2048 && d0 == cyc - 2048, $sformatf("D: %0d at 0, %0d at 192", d0, d192));
    check(fn[7] ? (fmin == int'(fn) - 11 && fmax == int'(fn) - 4) : (fmin == int'(fn) + 4 && fmax == int'(fn) + 11),
          $sformatf("fine ramp %0d..%0d", fmin, fmax));
  endtask

  initial begin
    #25 rst_n = 1'b1;
    cal(500.0e6 + 3.0e3,   15.0e-12, 8'd128, 0.01);  // FCW 10 + 2^-16 region (S2)
    cal(500.0e6,           11.3e-12, 8'd60,  0.01);  // an exact multiple of 50 MHz at the selected code
    cal(500.0e6 - 250.0e3, 15.0e-12, 8'd100, 0.01);  // the multiple at fine0 + 1 (OTW_0 one LSB off)
    cal(500.0e6 + 500.0e3, 11.3e-12, 8'd100, 0.01);  // the multiple at fine0 - 2
    cal(450.0e6 + 1.0e3,    9.0e-12, 8'd128, 0.01);  // 450 MHz with 9 ps steps: 192/K below one period
    cal(873.2e6,           30.0e-12, 8'd200, 0.01);
    cal(451.7e6,           22.0e-12, 8'd3,   0.01);
    cal(500.0e6 - 1.5e6,   11.3e-12, 8'd90,  0.05);  // the multiple inside the ramp: f = 0.03, LMS runs
    if (errors == 0) $display("PASS tb_dtc_cal: %0d checks", checks);
    else             $display("FAIL tb_dtc_cal: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
