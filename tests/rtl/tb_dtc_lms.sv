// =====================================================================================================
// tb_dtc_lms: self-checking bench of the K^_R trim: the running LMS's sign (K^ too large lowers phi where
// PHRF is small) and step (K^_R >> LMS_SH0, then >> LMS_SH1 after LMS_GEAR0 cycles), the hold on
// near-integer channels, and the wrap update on both sides
// =====================================================================================================
`timescale 1ns/1ps
module tb_dtc_lms;
  import pll_pkg::*;
  logic clk = 1'b0, rst_n = 1'b0, load = 1'b0, en = 1'b0, phi_valid = 1'b0;
  logic [19:0] load_kr = 20'd341333, kr;
  logic [15:0] frac = 16'd24248, phrf_cap = '0;      // f = 0.37
  logic signed [19:0] phi = '0;
  int errors = 0, checks = 0;

  dtc_lms dut (.*);
  always #10 clk = ~clk;

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin errors++; $display("FAIL %s", what); end
  endtask

  // ---- one cycle: the PHRF of a cycle enters now, its phi two cycles later (as the phase detector gives
  // it); stepv takes both of the same cycle, step forms phi = -err*(1 - p) + err/2 (the relative K^ error
  // err), plus a seeded noise of +-nz; the TDC count n goes with phi
  int unsigned seed = 32'd4242;
  function automatic int rnd(input int n);
    seed = seed * 32'd1664525 + 32'd1013904223;
    return int'((seed >> 8) % n);
  endfunction
  int phq [$];
  task automatic stepv(input logic [15:0] p16, input int ph, input logic [3:0] n);
    @(negedge clk);
    phrf_cap = p16;
    phq.push_back(ph);
    if (phq.size() > 2) begin
      phi = 20'(phq.pop_front());
      phi_valid = 1'b1;
    end
  endtask
  task automatic step(input real p, input real err, input int nz, input logic [3:0] n);
    stepv(16'(int'(p * 65536.0) & 16'hFFFF), int'((-err * (1.0 - p) + err * 0.5) * 4096.0) + rnd(2 * nz + 1) - nz, n);
  endtask
  // a few cycles with no valid phi (the pipeline emptied)
  task automatic idle();
    phq.delete();
    @(negedge clk); phi_valid = 1'b0;
    repeat (3) @(negedge clk);
  endtask
  int en_cycles = 0;
  always @(posedge clk) if (en) en_cycles <= en_cycles + 1;

  real p;
  int kr0;
  initial begin
    #25 rst_n = 1'b1;
    @(negedge clk); load = 1'b1; @(negedge clk); load = 1'b0;
    check(kr == 20'd341333, $sformatf("load: %0d", kr));
    // en low: nothing moves
    p = 0.0;
    repeat (50) begin step(p, 0.05, 20, 4'd4); p = p + 0.37; if (p >= 1.0) p = p - 1.0; end
    check(kr == 20'd341333, $sformatf("en low: K^_R moved to %0d", kr));
    // K^ 5 % too large: K^_R falls; 5 % too small: it rises
    en = 1'b1;
    repeat (400) begin step(p, 0.05, 20, 4'd4); p = p + 0.37; if (p >= 1.0) p = p - 1.0; end
    check(kr < 20'd341333 - 20'd3000, $sformatf("K^ too large: K^_R %0d, expected it to fall", kr));
    kr0 = kr;
    repeat (400) begin step(p, -0.05, 20, 4'd4); p = p + 0.37; if (p >= 1.0) p = p - 1.0; end
    check(kr > kr0 + 3000, $sformatf("K^ too small: K^_R %0d from %0d, expected it to rise", kr, kr0));
    // the step in gear 0 is K^_R >> LMS_SH0
    idle(); kr0 = kr;
    stepv(16'h1000, -100, 4'd4); stepv(16'h1000, -100, 4'd4); stepv(16'h1000, -100, 4'd4); idle();
    check(kr == kr0 - (kr0 >> LMS_SH0),
          $sformatf("gear 0 step: %0d -> %0d", kr0, kr));
    // gear 1 after LMS_GEAR0 cycles of en: the step is K^_R >> LMS_SH1
    while (!dut.gear1) begin step(p, 0.0, 30, 4'd4); p = p + 0.37; if (p >= 1.0) p = p - 1.0; end
    check(en_cycles >= LMS_GEAR0 && en_cycles <= LMS_GEAR0 + 2, $sformatf("gear shift after %0d cycles", en_cycles));
    idle(); kr0 = kr;
    stepv(16'hC000, -100, 4'd4); stepv(16'hC000, -100, 4'd4); stepv(16'hC000, -100, 4'd4); idle();
    check(kr == kr0 + (kr0 >> LMS_SH1),
          $sformatf("gear 1 step: %0d -> %0d", kr0, kr));
    // held channel, low side (f = 2^-12): no running update; at a wrap K^_R += dphi*K^_R/2
    frac = 16'd16;
    idle(); kr0 = kr;
    p = 0.9;
    repeat (300) begin step(p, 0.0, 40, 4'd4); p = p + 1.0 / 4096.0; end
    idle();
    check(kr == kr0, $sformatf("held channel: K^_R moved %0d -> %0d without a wrap", kr0, kr));
    // the wrap: phi steps by -0.02 UI (K^ 2 % large), the mean of four after less four before: K^_R -= 1 %
    // of itself; the samples alternate by +-6 around each mean (the TDC's quantisation), which the means
    // take out
    stepv(16'hFFB0, 6, 4'd4); stepv(16'hFFC0, -6, 4'd4); stepv(16'hFFD0, 6, 4'd4); stepv(16'hFFE0, -6, 4'd4);
    stepv(16'hFFF0, 6, 4'd4); stepv(16'hFFF8, -6, 4'd4);
    stepv(16'h0010, -76, 4'd4); stepv(16'h0020, -88, 4'd4); stepv(16'h0030, -76, 4'd4); stepv(16'h0040, -88, 4'd4);
    stepv(16'h0050, -82, 4'd4); stepv(16'h0060, -82, 4'd4);
    repeat (16) @(negedge clk);
    idle();
    check(kr >= kr0 - (kr0 * 82 / 8192) - 2 && kr <= kr0 - (kr0 * 82 / 8192) + 2,
          $sformatf("wrap update, low side: %0d -> %0d, expected %0d", kr0, kr, kr0 - (kr0 * 82 / 8192)));
    // high side (f = 1 - 2^-12): PHRF falls and wraps up; the same phi step means K^ too small: K^_R rises
    frac = 16'hFFF0;
    kr0 = kr;
    stepv(16'h0060, 0, 4'd4); stepv(16'h0050, 0, 4'd4); stepv(16'h0040, 0, 4'd4);
    stepv(16'h0030, 0, 4'd4); stepv(16'h0020, 0, 4'd4); stepv(16'h0010, 0, 4'd4);
    stepv(16'hFFF0, -82, 4'd4); stepv(16'hFFE0, -82, 4'd4); stepv(16'hFFD0, -82, 4'd4); stepv(16'hFFC0, -82, 4'd4);
    stepv(16'hFFB0, -82, 4'd4); stepv(16'hFFA0, -82, 4'd4);
    repeat (16) @(negedge clk);
    idle();
    check(kr >= kr0 + (kr0 * 82 / 8192) - 2 && kr <= kr0 + (kr0 * 82 / 8192) + 2,
          $sformatf("wrap update, high side: %0d -> %0d, expected %0d", kr0, kr, kr0 + (kr0 * 82 / 8192)));
    if (errors == 0) $display("PASS tb_dtc_lms: %0d checks", checks);
    else             $display("FAIL tb_dtc_lms: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
