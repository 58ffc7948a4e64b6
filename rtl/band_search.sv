// =====================================================================================================
// band_search: counts CKV edges in every band at two fine codes and keeps each band's N_lo and N_hi;
// then scans the records for the band that holds the target T = FCW*256 nearest its middle (SELECT)
// =====================================================================================================
`timescale 1ns/1ps
`default_nettype none
module band_search import pll_pkg::*; (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,        // state BAND_SEARCH: the sweep runs; it starts again on each entry
  input  logic [6:0]  cnt,        // R_V
  input  logic        sel_start,  // one-cycle pulse: scan the records for t
  input  logic [12:0] t,          // target count, floor(FCW*256)
  input  logic [4:0]  rd_band,    // record read port (while no scan runs)
  output logic [4:0]  bs_band,    // band and fine code that the sweep drives
  output logic [7:0]  bs_fine,
  output logic        done,       // one-cycle pulse: every band counted
  output logic        up_hi,      // a higher band index runs faster (N_lo(31) > N_lo(0))
  output logic        sel_done,   // one-cycle pulse: scan finished
  output logic        sel_found,
  output logic [4:0]  sel_band,
  output logic [12:0] rd_lo,
  output logic [12:0] rd_hi
);

  // ---- records: 13-bit counts, saturated (8191 counts in 256 cycles is 1.6 GHz), in registers without a
  // reset (nothing reads a record before the sweep has written every band: SELECT and the hops follow
  // BAND_SEARCH, and the test mode reads none); one read port, shared by the scan and the sequencer (which
  // reads only while no scan runs)
  logic [12:0] n_lo [32];
  logic [12:0] n_hi [32];
  logic        scan_q;
  logic [4:0]  i_q, idx;
  assign idx   = scan_q ? i_q : rd_band;
  assign rd_lo = n_lo[idx];
  assign rd_hi = n_hi[idx];

  // ---- sweep: band b, fine code lo then hi, BS_SETTLE cycles then BS_COUNT counted
  logic [4:0]  b_q;
  logic        hi_q, run_q;
  logic [8:0]  cyc_q;
  logic [6:0]  cnt_q, diff;
  logic [14:0] acc_q, acc_d;
  logic        last;
  logic        wr_q, wr_hi_q;                           // a record to write: its band and side
  logic [4:0]  wr_b_q;
  assign diff    = cnt - cnt_q;                         // mod 128
  assign acc_d   = acc_q + {8'd0, diff};
  assign last    = (cyc_q == 9'(BS_SETTLE + BS_COUNT - 1));
  assign bs_band = b_q;
  assign bs_fine = hi_q ? BS_FINE_HI : BS_FINE_LO;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      b_q <= '0; hi_q <= 1'b0; run_q <= 1'b0; cyc_q <= '0; cnt_q <= '0; acc_q <= '0; done <= 1'b0;
      up_hi <= 1'b0; wr_q <= 1'b0; wr_hi_q <= 1'b0; wr_b_q <= '0;
    end else begin
      cnt_q <= cnt;
      wr_q  <= 1'b0;
      run_q <= run;
      done  <= 1'b0;
      if (!run || !run_q) begin
        // idle, or the first cycle of a new sweep
        b_q <= '0; hi_q <= 1'b0; cyc_q <= '0; acc_q <= '0;
      end else begin
        cyc_q <= last ? 9'd0 : cyc_q + 9'd1;
        acc_q <= (cyc_q < 9'(BS_SETTLE)) ? 15'd0 : acc_d;
        if (last) begin
          wr_q <= 1'b1; wr_hi_q <= hi_q; wr_b_q <= b_q;
          hi_q <= ~hi_q;
          if (hi_q) b_q <= b_q + 5'd1;
          if (hi_q && b_q == 5'd31) begin
            done  <= 1'b1;
            up_hi <= n_lo[31] > n_lo[0];
          end
        end
      end
    end

  // the records' registers (no reset): written the cycle after a count's last, from the count's register
  always_ff @(posedge clk)
    if (wr_q) begin
      if (wr_hi_q) n_hi[wr_b_q] <= (acc_q > 15'd8191) ? 13'd8191 : acc_q[12:0];
      else         n_lo[wr_b_q] <= (acc_q > 15'd8191) ? 13'd8191 : acc_q[12:0];
    end

  // ---- SELECT: one band a cycle, in two stages (the record read, then the comparison, so that the read's
  // 32:1 multiplexer and the comparison's adders are not on one path); a band holds t when N_lo < N_hi and
  // N_lo <= t <= N_hi, and the one with the least |2t - (N_lo + N_hi)| wins (the lower index on a tie); the scan
  // ends 33 cycles after sel_start
  logic        found_q, v_s_q, last_s_q;
  logic [4:0]  best_b_q, ib_q;
  logic [12:0] lo_s_q, hi_s_q;
  logic [13:0] best_d_q, dmid;
  logic        holds, better;
  logic [13:0] two_t, mid2;
  always_comb begin
    two_t  = {t, 1'b0};
    mid2   = {1'b0, lo_s_q} + {1'b0, hi_s_q};
    dmid   = (two_t > mid2) ? two_t - mid2 : mid2 - two_t;
    holds  = (lo_s_q < hi_s_q) && (lo_s_q <= t) && (t <= hi_s_q);
    better = holds && (!found_q || dmid < best_d_q);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      scan_q <= 1'b0; found_q <= 1'b0; i_q <= '0; best_b_q <= '0; best_d_q <= '0;
      sel_done <= 1'b0; sel_found <= 1'b0; sel_band <= '0;
      v_s_q <= 1'b0; last_s_q <= 1'b0; ib_q <= '0; lo_s_q <= '0; hi_s_q <= '0;
    end else begin
      sel_done <= 1'b0;
      // stage 1: the record of band i_q
      v_s_q    <= scan_q & ~sel_start;
      last_s_q <= scan_q & (i_q == 5'd31);
      ib_q     <= i_q;
      lo_s_q   <= rd_lo;
      hi_s_q   <= rd_hi;
      if (sel_start) begin
        scan_q <= 1'b1; found_q <= 1'b0; i_q <= '0;
      end else if (scan_q) begin
        i_q <= i_q + 5'd1;
        if (i_q == 5'd31) scan_q <= 1'b0;
      end
      // stage 2: the comparison of the band read the cycle before
      if (v_s_q && !sel_start) begin
        if (better) begin
          found_q <= 1'b1; best_b_q <= ib_q; best_d_q <= dmid;
        end
        if (last_s_q) begin
          sel_done  <= 1'b1;
          sel_found <= found_q | holds;
          sel_band  <= better ? ib_q : best_b_q;
        end
      end
    end

endmodule

`default_nettype wire
