// =====================================================================================================
// tb_lock_det: self-checking bench of the lock detector: the threshold 3*rho^*inv_k/2^17 formed serially
// (seeded random rho^ and inv_k against the product), LOCKED after 64 cycles of |phi| < 3 TDC steps in
// TRACK, the run restarted by one larger phi, LOCKED falling with TRACK, REF_LOST clearing it with the
// clock stopped and released on the second rise after it, and REF_LOST not shown for a reset alone
// =====================================================================================================
`timescale 1ns/1ps
module tb_lock_det;
  logic clk = 1'b0, rst_n = 1'b0, ref_lost = 1'b0, track = 1'b0, stay = 1'b0, phi_valid = 1'b0;
  logic run_clk = 1'b1;
  logic signed [19:0] phi = '0;
  logic [9:0]  rho = 10'd392;                  // 1.53
  logic [15:0] inv_k = 16'd21400;              // K^ = 98
  logic        locked, ref_lost_o;
  int errors = 0, checks = 0;
  // 3 TDC steps in Q.12 UI: 3*1.53/98*4096 = 192.0
  localparam int THR = (3 * 392 * 21400) >> 17;

  lock_det dut (.*);
  initial begin #10; forever begin if (run_clk) clk = 1'b1; #10; clk = 1'b0; #10; end end

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin errors++; $display("FAIL %s", what); end
  endtask
  // n cycles of phi = v (valid), in TRACK; gives the cycle (1..n) at which LOCKED was first seen, or 0
  task automatic feed(input int n, input int v, output int at);
    at = 0;
    for (int c = 1; c <= n; c++) begin
      @(negedge clk); phi = 20'(v); phi_valid = 1'b1;
      @(posedge clk); #1;
      if (locked && at == 0) at = c;
    end
  endtask

  int at;
  int unsigned lcg = 32'd31337;
  initial begin
    #1 check(!ref_lost_o && !locked, "in reset: REF_LOST and LOCKED low");
    #30 rst_n = 1'b1;
    @(posedge clk); #1 check(!ref_lost_o, "first rise after reset: REF_LOST low");
    @(posedge clk); #1 check(!ref_lost_o, "second rise after reset: REF_LOST low");
    repeat (16) @(posedge clk);             // the threshold is formed in 16 cycles
    check(THR == 192 && dut.thr_q == 11'(THR), $sformatf("threshold %0d, expected %0d", dut.thr_q, THR));
    // not in TRACK: never LOCKED
    feed(100, 10, at);
    check(at == 0, "LOCKED out of TRACK");
    track = 1'b1; stay = 1'b1;
    feed(100, THR, at);
    check(at == 0, "LOCKED with |phi| at the threshold");
    feed(40, -(THR - 1), at);
    feed(1, 300, at);                      // one larger phi restarts the run
    feed(70, THR - 1, at);
    check(at == 64, $sformatf("LOCKED after %0d cycles below the threshold, expected 64", at));
    feed(5, 2000, at);
    check(locked, "LOCKED kept through large phi in TRACK (the loss-of-lock rules decide)");
    // leaving TRACK: LOCKED falls at the same rise as the state
    @(negedge clk); stay = 1'b0;
    @(posedge clk); #1 check(!locked, "LOCKED falls with TRACK");
    @(negedge clk); track = 1'b0;
    @(negedge clk); track = 1'b1; stay = 1'b1;
    feed(70, 0, at);
    check(at == 64, $sformatf("relock after %0d cycles", at));
    // REF_LOST with the clock stopped: LOCKED falls at once, REF_LOST shows at once
    @(negedge clk); run_clk = 1'b0;
    #200 ref_lost = 1'b1; #1;
    check(!locked && ref_lost_o, $sformatf("REF_LOST without a clock: locked %b ref_lost_o %b", locked, ref_lost_o));
    #300 run_clk = 1'b1;
    @(posedge clk); #1 check(!locked && ref_lost_o, "REF_LOST held while the input is high");
    #2 ref_lost = 1'b0;
    @(posedge clk); #1 check(ref_lost_o, "REF_LOST after the first rise of its release");
    @(posedge clk); #1 check(!ref_lost_o, "REF_LOST released on the second rise");
    feed(70, 0, at);
    check(at == 64, $sformatf("LOCKED again after %0d cycles", at));
    // the serial threshold against the product, for seeded random register values
    for (int i = 0; i < 40; i++) begin
      lcg = lcg * 32'd1664525 + 32'd1013904223; rho = 10'(lcg >> 12);
      lcg = lcg * 32'd1664525 + 32'd1013904223; inv_k = 16'(lcg >> 9);
      repeat (33) @(posedge clk); #1;
      check(dut.thr_q == 11'((3 * int'(rho) * int'(inv_k)) >> 17),
            $sformatf("threshold rho %0d inv_k %0d: %0d, expected %0d", rho, inv_k, dut.thr_q,
                      (3 * int'(rho) * int'(inv_k)) >> 17));
    end
    if (errors == 0) $display("PASS tb_lock_det: %0d checks", checks);
    else             $display("FAIL tb_lock_det: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
