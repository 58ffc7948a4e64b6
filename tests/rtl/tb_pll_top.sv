// =====================================================================================================
// tb_pll_top: self-checking bench of the whole logic (pll_top) through APB around a behavioural stand-in
// of the analog: the sequence from reset to LOCKED, band tracking through a 12 % drift down and back (S1,
// V7, V8), the test mode with LMS from K^_R 30 % high, a relock on
// an FCW write, a clamped FCW, REF_LOST with the reference stopped, and CAL_FAIL left by an FCW write
// =====================================================================================================
// Stand-in (this bench only): DCO f = fs*F0*1.025^band*(1 + 0.14*(fine - 128)/256) Hz (fs: supply and
// temperature, a common scale, so the bands' ratio holds and the fine gain follows), a phase that advances
// at each reference rise; DTC delay (D - 8)*DS - 4.5*TS (so that c_off = 8 centres the edge in the TDC);
// the TDC counts TS steps from FREF_DLY to the first CKV edge after it (0..8), R_V is that edge's index.
`timescale 1ns/1ps
module tb_pll_top;
  localparam real TR = 20.0e-9, F0 = 450.0e6, DS = 15.0e-12, TS = DS * 392.0 / 256.0;
  localparam real KR_TRUE = TR / DS;               // DTC steps a reference period: 1333.3
  real fs = 1.0;                                   // DCO scale (0.5 makes every band too slow: CAL_FAIL)
  logic clk = 1'b0, rst_n = 1'b0, run_clk = 1'b1;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata, rd;
  logic        pready, pslverr;
  logic [7:0]  tdc_q = '0;
  logic [6:0]  cnt = '0;
  logic        ref_lost = 1'b0;
  logic [7:0]  dtc_code, fine;
  logic [4:0]  band;
  logic        clkout_en, bias_byp, locked, cal_fail, ref_lost_o;
  logic [2:0]  state;
  int errors = 0, checks = 0;

  pll_top dut (.*);

  // ---- CLK_REF: 20 ns, stopped while run_clk is low
  initial begin #10; forever begin if (run_clk) clk = 1'b1; #10; clk = 1'b0; #10; end end
  int m = 0;
  always @(posedge clk) m <= m + 1;

  // ---- the analog stand-in: at each rise, the edge of the cycle that just began (its D was sent at the
  // rise before) is measured; TDC and count are applied 8 ns later and captured at the next rise
  real theta = 0.0;                                // DCO phase in cycles at the present rise
  logic [7:0] d_cur = 8'd0;
  function automatic real f_dco(input logic [4:0] b, input logic [7:0] fn);
    return fs * F0 * (1.025 ** b) * (1.0 + 0.14 * (real'(fn) - 128.0) / 256.0);
  endfunction
  always @(posedge clk) begin
    real f, x, te;
    longint e;
    int n;
    #1;
    f  = f_dco(band, fine);
    x  = (real'(d_cur) - 8.0) * DS - 4.5 * TS;
    e  = longint'($floor(theta + f * x)) + 1;
    te = (real'(e) - theta) / f;
    n  = int'($floor((te - x) / TS));
    if (n < 0) n = 0;
    if (n > 8) n = 8;
    theta = theta + f * TR;
    d_cur = dtc_code;
    #7;
    tdc_q = 8'((1 << n) - 1);
    cnt   = 7'(e % 128);
  end

  // ---- APB3 transfers on CLK_REF
  task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
    @(negedge clk); psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
    @(negedge clk); penable = 1'b1;
    @(negedge clk); psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask
  task automatic apb_read(input logic [7:0] a, output logic [31:0] d);
    @(negedge clk); psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
    @(negedge clk); penable = 1'b1; #1 d = prdata;
    @(negedge clk); psel = 1'b0; penable = 1'b0;
  endtask

  // ---- checks
  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin errors++; $display("FAIL %s", what); end
  endtask
  // waits for the state s, at most n rises; gives the rise at which it was entered, or -1
  task automatic wait_state(input logic [2:0] s, input int n, output int at);
    at = -1;
    for (int c = 0; c < n && at < 0; c++) begin @(posedge clk); #2; if (state == s) at = m; end
  endtask
  task automatic wait_locked(input int n, output int at);
    at = -1;
    for (int c = 0; c < n && at < 0; c++) begin @(posedge clk); #2; if (locked) at = m; end
  endtask

  // CLKOUT follows LOCKED out of the test mode, from its flop: on one cycle after LOCKED rises, off with it
  int cken_bad = 0;
  logic tmode = 1'b0, lk_prev = 1'b0;
  always @(negedge clk) begin
    if (rst_n && !tmode && clkout_en !== (locked & lk_prev)) cken_bad++;
    lk_prev <= locked;
  end
  // the bias filter's bypass is high in WAIT_BIAS and nowhere else, out of the test mode; low in it
  int byp_bad = 0, byp_high = 0;
  always @(negedge clk) if (rst_n) begin
    if (bias_byp !== (!tmode && state == 3'd1)) byp_bad++;
    if (bias_byp === 1'b1) byp_high++;
  end

  // ---- the cases
  int t_wb, t_bs, t_sel, t_cal, t_acq, t_trk, t_lck, t0;
  real kr_cal;
  initial begin
    #25 rst_n = 1'b1;
    // FCW 12.37 (618.5 MHz) during WAIT_BIAS
    apb_write(8'h04, 32'(int'(12.37 * 65536.0)));
    apb_read(8'h04, rd);
    check(rd == 32'(int'(12.37 * 65536.0)), $sformatf("FCW read back %h", rd));
    check(state == 3'd1, $sformatf("WAIT_BIAS after reset: state %0d", state));
    t_wb = 1;
    wait_state(3'd2, 3000, t_bs);
    // m counts the rises from the first (in reset); WAIT_BIAS is entered at rise 2
    check(t_bs == 2050, $sformatf("BAND_SEARCH at rise %0d, expected 2050 (2048 cycles of WAIT_BIAS)", t_bs));
    wait_state(3'd3, 18000, t_sel);
    // 32 bands x 2 fine codes x (16 + 256) cycles, one to start and one to register the end
    check(t_sel - t_bs == 32 * 2 * 272 + 2, $sformatf("band search %0d cycles, expected %0d",
          t_sel - t_bs, 32 * 2 * 272 + 2));
    wait_state(3'd4, 200, t_cal);
    check(t_cal > 0 && band == 5'd13, $sformatf("SELECT: band %0d, expected 13 (DTC_CAL at %0d)", band, t_cal));
    wait_state(3'd5, 4400, t_acq);
    apb_read(8'h30, rd);
    kr_cal = real'(rd) / 256.0;
    check(t_acq > 0 && kr_cal > 0.99 * KR_TRUE && kr_cal < 1.01 * KR_TRUE,
          $sformatf("DTC_CAL: K^_R %f against %f, ACQUIRE at %0d", kr_cal, KR_TRUE, t_acq));
    wait_state(3'd6, 2000, t_trk);
    wait_locked(2000, t_lck);
    check(t_trk > 0 && t_lck > 0, $sformatf("TRACK at %0d, LOCKED at %0d", t_trk, t_lck));
    $display("sequence: WAIT_BIAS 1, BAND_SEARCH %0d, SELECT %0d, DTC_CAL %0d, ACQUIRE %0d, TRACK %0d, LOCKED %0d; K^_R %f (true %f)",
             t_bs, t_sel, t_cal, t_acq, t_trk, t_lck, kr_cal, KR_TRUE);
    // LMS in TRACK: K^_R stays near the truth
    repeat (6000) @(posedge clk);
    apb_read(8'h30, rd);
    $display("after 6000 cycles of TRACK: K^_R %f (%.2f %% off)", real'(rd) / 256.0,
             100.0 * (real'(rd) / 256.0 / KR_TRUE - 1.0));
    check(real'(rd) / 256.0 > 0.98 * KR_TRUE && real'(rd) / 256.0 < 1.02 * KR_TRUE,
          $sformatf("LMS: K^_R %f after 6000 cycles", real'(rd) / 256.0));
    check(locked && state == 3'd6, $sformatf("lock held through the LMS: locked %b state %0d", locked, state));

    // ---- band tracking: the DCO drifts 12 % slow over 96,000 cycles and back; lock and CLKOUT stay up, the
    // band hops, fine stays off its rails, and G_b follows the fine gain (which scales with the drift)
    begin
      int hops = 0, drops = 0, fine_min = 255, fine_max = 0, b0;
      logic [4:0] b_prev;
      logic [31:0] gbr;
      real g_true;
      b0 = band; b_prev = band;
      for (int dir = 0; dir < 2; dir++) begin
        for (int c = 0; c < 96000; c++) begin
          @(posedge clk); #3;
          fs = fs + (dir ? 1.25e-6 : -1.25e-6);
          if (band != b_prev) begin hops++; b_prev = band; end
          if (!locked || !clkout_en || state != 3'd6) drops++;
          if (fine < fine_min) fine_min = fine;
          if (fine > fine_max) fine_max = fine;
        end
        apb_read(8'h38, gbr);
        // G_b = fR/K_DCO in fine LSB per UI per cycle, UQ8.4
        g_true = 50.0e6 / (fs * F0 * (1.025 ** band) * 0.14 / 256.0) * 16.0;
        $display("drift %s to fs %.3f: band %0d -> %0d, %0d hops, %0d cycles unlocked, fine %0d..%0d, G_b %0d (true %.0f)",
                 dir ? "up" : "down", fs, b0, band, hops, drops, fine_min, fine_max, gbr, g_true);
        check(drops == 0, $sformatf("band tracking: %0d cycles without LOCKED, CLKOUT or TRACK", drops));
        // down: about one hop each 2.5 %; up: the hysteresis (15/16, 1/16) leaves the band one or two high
        check(hops >= (dir ? 1 : 3), $sformatf("band tracking: %0d hops", hops));
        check(fine_min > 0 && fine_max < 255, $sformatf("band tracking: fine %0d..%0d", fine_min, fine_max));
        check(real'(gbr) > 0.85 * g_true && real'(gbr) < 1.15 * g_true,
              $sformatf("band tracking: G_b %0d against %.0f", gbr, g_true));
        hops = 0; drops = 0; fine_min = 255; fine_max = 0; b0 = band;
      end
      fs = 1.0;
    end

    // ---- the test mode with test_lms: started from the lock's band and OTW with K^_R 30 % high
    begin
      logic [31:0] codes, gbr;
      int kr30, k30;
      apb_read(8'h2C, codes);
      apb_read(8'h38, gbr);
      kr30 = int'(1.3 * KR_TRUE * 256.0);
      k30  = int'(real'(kr30) * 65536.0 / (12.37 * 65536.0) + 0.5);
      apb_write(8'h1C, 32'(kr30));
      apb_write(8'h20, {16'(int'((2.0 ** 29) / real'(k30) + 0.5)), 16'(k30)});
      apb_write(8'h24, gbr);
      tmode = 1'b1;
      apb_write(8'h18, {11'd0, codes[19:16], codes[27:20], codes[4:0], 4'b1011});  // en, oen, lms
      apb_write(8'h00, 32'h1);
      t0 = m;
      wait_locked(20000, t_lck);
      repeat (10000) @(posedge clk);
      apb_read(8'h30, rd);
      $display("test mode, K^_R from +30 %%: LOCKED after %0d cycles, K^_R %.2f %% off 10000 cycles later",
               t_lck - t0, 100.0 * (real'(rd) / 256.0 / KR_TRUE - 1.0));
      check(t_lck > 0 && locked && real'(rd) / 256.0 > 0.98 * KR_TRUE && real'(rd) / 256.0 < 1.02 * KR_TRUE,
            $sformatf("test mode with LMS from +30 %%: LOCKED at %0d, K^_R %f", t_lck, real'(rd) / 256.0));
      // back to the normal mode: the whole sequence again
      apb_write(8'h18, 32'h0);
      tmode = 1'b0;
      apb_write(8'h00, 32'h1);
      wait_locked(30000, t_lck);
      check(t_lck > 0, "normal mode again after the test mode");
    end

    // ---- an FCW write while locked relocks through SELECT and ACQUIRE: 15.5 (775 MHz, band 22)
    apb_write(8'h04, 32'(int'(15.5 * 65536.0)));
    t0 = m;
    @(posedge clk); #2;                  // the write's strobe is taken at the rise after the access
    check(!locked && state == 3'd3, $sformatf("FCW write in lock: locked %b state %0d", locked, state));
    wait_state(3'd5, 300, t_acq);
    wait_locked(3000, t_lck);
    check(t_acq > 0 && t_lck > 0 && band == 5'd22,
          $sformatf("relock at 15.5: ACQUIRE %0d, LOCKED %0d, band %0d", t_acq - t0, t_lck - t0, band));
    $display("relock at FCW 15.5: ACQUIRE after %0d cycles, LOCKED after %0d, band %0d", t_acq - t0,
             t_lck - t0, band);

    // ---- an FCW beyond 18.0 is clamped and flagged, and locks at 18.0 (900 MHz, band 28)
    apb_write(8'h04, 32'h0014_0000);     // 20.0
    apb_read(8'h04, rd);
    check(rd == 32'h0012_0000, $sformatf("FCW 20.0 clamped to %h", rd));
    apb_read(8'h28, rd);
    check(rd[3] == 1'b1, "STATUS.FCW_CLAMPED after 20.0");
    wait_locked(4000, t_lck);
    check(t_lck > 0 && band == 5'd28, $sformatf("lock at the clamped 18.0: LOCKED %0d band %0d", t_lck, band));
    apb_write(8'h04, 32'(int'(12.37 * 65536.0)));
    apb_read(8'h28, rd);
    check(rd[3] == 1'b0, "STATUS.FCW_CLAMPED cleared by an FCW in range");
    wait_locked(4000, t_lck);
    check(t_lck > 0, "relock at 12.37");

    // ---- REF_LOST with the reference stopped: LOCKED and CLKOUT fall at once
    @(negedge clk); run_clk = 1'b0;
    #300 ref_lost = 1'b1; #1;
    check(!locked && !clkout_en && ref_lost_o, $sformatf("REF_LOST: locked %b clkout_en %b ref_lost_o %b",
          locked, clkout_en, ref_lost_o));
    #500 run_clk = 1'b1;
    @(posedge clk); #3 ref_lost = 1'b0;
    @(posedge clk); #1;
    check(ref_lost_o, "REF_LOST held to the second rise after its release");
    @(posedge clk); #1;
    check(!ref_lost_o, "REF_LOST released on the second rise");
    @(posedge clk); #2;
    check(state == 3'd1, $sformatf("after REF_LOST the sequence starts again: state %0d", state));
    apb_read(8'h28, rd);
    check(rd[4] == 1'b1, "STATUS.REF_LOST_SEEN");
    apb_write(8'h28, 32'h10);
    apb_read(8'h28, rd);
    check(rd[4] == 1'b0, "STATUS.REF_LOST_SEEN cleared by a write of 1");

    // ---- CAL_FAIL: a DCO at half speed holds no FCW of 9.0..18.0; a new FCW write leaves it
    fs = 0.5;
    apb_write(8'h04, 32'h0010_0000);     // 16.0: 800 MHz, above every band
    apb_write(8'h00, 32'h1);             // restart
    wait_state(3'd7, 25000, t0);
    apb_read(8'h28, rd);
    check(t0 > 0 && rd[1] && fine == 8'd128 && !clkout_en && dtc_code == 8'd0,
          $sformatf("CAL_FAIL: state %0d status %h fine %0d clkout_en %b", state, rd, fine, clkout_en));
    repeat (100) @(posedge clk); #2;
    check(state == 3'd7, "CAL_FAIL is kept");
    apb_write(8'h04, 32'(int'(9.5 * 65536.0)));   // 475 MHz: band 30 at half speed
    wait_locked(8000, t_lck);
    check(t_lck > 0 && !cal_fail, $sformatf("CAL_FAIL left by an FCW write: locked at %0d band %0d", t_lck, band));

    check(cken_bad == 0, $sformatf("CLKOUT differed from LOCKED (one cycle late on the rise) at %0d falls", cken_bad));
    check(byp_bad == 0 && byp_high >= 2047, $sformatf("BIAS_BYP differed from WAIT_BIAS at %0d falls (high at %0d)",
          byp_bad, byp_high));
    if (errors == 0) $display("PASS tb_pll_top: %0d checks", checks);
    else             $display("FAIL tb_pll_top: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
