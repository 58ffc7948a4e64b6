// =====================================================================================================
// tb_dtc_lms_vectors: the wrap update of rtl/dtc_lms.sv on held channels, both sides, from seeded random
// phi with gaps; writes the vectors that tests/test_model.py replays through the model's wrap update
// (+vectors=FILE; make wrap-vectors writes tests/cases/wrap_update_vectors.txt)
// =====================================================================================================
`timescale 1ns/1ps
module tb_dtc_lms_vectors;
  import pll_pkg::*;
  logic clk = 1'b0, rst_n = 1'b0, load = 1'b0, en = 1'b0, phi_valid = 1'b0;
  logic [19:0] load_kr = '0, kr;
  logic [15:0] frac = '0, phrf_cap = '0;
  logic signed [19:0] phi = '0;
  int errors = 0, checks = 0;

  dtc_lms dut (.*);
  always #10 clk = ~clk;

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin errors++; $display("FAIL %s", what); end
  endtask

  // ---- seeded draws (a 32-bit LCG)
  int unsigned seed = 32'd20261222;
  function automatic int rnd(input int n);
    seed = seed * 32'd1664525 + 32'd1013904223;
    return int'((seed >> 8) % n);
  endfunction

  // ---- one cycle: PHRF p enters now (the phase detector's capture), phi and its valid two cycles later,
  // with the PHRF that goes with it; the row written is the rise at which dtc_lms takes that phi:
  // phi, valid, its PHRF, the channel's held and lo_side, K^_R before and after the rise
  int fd = 0;
  int phq [$], vq [$], pq [$];
  int cyc = 0, wraps = 0, moved = 0;
  task automatic cycle(input int p, input int ph, input logic v);
    int row_phi, row_v, row_p, kb;
    @(negedge clk);
    phrf_cap = 16'(p);
    phq.push_back(ph); vq.push_back(v); pq.push_back(p);
    if (phq.size() > 2) begin
      row_phi = phq.pop_front(); row_v = vq.pop_front(); row_p = pq.pop_front();
      phi = 20'(row_phi); phi_valid = row_v[0];
      #1 kb = kr;
      @(posedge clk); #1;
      if (fd != 0)
        $fdisplay(fd, "%0d %0d %0d %0d %0d %0d %0d", row_phi, row_v, row_p, dut.held, dut.lo_side, kb, kr);
      if (kr != kb) moved++;
      cyc++;
    end
  endtask

  // ---- one held channel: PHRF steps by the fraction each cycle; phi is a level that steps by a random
  // amount at each wrap (at wrap 5 by +-9000, beyond 2 UI, where the update's magnitude clamps) plus a seeded
  // white noise of +-nz. Two gaps of phi_valid low: two cycles inside the collection after wrap 2 (the
  // update is dropped), and three ending two cycles before wrap 4 (too few phi before it: no update). On the
  // high side the first step, PHRF 0 to 1 - f, counts as wrap 1 here, and dtc_lms takes no wrap there (fewer
  // than four phi before it)
  task automatic channel(input int f16, input int n_cyc, input int nz, input int big);
    int p, p_prev, level, w, k, w2, w4;
    logic lo, v;
    lo = (f16 < 32768);
    frac = 16'(f16);
    w2 = wrap_k(f16, 2);
    w4 = wrap_k(f16, 4);
    p_prev = 0; level = 0; w = 0;
    for (k = 0; k < n_cyc; k++) begin
      p = (k * f16) & 16'hFFFF;
      if (k > 0 && (lo ? (p < p_prev) : (p > p_prev))) begin
        w++;
        level = level + ((w == 5) ? big : rnd(801) - 400);
      end
      v = !((k >= w2 + 2 && k <= w2 + 3) || (k >= w4 - 5 && k <= w4 - 3));
      cycle(p, level + rnd(2 * nz + 1) - nz, v);
      p_prev = p;
    end
  endtask

  // the cycle of a channel's wrap j (1, 2, ...): the first k with PHRF below (low side) or above its previous
  function automatic int wrap_k(input int f16, input int j);
    int k, p, pp, c;
    logic lo;
    lo = (f16 < 32768);
    c = 0; pp = 0;
    for (k = 1; k < 1000000; k++) begin
      p = (k * f16) & 16'hFFFF;
      pp = ((k - 1) * f16) & 16'hFFFF;
      if (lo ? (p < pp) : (p > pp)) begin
        c++;
        if (c == j) return k;
      end
    end
    return -1;
  endfunction

  int chans [4] = '{400, 65136, 480, 65056};
  string path;
  int m0;
  initial begin
    if ($value$plusargs("vectors=%s", path)) begin
      fd = $fopen(path, "w");
      if (fd == 0) begin $display("FAIL cannot write %s", path); $finish; end
      $fdisplay(fd, "# wrap_update_vectors: rtl/dtc_lms.sv's wrap update on held channels, written by");
      $fdisplay(fd, "# tests/rtl/tb_dtc_lms_vectors.sv (make wrap-vectors; Icarus, seed 20261222): one row a rise of");
      $fdisplay(fd, "# CLK_REF at which dtc_lms takes a phi: phi (Q7.12), phi_valid, the PHRF of that phi (UQ0.16),");
      $fdisplay(fd, "# held, lo_side, K^_R before the rise and after it (UQ12.8). Each held channel opens with the");
      $fdisplay(fd, "# line '# channel F K0': its fraction F (UQ0.16) and the K^_R loaded, K0, a few cycles before it");
    end
    #25 rst_n = 1'b1;
    en = 1'b1;
    // low side f = 400/65536 (a wrap every 164 cycles), high side 1 - 400/65536, and a second pair nearer the
    // hold's edge (f = 480/65536); K^_R loaded at random within 160,000 .. 420,000 (K^ 9 to 46 at FCW 9 to 18)
    foreach (chans[i]) begin
      load_kr = 20'(160000 + rnd(260000));
      @(negedge clk); load = 1'b1; phi_valid = 1'b0; phq.delete(); vq.delete(); pq.delete();
      @(negedge clk); load = 1'b0;
      repeat (3) @(negedge clk);
      if (fd != 0) $fdisplay(fd, "# channel %0d %0d", chans[i], load_kr);
      m0 = moved;
      channel(chans[i], 6 * 65536 / ((chans[i] < 32768) ? chans[i] : 65536 - chans[i]) + 40, 60,
              (i % 2) ? -9000 : 9000);
      // wraps 1, 3, 5 and 6 update (K^_R moves at one rise each unless the step reads 0); 2 and 4 do not
      check(moved - m0 >= 3 && moved - m0 <= 4, $sformatf("channel %0d: K^_R moved at %0d rises", chans[i], moved - m0));
    end
    if (fd != 0) $fclose(fd);
    if (errors == 0) $display("PASS tb_dtc_lms_vectors: %0d checks", checks);
    else             $display("FAIL tb_dtc_lms_vectors: %0d of %0d checks failed", errors, checks);
    $finish;
  end
endmodule
