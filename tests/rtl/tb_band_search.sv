// =====================================================================================================
// tb_band_search: self-checking bench of the band search and SELECT: the records against the edges a
// stand-in DCO gives in 256 cycles, the sweep's length and order, and the band chosen for targets in,
// between and outside the bands (a dead band and none holding the target included)
// =====================================================================================================
`timescale 1ns/1ps
module tb_band_search;
  logic clk = 1'b0, rst_n = 1'b0, run = 1'b0, sel_start = 1'b0;
  logic [6:0]  cnt = '0;
  logic [12:0] t = '0, rd_lo, rd_hi;
  logic [4:0]  rd_band = '0, bs_band, sel_band;
  logic [7:0]  bs_fine;
  logic        done, up_hi, sel_done, sel_found;
  int errors = 0, checks = 0;

  band_search dut (.*);
  always #10 clk = ~clk;

  // ---- stand-in DCO: edges a reference cycle in UQ.16, from the band and fine code it is given; band 9
  // is dead (its fine code does nothing); the count of each cycle is applied 8 ns after the rise
  function automatic longint rate(input logic [4:0] b, input logic [7:0] f);
    real r;
    r = 9.0 * (1.03 ** b) * (1.0 + ((b == 5'd9) ? 0.0 : 0.15 * (real'(f) - 128.0) / 256.0));
    return longint'(r * 65536.0);
  endfunction
  longint ph = 0;
  always @(posedge clk) begin
    #8;
    ph  = ph + rate(bs_band, bs_fine);
    cnt = 7'((ph >> 16) % 128);
  end

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin errors++; $display("FAIL %s", what); end
  endtask

  // SELECT for target tt; gives the band found or -1
  task automatic select(input int tt, output int b);
    @(negedge clk); t = 13'(tt); sel_start = 1'b1;
    @(negedge clk); sel_start = 1'b0;
    while (!sel_done) @(negedge clk);
    b = sel_found ? int'(sel_band) : -1;
  endtask

  // the expected choice from the records themselves
  function automatic int best(input int tt);
    int bb, dd, d;
    bb = -1; dd = 1 << 30;
    for (int i = 0; i < 32; i++) begin
      int lo, hi;
      lo = dut.n_lo[i]; hi = dut.n_hi[i];
      if (lo < hi && lo <= tt && tt <= hi) begin
        d = (2 * tt > lo + hi) ? 2 * tt - lo - hi : lo + hi - 2 * tt;
        if (d < dd) begin dd = d; bb = i; end
      end
    end
    return bb;
  endfunction

  int t_start, t_done, b;
  initial begin
    #25 rst_n = 1'b1;
    @(negedge clk); run = 1'b1; t_start = 0;
    while (!done) begin @(negedge clk); t_start++; end
    check(t_start == 32 * 2 * 272 + 1, $sformatf("sweep %0d cycles", t_start));
    @(negedge clk); run = 1'b0;
    // records: 256 cycles of edges at fine 32 and 224, to within the count's one-edge quantisation
    for (int i = 0; i < 32; i++) begin
      longint lo, hi;
      lo = (256 * rate(5'(i), 8'd32)) >> 16;
      hi = (256 * rate(5'(i), 8'd224)) >> 16;
      rd_band = 5'(i); #1;
      check((rd_lo >= lo - 1) && (rd_lo <= lo + 1) && (rd_hi >= hi - 1) && (rd_hi <= hi + 1),
            $sformatf("band %0d: N_lo %0d (%0d), N_hi %0d (%0d)", i, rd_lo, lo, rd_hi, hi));
    end
    check(up_hi, "up_hi: a higher band index runs faster");
    // SELECT: targets over the whole range, each against the rule applied to the records
    for (int tt = 1800; tt <= 6200; tt += 37) begin
      select(tt, b);
      check(b == best(tt), $sformatf("SELECT T %0d: band %0d, expected %0d", tt, b, best(tt)));
    end
    select(100, b);  check(b == -1, $sformatf("T 100 below every band: found band %0d", b));
    select(8000, b); check(b == -1, $sformatf("T 8000 above every band: found band %0d", b));
    // the dead band 9 never wins, whatever T
    select((dut.n_lo[9] + dut.n_hi[9]) / 2, b);
    check(b != 9, "dead band 9 selected");
    // a second sweep starts from band 0 again
    @(negedge clk); run = 1'b1; @(negedge clk); @(negedge clk);
    check(bs_band == 5'd0 && bs_fine == 8'd32, $sformatf("second sweep from band %0d fine %0d", bs_band, bs_fine));
    if (errors == 0) $display("PASS tb_band_search: %0d checks", checks);
    else             $display("FAIL tb_band_search: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
