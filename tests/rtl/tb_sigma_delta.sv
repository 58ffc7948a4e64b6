// =====================================================================================================
// tb_sigma_delta: the Sigma-Delta on UQ8.12: fine stays on the two codes around OTW, the running sum of
// fine stays within one code of the running sum of OTW (the error is first-order shaped, no bit of the
// fraction dropped), the top code does not wrap, the preload and the sequence's override
// =====================================================================================================
`timescale 1ns/1ps
module tb_sigma_delta;
  logic clk = 1'b0, rst_n = 1'b1, preload = 1'b0, ovr = 1'b0;
  logic [19:0] otw_d;                    // the next OTW, UQ8.12 (the loop filter's, clamped)
  logic [7:0]  ovr_fine = 8'd77, pre_fine, fine;
  logic [11:0] acc;
  logic [20:0] sd_sum;
  logic        rail_hi = 1'b0, rail_lo = 1'b0;
  int errors = 0, checks = 0;
  // the loop filter's part: its sum with the accumulator as a fourth term, and the preload's code
  assign sd_sum   = {1'b0, otw_d} + {9'd0, acc};
  assign pre_fine = otw_d[19:12];
  sigma_delta dut (.*);
  always #10 clk = ~clk;

  // ---- a constant OTW for ncyc cycles from a cleared accumulator
  task automatic run(input int otw_code, input int ncyc);
    longint sum_f, sum_o;
    int lo, hi;
    real worst, mean;
    sum_f = 0; sum_o = 0; lo = 999; hi = -1; worst = 0.0;
    @(negedge clk); preload = 1'b1; otw_d = 20'(otw_code);
    @(negedge clk); preload = 1'b0;
    for (int k = 0; k < ncyc; k++) begin
      @(posedge clk); #1;
      sum_f += longint'(fine) * 4096; sum_o += otw_code;
      if ($abs(real'(sum_f - sum_o) / 4096.0) > worst) worst = $abs(real'(sum_f - sum_o) / 4096.0);
      if (int'(fine) < lo) lo = int'(fine);
      if (int'(fine) > hi) hi = int'(fine);
    end
    mean = real'(sum_f) / 4096.0 / real'(ncyc);
    checks++;
    if (worst > 1.0 || lo < otw_code/4096 || hi > (otw_code + 4095)/4096) begin
      errors++;
      $display("FAIL otw %f: mean %f, codes %0d..%0d, worst running error %f codes", real'(otw_code)/4096.0,
               mean, lo, hi, worst);
    end
  endtask

  initial begin
    otw_d = 20'd524288;
    #1 rst_n = 1'b0; #4 rst_n = 1'b1;
    // fractions from 1/4096 up: a fraction below the old Q.4 (1/16) moves the mean too
    run(100*4096 + 1, 5000);
    run(100*4096 + 255, 5000);
    for (int f = 0; f < 16; f++) run(100*4096 + f*256 + 37, 1600);
    for (int f = 0; f < 16; f++) run(3*4096 + f*256, 160);
    // a fraction of 1/4096 reaches fine: one carry in 4096 cycles
    begin
      int ones;
      ones = 0;
      @(negedge clk); preload = 1'b1; otw_d = 20'(50*4096 + 1);
      @(negedge clk); preload = 1'b0;
      for (int k = 0; k < 4096; k++) begin @(posedge clk); #1; if (fine == 8'd51) ones++; end
      checks++;
      if (ones != 1) begin errors++; $display("FAIL 1/4096: %0d carries in 4096 cycles", ones); end
    end
    // 255 + fractions: fine clamps at 255 on every cycle (no carry wraps it to 0), and on the top rail
    @(negedge clk); otw_d = 20'hFFFFF;
    repeat (2) @(posedge clk);
    for (int k = 0; k < 64; k++) begin
      @(posedge clk); #1;
      checks++;
      if (fine != 8'd255) begin errors++; $display("FAIL top: fine %0d at OTW 255.9998", fine); end
    end
    @(negedge clk); rail_hi = 1'b1;
    repeat (4) @(posedge clk); #1;
    checks++; if (fine != 8'd255) begin errors++; $display("FAIL top rail: fine %0d", fine); end
    @(negedge clk); rail_hi = 1'b0; rail_lo = 1'b1; otw_d = 20'd0;
    repeat (4) @(posedge clk); #1;
    checks++; if (fine != 8'd0) begin errors++; $display("FAIL bottom rail: fine %0d", fine); end
    @(negedge clk); rail_lo = 1'b0;
    // the override: fine takes ovr_fine at the rise, and the Sigma-Delta's code again without it
    @(negedge clk); otw_d = 20'(128*4096); ovr = 1'b1;
    @(posedge clk); #1;
    checks++; if (fine != 8'd77) begin errors++; $display("FAIL override: fine %0d", fine); end
    @(negedge clk); ovr = 1'b0;
    @(posedge clk); #1;
    checks++; if (fine != 8'd128) begin errors++; $display("FAIL after the override: fine %0d", fine); end
    if (errors == 0) $display("PASS tb_sigma_delta: %0d checks", checks);
    else             $display("FAIL tb_sigma_delta: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
