// =====================================================================================================
// tb_reset_x: the whole logic (pll_top) in Icarus, four-state: no output unknown (x or z) at any cycle
// after the reset's release, nor when the reset comes while LOCKED and after its second release; a reset
// released in the same step as a CLK_REF rise, either order, reads as no lost reference (V22)
// =====================================================================================================
// LOCKED is reached in the test mode, set through APB, with a locked count and the TDC at mid-scale as the
// analog's stand-in. Prints "lost_reference_reads = N" (REF_LOST shown, RESET re-entered, or REF_LOST_SEEN
// set after a release at a rise), then "unknown_outputs = N" (every failed check, those included), then the
// PASS or FAIL line.
`timescale 1ns/1ps
module tb_reset_x;
  logic clk = 1'b0, rst_n = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [7:0]  tdc_q = 8'h0F;                    // n = 4
  logic [6:0]  cnt = 7'd37;
  logic        ref_lost = 1'b0;
  logic [7:0]  dtc_code, fine;
  logic [4:0]  band;
  logic        clkout_en, bias_byp, locked, cal_fail, ref_lost_o;
  logic [2:0]  state;

  pll_top dut (.*);

  // ---- CLK_REF: rise m at 10 + 20*m ns; rel_at_rise releases the reset in the step of the next rise, after
  // the clock's edge (1: the flops see the rise before the set derived from rst_n falls) or before it (2)
  int rel_at_rise = 0;
  initial begin
    #10;
    forever begin
      if (rel_at_rise == 2) begin rst_n = 1'b1; rel_at_rise = 0; end
      clk = 1'b1;
      if (rel_at_rise == 1) begin rst_n = 1'b1; rel_at_rise = 0; end
      #10; clk = 1'b0; #10;
    end
  end
  int m = -1;
  always @(posedge clk) m <= m + 1;

  // ---- unknown outputs at every fall while armed (reduction XOR is x if any bit is x or z)
  int unknowns = 0, checks = 0;
  logic armed = 1'b0;
  task automatic check_known(input string where);
    checks++;
    if ((^{prdata, pready, pslverr, dtc_code, band, fine, clkout_en, bias_byp, locked, cal_fail, ref_lost_o, state})
        === 1'bx) begin
      unknowns++;
      if (unknowns <= 5)
        $display("FAIL unknown output %s at %t: prdata %h pready %b pslverr %b code %b band %b fine %b cken %b locked %b cal_fail %b ref_lost_o %b state %b",
                 where, $time, prdata, pready, pslverr, dtc_code, band, fine, clkout_en, locked, cal_fail,
                 ref_lost_o, state);
    end
  endtask
  always @(negedge clk) if (armed) check_known("at a fall");

  // ---- APB3 write: setup phase, access phase, on CLK_REF
  task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
    @(negedge clk); psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
    @(negedge clk); penable = 1'b1;
    @(negedge clk); psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask
  task automatic apb_read(input logic [7:0] a);
    @(negedge clk); psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
    @(negedge clk); penable = 1'b1;
    @(negedge clk); psel = 1'b0; penable = 1'b0;
  endtask

  // ---- a locked count at the registers' reset FCW of 12.0 (an integer, so any start lines up): 12 edges
  // a cycle, set 8 ns after each rise
  always @(posedge clk) begin
    #8;
    cnt = cnt + 7'd12;
  end

  // ---- a reset released at a rise (order 1 or 2): REF_LOST low, no return to RESET, REF_LOST_SEEN clear
  int lost_reads = 0;
  task automatic release_at_rise(input int order);
    int seen_rl, back, left;
    @(negedge clk); #3 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk); rel_at_rise = order;
    seen_rl = 0; back = 0; left = 0;
    repeat (64) begin
      @(posedge clk); #1;
      if (ref_lost_o) seen_rl++;
      if (state != 3'd0) left = 1;
      else if (left)     back++;
    end
    apb_read(8'h28);
    checks++;
    if (seen_rl != 0 || back != 0 || prdata[4]) begin
      lost_reads++; unknowns++;
      $display("FAIL release at a rise (order %0d): REF_LOST shown %0d cycles, RESET re-entered %0d cycles, REF_LOST_SEEN %b",
               order, seen_rl, back, prdata[4]);
    end
  endtask

  int locked_at = -1;
  initial begin
    // first reset, released between two rises, with every input driven
    #25 rst_n = 1'b1; armed = 1'b1;
    repeat (20) @(posedge clk);
    // the test register at its reset K^_R, K^, 1/K^ and G_b (FCW 12.0): test_en with band 20, fine 128,
    // then a restart
    apb_write(8'h18, (32'd128 << 9) | (32'd20 << 4) | 32'h1);
    apb_write(8'h00, 32'h1);
    // wait for LOCKED
    for (int c = 0; c < 400 && locked_at < 0; c++) begin
      @(posedge clk); #2;
      if (locked) locked_at = m;
    end
    checks++;
    if (locked_at < 0) begin
      unknowns++; $display("FAIL LOCKED not reached in the test mode (state %0d)", state);
    end
    repeat (10) @(posedge clk);
    apb_read(8'h28);
    // reset while LOCKED: outputs known at once and during the reset, then after the release
    @(negedge clk); #3 rst_n = 1'b0; #1 check_known("at reset in lock");
    checks++;
    if (locked || clkout_en || state != 3'd0) begin
      unknowns++; $display("FAIL reset in lock: locked %b clkout_en %b state %0d", locked, clkout_en, state);
    end
    repeat (4) @(posedge clk);
    @(negedge clk); #5 rst_n = 1'b1;
    repeat (300) @(posedge clk);
    // a reset released in the same step as a rise, each order (V22)
    release_at_rise(1);
    release_at_rise(2);
    armed = 1'b0;
    $display("lost_reference_reads = %0d", lost_reads);
    $display("unknown_outputs = %0d", unknowns);
    if (unknowns == 0) $display("PASS tb_reset_x: %0d checks", checks);
    else               $display("FAIL tb_reset_x: %0d of %0d checks unknown", unknowns, checks);
    $finish;
  end
endmodule
