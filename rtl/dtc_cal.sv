// =====================================================================================================
// dtc_cal: DTC gain calibration with the DCO free: D alternates 0 and CAL_D, the fine code steps over 8 LSBs
// 4 to 11 LSBs away from the selected one (S2), and the R_V differences of the two alternate cycles are
// summed apart (A, B) for K^_R
// =====================================================================================================
`timescale 1ns/1ps
`default_nettype none
module dtc_cal import pll_pkg::*; (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,        // the calibration runs; it starts again on each rise of run
  input  logic [6:0]  cnt,        // R_V
  input  logic [7:0]  fine0,      // the selected band's fine code at the target
  output logic [7:0]  cal_code,   // D
  output logic [7:0]  cal_fine,   // fine0 + 4 .. + 11 (fine0 < 128) or fine0 - 4 .. - 11, over the run
  output logic        done,       // one-cycle pulse; sums valid from then on
  output logic [18:0] cal_sum,    // A + B
  output logic [18:0] cal_diff    // |A - B|
);

  // ---- BS_SETTLE cycles to settle from SELECT, then CAL_N counted
  logic [12:0] c_q;           // counted cycle, valid once settled
  logic [4:0]  s_q;           // settle count
  logic        run_q, active_q, fin_q;
  logic [6:0]  cnt_q, e;
  logic [17:0] a_q, b_q;
  assign e = cnt - cnt_q;     // mod 128

  // the counted cycle's parity sets D; the R_V difference of a cycle goes to A or B by the same parity
  // (which of the two is the rising step depends only on the pipeline, and |A - B| does not care)
  assign cal_code = c_q[0] ? CAL_D : 8'd0;

  // fine ramp: the 8 codes 4 to 11 LSBs from the selected one, towards mid-range, one a pair, chosen by a
  // seeded LFSR: a channel within 2^-7 of a multiple of fR (where the LMS is held) has that multiple within
  // about 2 LSBs of the selected code, so the free DCO runs 7.5 LSBs (about 2 MHz) from it on average and its
  // phase sweeps past the reference (doc/notes/rtl-dtc-cal-sweep.md); the random order makes the phase walk
  // at random about that mean, so that a mean advance a quarter or a half period a cycle off a channel, which
  // D's alternation aliases, still samples the whole period (doc/notes/rtl-dtc-cal-quarter-channel.md)
  localparam logic [15:0] LF_SEED = 16'h5EED;
  logic [15:0] lf_q;                     // x^16 + x^14 + x^13 + x^11 + 1, advanced once a pair
  logic signed [9:0] f_ramp, f_off;
  always_comb begin
    f_off  = 10'sd4 + $signed({7'd0, lf_q[2:0]});
    f_ramp = fine0[7] ? ($signed({2'b00, fine0}) - f_off) : ($signed({2'b00, fine0}) + f_off);
    if (f_ramp < 0)         cal_fine = 8'd0;
    else if (f_ramp > 255)  cal_fine = 8'd255;
    else                    cal_fine = f_ramp[7:0];
  end

  // one accumulator adder, shared by A and B by the cycle's parity (a function called in the process on e, so
  // that a bench that moves R_V in the step of the clock's rise reads it as the flops do); A + B and |A - B|
  // are formed from the registers the cycle after the last count
  function automatic logic [17:0] acc_f(input logic odd, input logic [17:0] a, input logic [17:0] b,
                                        input logic [6:0] x);
    return (odd ? b : a) + {11'd0, x};
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      c_q <= '0; s_q <= '0; run_q <= 1'b0; active_q <= 1'b0; cnt_q <= '0; a_q <= '0; b_q <= '0;
      done <= 1'b0; cal_sum <= '0; cal_diff <= '0; lf_q <= LF_SEED; fin_q <= 1'b0;
    end else begin
      cnt_q <= cnt;
      run_q <= run;
      done  <= 1'b0;
      if (run && !run_q) begin
        c_q <= '0; s_q <= '0; active_q <= 1'b1; a_q <= '0; b_q <= '0; lf_q <= LF_SEED;
      end else if (run && active_q) begin
        if (s_q != 5'(BS_SETTLE)) s_q <= s_q + 5'd1;
        else begin
          if (c_q[0]) b_q <= acc_f(c_q[0], a_q, b_q, e);
          else        a_q <= acc_f(c_q[0], a_q, b_q, e);
          c_q <= c_q + 13'd1;
          if (c_q[0]) lf_q <= {lf_q[14:0], lf_q[15] ^ lf_q[13] ^ lf_q[12] ^ lf_q[10]};
          if (c_q == 13'(CAL_N - 1)) begin
            active_q <= 1'b0;
            fin_q    <= 1'b1;
          end
        end
      end else if (fin_q) begin
        // the cycle after the last count: the sums from A and B as registered (not on the count's path)
        fin_q    <= 1'b0;
        done     <= 1'b1;
        cal_sum  <= {1'b0, a_q} + {1'b0, b_q};
        cal_diff <= (a_q > b_q) ? {1'b0, a_q - b_q} : {1'b0, b_q - a_q};
      end else if (!run) active_q <= 1'b0;
    end

endmodule

`default_nettype wire
