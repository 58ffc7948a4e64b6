// =====================================================================================================
// tb_kr_divider: self-checking bench of the serial divider and multiplier: G_b, K^_R, K^ with 1/K^ and a
// hop's G_b against exact integer division with the same rounding and saturation, and the sequencer's OTW_0
// and recorded-frequency products against exact integer arithmetic, over seeded random and edge operands,
// with each job's cycle count
// =====================================================================================================
`timescale 1ns/1ps
module tb_kr_divider;
  import pll_pkg::*;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [1:0]  op = DIV_GB, done_op;
  logic [12:0] span = '0;
  logic [11:0] gm_do = '0;
  logic [17:0] gm_df = '0, gm_f = '0;
  logic [18:0] cal_sum = '0, cal_diff = '0;
  logic [19:0] kr = '0, kr_cal, kr_used;
  logic [20:0] fcw = '0;
  logic        busy, done;
  logic [13:0] gb;
  logic        mul_start = 1'b0, mul_f16 = 1'b0, mul_done;
  logic signed [18:0] mul_a = '0;
  logic [13:0] mul_b = '0;
  logic [12:0] mul_lo = '0;
  logic [17:0] mul_q;
  logic [15:0] khat, inv_k;
  int errors = 0, checks = 0;

  kr_divider dut (.*);
  always #10 clk = ~clk;

  function automatic longint unsigned sat(input longint unsigned q, input int w);
    return (q > (64'd1 << w) - 1) ? (64'd1 << w) - 1 : q;
  endfunction

  int unsigned seed = 32'd777;
  function automatic int unsigned rnd(input int unsigned n);
    seed = seed * 32'd1664525 + 32'd1013904223;
    return (seed >> 4) % n;
  endfunction

  // one division: start, wait for done, compare; also the cycle count
  task automatic run(input logic [1:0] o);
    int cyc;
    longint unsigned e1, e2;
    @(negedge clk); op = o; start = 1'b1;
    @(negedge clk); start = 1'b0;
    cyc = 1;
    while (!done) begin @(negedge clk); cyc++; end
    checks++;
    unique case (o)
      DIV_GB: begin
        e1 = (span == 0) ? 16383 : sat(786432 / span, 14);
        if (gb != e1 || cyc != 23) begin
          errors++; $display("FAIL G_b span %0d: %0d, expected %0d (%0d cycles)", span, gb, e1, cyc);
        end
      end
      DIV_GM: begin
        // dF = |dF16|*T16/F16 (saturated to 18 bits), then 4096*|dOTW|/dF
        e1 = (gm_f == 0) ? 18'h3FFFF : sat((64'(gm_df) * 64'(fcw[20:4])) / gm_f, 18);
        e2 = (e1 == 0) ? 16383 : sat((64'(gm_do) << 12) / e1, 14);
        if (gb != e2 || cyc != 92) begin
          errors++; $display("FAIL hop G_b do %0d df %0d f %0d T16 %0d: %0d, expected %0d (%0d cycles)", gm_do,
                             gm_df, gm_f, fcw[20:4], gb, e2, cyc);
        end
      end
      DIV_KR: begin
        e1 = (cal_diff == 0) ? 20'hFFFFF : sat((64'd49152 * cal_sum + cal_diff / 2) / cal_diff, 20);
        if (kr_cal != e1 || cyc != 55) begin
          errors++; $display("FAIL K^_R sum %0d diff %0d: %0d, expected %0d (%0d cycles)", cal_sum, cal_diff, kr_cal,
                             e1, cyc);
        end
      end
      default: begin
        e1 = (fcw == 0) ? 16'hFFFF : sat(((64'(kr) << 16) + fcw / 2) / fcw, 16);
        e2 = (e1 == 0) ? 16'hFFFF : sat(((64'd1 << 29) + e1 / 2) / e1, 16);
        if (khat != e1 || inv_k != e2 || kr_used != kr || cyc != 75) begin
          errors++; $display("FAIL K^ kr %0d fcw %0d: %0d / %0d, expected %0d / %0d (%0d cycles)", kr, fcw,
                             khat, inv_k, e1, e2, cyc);
        end
      end
    endcase
    if (done_op != o) begin errors++; $display("FAIL done_op %0d for op %0d", done_op, o); end
  endtask

  // one product: OTW_0 = 512 + floor((F - 16 N_lo)*G_b/4096) clamped to 0..4095, or the recorded frequency
  // 16 N_lo + floor((o - 512)*span*21845/2^22) clamped to 0..2^18 - 1 (the sequencer's arithmetic as it was
  // formed in one cycle); f: F (OTW_0) or o (frequency), g: G_b or span
  task automatic prod(input logic f16, input longint f, input longint lo, input longint g);
    int cyc;
    longint e, p;
    @(negedge clk);
    mul_f16 = f16; mul_lo = 13'(lo); mul_b = 14'(g);
    mul_a = f16 ? 19'(f - 512) : 19'(f - 16 * lo);
    mul_start = 1'b1;
    @(negedge clk); mul_start = 1'b0;
    cyc = 1;
    while (!mul_done) begin @(negedge clk); cyc++; end
    checks++;
    if (f16) begin
      p = 16 * lo + (((f - 512) * g * 21845) >>> 22);
      e = (p < 0) ? 0 : (p > 262143) ? 262143 : p;
    end else begin
      p = 512 + (((f - 16 * lo) * g) >>> 12);
      e = (p < 0) ? 0 : (p > 4095) ? 4095 : p;
    end
    if (mul_q != 18'(e) || cyc != (f16 ? 46 : 15) || done) begin
      errors++; $display("FAIL product f16 %0d f %0d lo %0d g %0d: %0d, expected %0d (%0d cycles)", f16, f, lo, g,
                         mul_q, e, cyc);
    end
  endtask

  initial begin
    #25 rst_n = 1'b1;
    // the loop benches' values: K^_R 1176.0 at FCW 17.99 gives the test register's 16735 and 32081
    kr = 20'd301056; fcw = 21'd1178993; run(DIV_KHAT);
    checks++;
    if (khat != 16'd16735 || inv_k != 16'd32081) begin
      errors++; $display("FAIL the loop benches' K^ %0d inv_k %0d", khat, inv_k);
    end
    // edges: zero divisors, the smallest and largest spans
    span = 13'd0;    run(DIV_GB);
    span = 13'd1;    run(DIV_GB);
    span = 13'd192;  run(DIV_GB);
    span = 13'd8191; run(DIV_GB);
    cal_sum = 19'd73728; cal_diff = 19'd0; run(DIV_KR);
    cal_sum = 19'h7FFFF; cal_diff = 19'd1; run(DIV_KR);
    kr = 20'hFFFFF; fcw = 21'h090000; run(DIV_KHAT);
    kr = 20'd0;     fcw = 21'h120000; run(DIV_KHAT);
    // seeded random operands over the ranges the logic gives
    for (int i = 0; i < 300; i++) begin
      span = 13'(rnd(8192)); run(DIV_GB);
      cal_diff = 19'(1 + rnd(300000)); cal_sum = 19'(rnd(524288)); run(DIV_KR);
      kr = 20'(rnd(1 << 20)); fcw = 21'(32'h90000 + rnd(32'h90001)); run(DIV_KHAT);
    end
    // a hop's measured G_b: the recorded step 1355/16 counts at 53936/16 counts, 734/16 LSB of OTW, FCW 12.37
    fcw = 21'(int'(12.37 * 65536.0)); gm_do = 12'd734; gm_df = 18'd1355; gm_f = 18'd53936; run(DIV_GM);
    for (int i = 0; i < 200; i++) begin
      gm_do = 12'(rnd(4096)); gm_df = 18'(rnd(1 << 18)); gm_f = 18'(rnd(1 << 18));
      fcw = 21'(32'h90000 + rnd(32'h90001)); run(DIV_GM);
    end
    // the sequencer's products: the edges of each range, then seeded random operands
    prod(1'b0, 50672, 3140, 873);  prod(1'b0, 0, 8191, 16383);  prod(1'b0, 262143, 0, 16383);
    prod(1'b0, 262143, 8191, 1);   prod(1'b0, 16 * 3000, 3000, 2048);
    prod(1'b1, 512, 3000, 400);    prod(1'b1, 3584, 3000, 400);  prod(1'b1, 0, 3000, 400);
    prod(1'b1, 4095, 8191, 8191);  prod(1'b1, 0, 0, 8191);      prod(1'b1, 4095, 0, 8191);
    for (int i = 0; i < 300; i++) begin
      prod(1'b0, longint'(rnd(1 << 18)), longint'(rnd(8192)), longint'(rnd(16384)));
      prod(1'b1, longint'(rnd(4096)), longint'(rnd(8192)), longint'(rnd(8192)));
    end
    // a start while busy is ignored
    span = 13'd1000; @(negedge clk); op = DIV_GB; start = 1'b1; @(negedge clk);
    span = 13'd7; repeat (3) @(negedge clk); start = 1'b0;
    while (!done) @(negedge clk);
    checks++;
    if (gb != 14'(786432 / 1000)) begin errors++; $display("FAIL start while busy changed the operands: %0d", gb); end
    if (errors == 0) $display("PASS tb_kr_divider: %0d checks", checks);
    else             $display("FAIL tb_kr_divider: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
