// =====================================================================================================
// tb_sequencer: self-checking bench of the sequencer with scripted answers from the blocks it drives: the
// test mode's RESET -> ACQUIRE -> TRACK and nothing else; the whole sequence with its cycle counts and
// OTW_0; loss of lock (integer slip, lock_det's saturation window), the railed-fine hop, the band hop's hold
// (|phi| < 3 TDC steps 64 cycles, the integer rule at +-HOP_SLIP, its time-out), the FCW write, the
// ACQUIRE time-out (a new search and DTC_CAL, then CAL_FAIL), CAL_FAIL and how it is left, REF_LOST, the divider
// run again when K^_R moves, and the divider's products with the operands the sequencer holds for them
// =====================================================================================================
`timescale 1ns/1ps
module tb_sequencer;
  import pll_pkg::*;
  logic clk = 1'b0, rst_n = 1'b0;
  logic test_en = 1'b0, test_lms = 1'b0, restart = 1'b0, fcw_wr = 1'b0, ref_lost = 1'b0;
  logic [16:0] t16 = 17'd50672;              // floor(12.37*4096): 3167 counts in 256 cycles
  logic [4:0]  rd_band;
  logic [11:0] gm_do, otw = 12'd2048;
  logic [17:0] gm_df, gm_f;
  logic        hop_pre, hop_acq;
  logic phi_valid = 1'b0;
  logic signed [6:0] int_err = '0;
  logic [3:0] n_k = 4'd4;                    // the TDC count (now read by lock_det, kept for the scripts)
  logic phi_near = 1'b1, sat_lost = 1'b0;
  logic bs_run, bs_done = 1'b0, bs_up_hi = 1'b1, sel_start, sel_done = 1'b0, sel_found = 1'b0;
  logic [4:0] sel_band = '0, band_n;
  logic [12:0] rd_lo, rd_hi, div_span;
  logic cal_run, cal_done = 1'b0, div_start, div_busy = 1'b0, div_done = 1'b0, kr_load, cal_fail;
  logic [1:0] div_op, div_done_op = '0;
  logic [13:0] div_gb = '0, gb_n;
  logic [11:0] otw0_n;
  logic        mul_start, mul_f16, mul_done = 1'b0;
  logic signed [18:0] mul_a;
  logic [13:0] mul_b;
  logic [12:0] mul_lo;
  logic [17:0] mul_q = '0;
  logic [19:0] div_kr_cal = '0, div_kr_used = '0, kr = '0;
  state_t state, state_next;
  int errors = 0, checks = 0;

  sequencer dut (.*);
  always #10 clk = ~clk;

  // ---- records: band b holds 2600 + 60*b .. 3500 + 60*b
  assign rd_lo = 13'(2600 + 60 * int'(rd_band));
  assign rd_hi = 13'(3500 + 60 * int'(rd_band));

  // ---- divider stand-in: done 6 cycles after a start, with fixed answers; kr_used follows kr
  int div_starts = 0, kh_starts = 0;
  logic [1:0] op_q;
  always @(posedge clk) begin
    if (div_start && !div_busy) begin
      div_starts++; if (div_op == DIV_KHAT) kh_starts++;
      op_q = div_op; div_busy <= 1'b1;
      if (mul_start) begin errors++; $display("FAIL a product and a division started together"); end
      fork begin
        repeat (6) @(posedge clk);
        #1 div_done = 1'b1; div_done_op = op_q; div_busy = 1'b0;
        div_gb = 14'(786432 / int'(div_span)); div_kr_cal = 20'd341333;
        if (op_q == DIV_KHAT) div_kr_used = kr;
        @(posedge clk); #1 div_done = 1'b0;
      end join_none
    end
  end
  // products stand-in: the result after the divider's cycle count (15 for OTW_0, 46 for a frequency) with the
  // sequencer's arithmetic, and a frequency's operands held over the whole product
  int mul_starts = 0, f16_starts = 0;
  always @(posedge clk) begin
    if (mul_start && !div_busy) begin
      logic f; logic signed [18:0] a; logic [13:0] b; logic [12:0] lo; longint p;
      mul_starts++; if (mul_f16) f16_starts++;
      f = mul_f16; a = mul_a; b = mul_b; lo = mul_lo; div_busy <= 1'b1;
      fork begin
        repeat (f ? 45 : 14) @(posedge clk);
        checks++;
        // (OTW_0's operands are taken at its start; a frequency's o_now - 512 and N_lo at its end)
        if (f && (mul_a != a || mul_lo != lo || mul_f16 != f)) begin
          errors++; $display("FAIL product operands moved: a %0d -> %0d, lo %0d -> %0d", a, mul_a, lo, mul_lo);
        end
        if (f) begin
          p = 16 * longint'(lo) + ((longint'(a) * longint'(b) * 21845) >>> 22);
          p = (p < 0) ? 0 : (p > 262143) ? 262143 : p;
        end else begin
          p = 512 + ((longint'(a) * longint'(b)) >>> 12);
          p = (p < 0) ? 0 : (p > 4095) ? 4095 : p;
        end
        #1 mul_done = 1'b1; mul_q = 18'(p); div_busy = 1'b0;
        @(posedge clk); #1 mul_done = 1'b0;
      end join_none
    end
  end
  // K^_R register stand-in
  always @(posedge clk) if (kr_load) kr <= div_kr_cal;

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin errors++; $display("FAIL %s", what); end
  endtask
  // rises until the state is s (at most n); -1 if never
  task automatic wait_st(input state_t s, input int n, output int c);
    c = 0;
    while (state != s && c < n) begin @(posedge clk); #2; c++; end
    if (state != s) c = -1;
  endtask
  // one-cycle pulse of 0 fcw_wr, 1 restart, 2 cal_done, 3 ref_lost
  task automatic pulse(input int which);
    @(negedge clk);
    case (which) 0: fcw_wr = 1'b1; 1: restart = 1'b1; 2: cal_done = 1'b1; default: ref_lost = 1'b1; endcase
    @(negedge clk); fcw_wr = 1'b0; restart = 1'b0; cal_done = 1'b0; ref_lost = 1'b0;
  endtask
  // the scan's answer, some cycles after its start (the band search takes 33)
  task automatic answer(input logic found, input logic [4:0] b);
    repeat (4) @(negedge clk);
    sel_done = 1'b1; sel_found = found; sel_band = b;
    @(negedge clk); sel_done = 1'b0;
  endtask
  // n valid phase samples with the given integer error and TDC count
  task automatic samples(input int n, input int ie, input logic [3:0] nk);
    repeat (n) begin @(negedge clk); phi_valid = 1'b1; int_err = 7'(ie); n_k = nk; end
  endtask

  // the scripted answers of band search, SELECT and DTC_CAL
  always @(posedge clk) begin
    if (bs_run && !bs_done) begin
      fork begin repeat (20) @(posedge clk); #1 bs_done = 1'b1; @(posedge clk); #1 bs_done = 1'b0; end join_none
    end
  end

  int c, otw_exp;
  initial begin
    // ---- the test mode: RESET -> ACQUIRE at the first rise, TRACK after 64 zero-error samples
    test_en = 1'b1;
    #25 rst_n = 1'b1;
    @(posedge clk); #2 check(state == ST_ACQUIRE, $sformatf("test mode: state %0d after the first rise", state));
    samples(63, 0, 4'd4); @(posedge clk); #2 check(state == ST_ACQUIRE, "TRACK before 64 samples");
    samples(1, 0, 4'd4); @(posedge clk); #2 check(state == ST_TRACK, "TRACK after 64 samples");
    // no rule of the normal mode acts in the test mode
    samples(3, 5, 4'd4); samples(70, 0, 4'd8); otw = 12'hFF0; samples(20, 0, 4'd4); otw = 12'd2048;
    pulse(0); pulse(3); kr = 20'd5;
    repeat (10) @(posedge clk); #2;
    check(state == ST_TRACK && div_starts == 0, $sformatf("test mode: state %0d, %0d divider starts", state, div_starts));
    pulse(1); #2 check(state == ST_RESET, "restart: RESET");
    @(posedge clk); #2 check(state == ST_ACQUIRE, "restart in the test mode: ACQUIRE again");

    // ---- normal mode from reset
    @(negedge clk); test_en = 1'b0; phi_valid = 1'b0; kr = '0; rst_n = 1'b0; #5 rst_n = 1'b1;
    @(posedge clk); #2 check(state == ST_WAIT_BIAS, "normal: WAIT_BIAS after the first rise");
    wait_st(ST_BAND_SEARCH, 3000, c);
    check(c == WAIT_BIAS_N, $sformatf("WAIT_BIAS %0d cycles", c));
    wait_st(ST_SELECT, 100, c);
    check(c > 0 && sel_start, "SELECT with the scan's start");
    answer(1'b1, 5'd9);
    repeat (12) @(posedge clk); #2;
    check(band_n == 5'd9 && gb_n == 14'(786432 / 900), $sformatf("SELECT: band %0d, G_b %0d", band_n, gb_n));
    otw_exp = 512 + (((50672 - 16 * (2600 + 540)) * (786432 / 900)) >>> 12);
    wait_st(ST_DTC_CAL, 30, c);
    check(c >= 0 && otw0_n == 12'(otw_exp) && mul_starts == 1 && f16_starts == 0,
          $sformatf("OTW_0 %0d, expected %0d (%0d products)", otw0_n, otw_exp, mul_starts));
    check(cal_run, "DTC_CAL runs the calibration");
    repeat (30) @(posedge clk);
    check(state == ST_DTC_CAL, "DTC_CAL waits for the calibration");
    pulse(2);
    wait_st(ST_ACQUIRE, 40, c);
    check(c > 0 && kr == 20'd341333 && kh_starts == 1, $sformatf("after DTC_CAL: K^_R %0d, %0d K^ divisions", kr, kh_starts));
    samples(64, 0, 4'd4); @(posedge clk); #2 check(state == ST_TRACK, "normal: TRACK");

    // ---- loss of lock: an integer slip of 2
    samples(1, 2, 4'd4); #12 check(state == ST_ACQUIRE, $sformatf("slip of 2: state %0d", state));
    samples(64, 0, 4'd4); @(posedge clk); #2 check(state == ST_TRACK, "TRACK again");
    samples(10, 1, 4'd4); @(posedge clk); #2 check(state == ST_TRACK, "a slip of 1 is kept in TRACK");
    // lock_det's saturation window full: ACQUIRE at the next rise (tb_lock_det checks the window itself)
    samples(40, 0, 4'd8); @(posedge clk); #2 check(state == ST_TRACK, "saturated readings alone do not end TRACK");
    @(negedge clk); sat_lost = 1'b1;
    @(posedge clk); #2 check(state == ST_ACQUIRE, "sat_lost: ACQUIRE");
    @(negedge clk); sat_lost = 1'b0;
    samples(64, 0, 4'd4); @(posedge clk); #2 check(state == ST_TRACK, "TRACK again");

    // ---- fine railed high 16 cycles: a hop to the faster neighbour, through SELECT, without K^ again
    c = kh_starts;
    @(negedge clk); otw = 12'hFF0; phi_valid = 1'b0;
    repeat (15) @(posedge clk); #2 check(state == ST_TRACK, "15 railed cycles kept");
    @(posedge clk); #2 check(state == ST_SELECT && band_n == 5'd10, $sformatf("railed: state %0d band %0d", state, band_n));
    @(negedge clk); otw = 12'd2048;
    wait_st(ST_ACQUIRE, 40, c);
    check(c > 0 && kh_starts == 1, $sformatf("hop: ACQUIRE after %0d, %0d K^ divisions", c, kh_starts));
    samples(64, 0, 4'd4); @(posedge clk); #2 check(state == ST_TRACK, "TRACK after the hop");

    // ---- K^_R moved (LMS): the divider forms K^ again in TRACK
    @(negedge clk); kr = kr + 20'd100;
    repeat (10) @(posedge clk);
    check(kh_starts == 2, $sformatf("K^ again after K^_R moved: %0d divisions", kh_starts));

    // ---- band tracking: fine above 15/16 for 256 cycles hops one band up in TRACK, with one preload, the
    // ACQUIRE form until |phi| < 3 TDC steps 64 cycles in a row, then G_b measured and a re-base
    begin
      int pre = 0, acq = 0, b0, m0, o0;
      b0 = band_n; m0 = mul_starts;
      @(negedge clk); otw = 12'd3860; phi_valid = 1'b0;
      repeat (255) @(posedge clk); #2 check(state == ST_TRACK && dut.hp_q == 0, "255 cycles above 15/16: no hop yet");
      @(posedge clk); #2 check(dut.hp_q != 0, "256 cycles above 15/16: the hop begins");
      @(negedge clk); otw = 12'd3100;        // the loop's OTW after the hop (the stand-in holds it)
      repeat (130) begin @(posedge clk); #1 if (hop_pre) pre++; if (hop_acq) acq++; end
      check(band_n == 5'(b0 + 1) && pre == 1 && acq > 0 && state == ST_TRACK,
            $sformatf("hop: band %0d -> %0d, %0d preloads, state %0d", b0, band_n, pre, state));
      // the hop's products: both bands' recorded frequencies at o_now = 3860 (N_lo, N_hi of bands b0 and
      // b0 + 1), then OTW_0 of the new band at the first
      begin
        longint f0, f1, lo0, lo1;
        lo0 = 2600 + 60 * b0; lo1 = lo0 + 60;
        f0 = 16 * lo0 + (((3860 - 512) * 900 * 21845) >>> 22);
        f1 = 16 * lo1 + (((3860 - 512) * 900 * 21845) >>> 22);
        o0 = 512 + (((f0 - 16 * lo1) * (786432 / 900)) >>> 12);
        check(mul_starts == m0 + 3 && dut.f16_q == 18'(f0) && dut.f16b_q == 18'(f1) && otw0_n == 12'(o0),
              $sformatf("hop products: %0d, F %0d / %0d (expected %0d / %0d), OTW_0 %0d (expected %0d)",
                        mul_starts - m0, dut.f16_q, dut.f16b_q, f0, f1, otw0_n, o0));
      end
      // in the hold: an integer part of HOP_SLIP - 1 and readings away from 0 keep TRACK and the hold
      @(negedge clk); phi_near = 1'b0;
      samples(30, HOP_SLIP - 1, 4'd8); samples(1, -(HOP_SLIP - 1), 4'd0);
      check(state == ST_TRACK && hop_acq, $sformatf("hold: |integer part| %0d kept, state %0d, hop_acq %b", HOP_SLIP - 1, state, hop_acq));
      @(negedge clk); phi_near = 1'b1; int_err = '0; n_k = 4'd4;   // (phi_valid held: a reading)
      samples(62, 0, 4'd4);
      @(negedge clk); phi_near = 1'b0;
      samples(1, 0, 4'd4);
      check(hop_acq, "63 near readings then one away: still held");
      @(negedge clk); phi_near = 1'b1;
      samples(64, 0, 4'd4);
      repeat (100) begin @(posedge clk); #1 if (hop_pre) pre++; end
      check(pre == 2 && dut.hp_q == 0 && state == ST_TRACK, $sformatf("after the hop: %0d preloads, phase %0d", pre, dut.hp_q));
      check(div_starts > 0, "the hop used the divider");
    end

    // ---- a second hop: the integer rule at +-HOP_SLIP in the hold ends TRACK; a third: past the hold's time-out,
    // the first reading with integer part 0 and the TDC inside its range ends the hold
    for (int h = 0; h < 2; h++) begin
      @(negedge clk); otw = 12'd3860; phi_valid = 1'b0;
      repeat (260) @(posedge clk);
      @(negedge clk); otw = 12'd3100;
      c = 0;
      while (!hop_acq && c < 200) begin @(posedge clk); #1; c++; end
      check(hop_acq && state == ST_TRACK, $sformatf("hop %0d: held (%0d cycles)", h + 2, c));
      @(negedge clk); phi_near = 1'b0;
      if (h == 0) begin
        samples(1, HOP_SLIP, 4'd8); #12 check(state == ST_ACQUIRE, $sformatf("hold: integer part %0d ends TRACK, state %0d", HOP_SLIP, state));
      end else begin
        // past HOP_MAX: held while the integer part is 1 or the TDC saturated, ended by a reading at 0 inside
        samples(HOP_MAX + 10, 1, 4'd4);
        check(state == ST_TRACK && hop_acq, "time-out: held while the integer part is 1");
        samples(5, 0, 4'd8);
        check(state == ST_TRACK && hop_acq, "time-out: held while the TDC is saturated");
        samples(1, 0, 4'd5); #12
        check(state == ST_TRACK && !hop_acq && dut.hp_q == 7, $sformatf("time-out: a reading at 0 inside ends the hold (phase %0d)", dut.hp_q));
      end
      @(negedge clk); phi_near = 1'b1;
      samples(64, 0, 4'd4); @(posedge clk); #2 check(state == ST_TRACK, "TRACK again");
      repeat (100) @(posedge clk);
    end

    // ---- an FCW write in TRACK: SELECT, the scan, G_b, OTW_0, K^, ACQUIRE (K^_R kept, no DTC_CAL)
    pulse(0); #2 check(state == ST_SELECT, $sformatf("FCW write: state %0d", state));
    answer(1'b1, 5'd12);
    wait_st(ST_ACQUIRE, 60, c);
    check(c > 0 && band_n == 5'd12 && kh_starts == 3, $sformatf("relock: band %0d, %0d K^ divisions", band_n, kh_starts));

    // ---- ACQUIRE time-out: BAND_SEARCH, then a second time-out: CAL_FAIL
    @(negedge clk); phi_valid = 1'b0;
    wait_st(ST_BAND_SEARCH, ACQ_MAX + 10, c);
    check(c == ACQ_MAX - 2 || c == ACQ_MAX - 1 || c == ACQ_MAX, $sformatf("ACQUIRE time-out after %0d cycles", c));
    wait_st(ST_SELECT, 100, c);
    answer(1'b1, 5'd12);
    wait_st(ST_DTC_CAL, 60, c);
    check(c > 0, "the search after a time-out calibrates the DTC again");
    pulse(2);
    wait_st(ST_ACQUIRE, 60, c);
    wait_st(ST_CAL_FAIL, ACQ_MAX + 10, c);
    check(c > 0 && cal_fail, "second ACQUIRE time-out: CAL_FAIL");
    repeat (200) @(posedge clk); #2 check(state == ST_CAL_FAIL, "CAL_FAIL is kept");

    // ---- CAL_FAIL left by an FCW write; SELECT finding no band: CAL_FAIL again
    pulse(0); #2 check(state == ST_SELECT, "FCW write leaves CAL_FAIL");
    answer(1'b0, 5'd0);
    @(posedge clk); #2 check(state == ST_CAL_FAIL, "no band holds the FCW: CAL_FAIL");
    // ... and by a restart
    pulse(1); #2 check(state == ST_RESET, "restart leaves CAL_FAIL");
    @(posedge clk); #2 check(state == ST_WAIT_BIAS, "then WAIT_BIAS");
    // REF_LOST in the normal mode: RESET while it is shown
    @(negedge clk); ref_lost = 1'b1;
    repeat (3) @(posedge clk); #2 check(state == ST_RESET, "REF_LOST: RESET");
    // (the input is REF_LOST as lock_det releases it, already on CLK_REF)
    @(negedge clk); ref_lost = 1'b0;
    @(posedge clk); #2 check(state == ST_WAIT_BIAS, "WAIT_BIAS at the first rise without REF_LOST");
    if (errors == 0) $display("PASS tb_sequencer: %0d checks", checks);
    else             $display("FAIL tb_sequencer: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
