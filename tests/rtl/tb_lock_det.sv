// =====================================================================================================
// tb_lock_det: self-checking bench of the lock detector: the threshold 3*rho^*inv_k/2^17 formed serially
// (seeded random rho^ and inv_k against the product), LOCKED after 64 cycles of |phi| < 3 TDC steps in
// TRACK, the run restarted by one larger phi, LOCKED falling with TRACK, REF_LOST clearing it with the
// clock stopped and released on the second rise after it, REF_LOST not shown for a reset alone, and the
// loss-of-lock window (32 of the last 64 readings at n = 0 or 8, either side; a hop's ACQUIRE form and the
// states out of TRACK not counted) and phi_near
// =====================================================================================================
`timescale 1ns/1ps
module tb_lock_det;
  logic clk = 1'b0, rst_n = 1'b0, ref_lost = 1'b0, track = 1'b0, stay = 1'b0, phi_valid = 1'b0;
  logic run_clk = 1'b1;
  logic signed [19:0] phi = '0;
  logic [9:0]  rho = 10'd392;                  // 1.53
  logic [15:0] inv_k = 16'd21400;              // K^ = 98
  logic        locked, ref_lost_o, ref_lost_s, phi_near, sat_lost;
  logic [3:0]  n_k = 4'd4;
  logic        hop_acq = 1'b0;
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

  // n readings with TDC count nk (phi 0, valid); gives how many rises showed sat_lost
  task automatic feed_n(input int n, input logic [3:0] nk, output int lost);
    lost = 0;
    for (int c = 1; c <= n; c++) begin
      @(negedge clk); phi = '0; phi_valid = 1'b1; n_k = nk;
      @(posedge clk); #1;
      if (sat_lost) lost++;
    end
  endtask
  // the window emptied: one rise with stay low
  task automatic clear_window();
    @(negedge clk); stay = 1'b0; phi_valid = 1'b0; n_k = 4'd4;
    @(posedge clk); #1 check(!sat_lost && dut.wcnt_q == 0, "window cleared on leaving TRACK");
    @(negedge clk); stay = 1'b1;
  endtask

  int at, lost, l2;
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
    // ---- loss-of-lock window: 31 saturated readings of 63, both sides interleaved with readings inside, kept;
    // the 32nd within 64 readings is lost
    clear_window();
    lost = 0;
    for (int i = 0; i < 31; i++) begin
      feed_n(1, (i % 2) ? 4'd0 : 4'd8, l2); lost += l2;
      feed_n(1, 4'd4, l2); lost += l2;
    end
    feed_n(1, 4'd5, l2); lost += l2;
    check(lost == 0 && dut.wcnt_q == 31, $sformatf("31 of 63 saturated: sat_lost %0d times, count %0d", lost, dut.wcnt_q));
    feed_n(1, 4'd0, l2);
    check(l2 == 1, "32 of 64 saturated (n = 0 and n = 8 both counted): sat_lost");
    // the window slides: 31 saturated, 40 inside, then saturated again: lost at the 32nd inside the last 64
    clear_window();
    feed_n(31, 4'd8, lost);
    feed_n(40, 4'd3, l2); lost += l2;
    feed_n(31, 4'd8, l2); lost += l2;
    check(lost == 0 && dut.wcnt_q == 31, $sformatf("sliding window: 31 in the last 64, sat_lost %0d times, count %0d", lost, dut.wcnt_q));
    feed_n(1, 4'd8, l2);
    check(l2 == 1, "sliding window: the 32nd in the last 64 is lost");
    // a hop's ACQUIRE form and a state other than TRACK count nothing and empty the window
    clear_window();
    @(negedge clk); hop_acq = 1'b1;
    feed_n(64, 4'd8, lost);
    @(negedge clk); hop_acq = 1'b0; track = 1'b0; phi_valid = 1'b0;
    feed_n(64, 4'd0, l2); lost += l2;
    check(lost == 0 && dut.wcnt_q == 0, $sformatf("hop's ACQUIRE form and out of TRACK: sat_lost %0d times, count %0d", lost, dut.wcnt_q));
    @(negedge clk); track = 1'b1; phi_valid = 1'b0;
    feed_n(31, 4'd8, lost);
    feed_n(1, 4'd4, l2);
    check(lost == 0 && l2 == 0 && !sat_lost, "the window counts again in TRACK");
    // phi_near: |phi| below the threshold on a valid reading
    @(negedge clk); phi = 20'(THR - 1); phi_valid = 1'b1; #1 check(phi_near, "phi_near at THR - 1");
    phi = 20'(-(THR - 1)); #1 check(phi_near, "phi_near at -(THR - 1)");
    phi = 20'(THR); #1 check(!phi_near, "not phi_near at THR");
    phi = 20'(5); phi_valid = 1'b0; #1 check(!phi_near, "not phi_near without a valid reading");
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
