// tb_sigma_delta: the mean of fine equals OTW/16 for every fraction, fine stays on the two codes
// around OTW/16, the error is first-order shaped (each 16-cycle window sums to 16*OTW/16), and the
// top code does not wrap.
`timescale 1ns/1ps
module tb_sigma_delta;
  logic clk = 1'b0, rst_n = 1'b1, preload = 1'b0;
  logic [11:0] otw_d;
  logic [7:0]  fine;
  int errors = 0, checks = 0;
  sigma_delta dut (.*);
  always #10 clk = ~clk;

  task automatic run(input int otw_code, input int ncyc);
    int sum, lo, hi, win, worst_win;
    real mean;
    sum = 0; lo = 999; hi = -1; win = 0; worst_win = 0;
    @(negedge clk); otw_d = 12'(otw_code);
    @(posedge clk);                                      // first code from the new OTW
    for (int k = 0; k < ncyc; k++) begin
      @(posedge clk); #1;
      sum += int'(fine); win += int'(fine);
      if (int'(fine) < lo) lo = int'(fine);
      if (int'(fine) > hi) hi = int'(fine);
      if (k % 16 == 15) begin
        int e;
        e = win - otw_code;                              // 16 cycles of OTW/16 sum to OTW
        if (e < 0) e = -e;
        if (e > worst_win) worst_win = e;
        win = 0;
      end
    end
    mean = real'(sum) / real'(ncyc);
    checks++;
    if ($abs(mean - real'(otw_code)/16.0) > 1.0/real'(ncyc) + 1e-9 || lo < otw_code/16 ||
        hi > (otw_code + 15)/16 || worst_win > 1) begin
      errors++;
      $display("FAIL otw %0d (%f): mean %f, codes %0d..%0d, worst 16-cycle error %0d", otw_code,
               real'(otw_code)/16.0, mean, lo, hi, worst_win);
    end
  endtask

  initial begin
    otw_d = 12'd2048;
    #1 rst_n = 1'b0; #4 rst_n = 1'b1;
    for (int f = 0; f < 16; f++) run(100*16 + f, 1600);
    for (int f = 0; f < 16; f++) run(3*16 + f, 160);
    // 255 + fractions: fine clamps at 255 on every cycle (no carry wraps it to 0)
    @(negedge clk); otw_d = 12'd4095;
    repeat (2) @(posedge clk);
    for (int k = 0; k < 64; k++) begin
      @(posedge clk); #1;
      checks++;
      if (fine != 8'd255) begin errors++; $display("FAIL top: fine %0d at OTW 255.9375", fine); end
    end
    if (errors == 0) $display("PASS tb_sigma_delta: %0d checks", checks);
    else             $display("FAIL tb_sigma_delta: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
