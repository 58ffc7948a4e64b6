// =====================================================================================================
// tb_pll_regs: self-checking bench of the APB3 register block: every register's reset value and
// read-back, the FCW clamp and its flag, the write strobes, PSLVERR, the read-only registers and the
// sticky REF_LOST bit
// =====================================================================================================
`timescale 1ns/1ps
module tb_pll_regs;
  import pll_pkg::*;
  logic clk = 1'b0, rst_n = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;
  logic        restart, fcw_wr, gain_wr, dith_wr, test_en, test_oen, test_hold, test_lms;
  logic [20:0] fcw;
  logic [5:0]  alpha;
  logic [3:0]  beta_sh, test_frac;
  logic [1:0]  dith;
  logic signed [7:0] c_off;
  logic [9:0]  rho;
  logic [4:0]  test_band;
  logic [7:0]  test_fine;
  logic [19:0] test_kr;
  logic [15:0] test_k, test_inv_k;
  logic [11:0] test_gb;
  // status and read-back inputs
  logic        locked = 1'b1, cal_fail = 1'b0, ref_lost = 1'b0;
  logic [2:0]  state = 3'd6;
  logic [4:0]  band = 5'd13;
  logic [7:0]  fine = 8'd141;
  logic [11:0] otw = 12'd2263, g_b = 12'd2877;
  logic [19:0] kr = 20'd341333;
  logic [15:0] khat = 16'd27596, inv_k = 16'd19454;
  int errors = 0, checks = 0;

  pll_regs dut (.*);
  always #10 clk = ~clk;

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin errors++; $display("FAIL %s", what); end
  endtask

  // APB3 transfers; err is PSLVERR of the access phase; the strobes seen in the cycle after are counted
  int strobes_fcw = 0, strobes_gain = 0, strobes_dith = 0, strobes_rst = 0;
  always @(posedge clk) begin
    if (fcw_wr) strobes_fcw++;
    if (gain_wr) strobes_gain++;
    if (dith_wr) strobes_dith++;
    if (restart) strobes_rst++;
  end
  task automatic wr(input logic [7:0] a, input logic [31:0] d, output logic err);
    @(negedge clk); psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
    @(negedge clk); penable = 1'b1; #1 err = pslverr; check(pready, "PREADY");
    @(negedge clk); psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    @(posedge clk); #1;                 // the strobe of the write has been counted
  endtask
  task automatic rd(input logic [7:0] a, output logic [31:0] d, output logic err);
    @(negedge clk); psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
    @(negedge clk); penable = 1'b1; #1 d = prdata; err = pslverr;
    @(negedge clk); psel = 1'b0; penable = 1'b0;
  endtask
  task automatic expect_rd(input logic [7:0] a, input logic [31:0] e, input string what);
    logic [31:0] d;
    logic err;
    rd(a, d, err);
    check(d == e && !err, $sformatf("%s: read %h at %h, expected %h (pslverr %b)", what, d, a, e, err));
  endtask

  logic err;
  logic [31:0] d;
  initial begin
    #25 rst_n = 1'b1;
    // ---- reset values
    expect_rd(8'h00, 32'h0, "CTRL reset");
    expect_rd(8'h04, 32'h000C0000, "FCW reset (12.0)");
    expect_rd(8'h08, 32'h00000B05, "GAIN reset (alpha 5, beta_sh 11)");
    expect_rd(8'h0C, 32'h1, "DITHER reset");
    expect_rd(8'h10, 32'h8, "C_OFF reset");
    expect_rd(8'h14, 32'd392, "RHO reset");
    expect_rd(8'h18, (32'd128 << 9) | (32'd16 << 4), "TEST reset");
    expect_rd(8'h1C, 32'd301056, "TEST_KR reset");
    expect_rd(8'h20, {16'd21400, 16'd25088}, "TEST_K reset");
    expect_rd(8'h24, 32'd1888, "TEST_GB reset");
    check(fcw == FCW_RST && alpha == ALPHA_RST && beta_sh == BETA_SH_RST && dith == DITH_RST &&
          c_off == C_OFF_RST && rho == RHO_RST && !test_en, "register outputs at reset");
    // ---- status and read-back
    expect_rd(8'h28, {21'd0, 3'd6, 3'd0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1}, "STATUS: locked, TRACK");
    expect_rd(8'h2C, {4'd0, 12'd2263, 8'd141, 3'd0, 5'd13}, "CODES");
    expect_rd(8'h30, 32'd341333, "KR");
    expect_rd(8'h34, {16'd19454, 16'd27596}, "KHAT");
    expect_rd(8'h38, 32'd2877, "GB");
    // ---- writes and read-back, with their strobes
    wr(8'h04, 32'(int'(12.37 * 65536.0)), err);
    check(!err && fcw == 21'(int'(12.37 * 65536.0)) && strobes_fcw == 1, "FCW write");
    expect_rd(8'h28, {21'd0, 3'd6, 3'd0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1}, "FCW_CLAMPED clear after 12.37");
    wr(8'h08, 32'h0000_0A03, err);
    check(alpha == 6'd3 && beta_sh == 4'd10 && strobes_gain == 1, "GAIN write");
    wr(8'h0C, 32'h2, err);
    check(dith == 2'd2 && strobes_dith == 1, "DITHER write");
    wr(8'h10, 32'hF6, err);  check(c_off == -8'sd10, "C_OFF write (-10)");
    wr(8'h14, 32'd300, err); check(rho == 10'd300, "RHO write");
    wr(8'h18, 32'h1F_FFFF, err);
    check(test_en && test_oen && test_hold && test_lms && test_band == 5'd31 && test_fine == 8'd255 &&
          test_frac == 4'd15, "TEST write, all ones");
    expect_rd(8'h18, 32'h1F_FFFF, "TEST read-back");
    wr(8'h1C, 32'hFFFF_FFFF, err); expect_rd(8'h1C, 32'h000F_FFFF, "TEST_KR: 20 bits");
    wr(8'h20, 32'h1234_5678, err); check(test_k == 16'h5678 && test_inv_k == 16'h1234, "TEST_K write");
    wr(8'h24, 32'hFFFF_FFFF, err); expect_rd(8'h24, 32'h0000_3FFF, "TEST_GB: 14 bits");
    wr(8'h00, 32'h1, err);
    check(strobes_rst == 1, "RESTART strobe");
    expect_rd(8'h00, 32'h0, "CTRL reads 0");
    // ---- the FCW clamp: below 9.0, above 18.0, bits above 21
    wr(8'h04, 32'h0008_0000, err);
    check(fcw == FCW_MIN && strobes_fcw == 2, $sformatf("FCW 8.0 clamped to %h", fcw));
    expect_rd(8'h28, {21'd0, 3'd6, 3'd0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1}, "FCW_CLAMPED after 8.0");
    wr(8'h04, 32'h0012_0001, err);   check(fcw == FCW_MAX, "FCW just above 18.0 clamped");
    wr(8'h04, 32'h8009_0000, err);   check(fcw == FCW_MAX, "FCW with bit 31 set clamped high");
    wr(8'h04, 32'h0009_0000, err);   check(fcw == FCW_MIN, "FCW 9.0 kept");
    expect_rd(8'h28, {21'd0, 3'd6, 3'd0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1}, "FCW_CLAMPED clear after 9.0");
    wr(8'h04, 32'h0012_0000, err);   check(fcw == FCW_MAX, "FCW 18.0 kept");
    // ---- PSLVERR: unmapped, misaligned, read-only; no effect
    wr(8'h3C, 32'h1, err); check(err, "PSLVERR on a write to 0x3C");
    rd(8'h80, d, err);     check(err && d == 32'h0, "PSLVERR and 0 on a read of 0x80");
    wr(8'h06, 32'h0, err); check(err && fcw == FCW_MAX, "PSLVERR on a misaligned write, FCW kept");
    wr(8'h30, 32'h0, err); check(err, "PSLVERR on a write to KR");
    rd(8'h30, d, err);     check(!err && d == 32'd341333, "KR read after the refused write");
    // ---- a setup phase alone writes nothing
    @(negedge clk); psel = 1'b1; pwrite = 1'b1; paddr = 8'h14; pwdata = 32'd5;
    @(negedge clk); psel = 1'b0; pwrite = 1'b0;
    check(rho == 10'd300, "no write without PENABLE");
    // ---- REF_LOST_SEEN: sticky, cleared by a write of 1
    @(negedge clk); ref_lost = 1'b1; @(negedge clk); ref_lost = 1'b0;
    rd(8'h28, d, err); check(d[4] && !d[2], $sformatf("REF_LOST_SEEN set, REF_LOST low: %h", d));
    wr(8'h28, 32'h0, err);  rd(8'h28, d, err); check(d[4], "REF_LOST_SEEN kept by a write of 0");
    wr(8'h28, 32'h10, err); rd(8'h28, d, err); check(!d[4], "REF_LOST_SEEN cleared by a write of 1");
    cal_fail = 1'b1; locked = 1'b0; state = 3'd7; ref_lost = 1'b1;
    rd(8'h28, d, err); check(d == {21'd0, 3'd7, 3'd0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0}, $sformatf("STATUS %h", d));
    if (errors == 0) $display("PASS tb_pll_regs: %0d checks", checks);
    else             $display("FAIL tb_pll_regs: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
