// =====================================================================================================
// kr_divider: the one serial divider of the logic (restoring, one quotient bit a cycle), shared by G_b,
// K^_R at the end of DTC_CAL, K^ with 1/K^, and a hop's measured G_b
// =====================================================================================================
`timescale 1ns/1ps
`default_nettype none
module kr_divider import pll_pkg::*; (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,      // one-cycle pulse, taken only while idle
  input  logic [1:0]  op,         // DIV_GB, DIV_KR, DIV_KHAT (K^, then inv_k from it)
  input  logic [12:0] span,       // DIV_GB:   N_hi - N_lo of the band
  input  logic [11:0] gm_do,      // DIV_GM:   |settled OTW change| of a hop, UQ8.4
  input  logic [17:0] gm_df,      //           |recorded frequency step| of the hop, 1/16 count
  input  logic [17:0] gm_f,       //           recorded frequency of the band before the hop, 1/16 count
  input  logic [18:0] cal_sum,    // DIV_KR:   A + B of DTC_CAL
  input  logic [18:0] cal_diff,   //           |A - B|
  input  logic [19:0] kr,         // DIV_KHAT: K^_R, UQ12.8
  input  logic [20:0] fcw,        //           UQ5.16
  output logic        busy,
  output logic        done,       // one-cycle pulse; the results below hold until the next done
  output logic [1:0]  done_op,
  output logic [11:0] gb,         // floor(786432 / span), or a hop's 4096*gm_do/(gm_df*T16/gm_f); sat. 4095
  output logic [19:0] kr_cal,     // round(49152 * sum / diff), saturated
  output logic [15:0] khat,       // round(kr * 2^16 / fcw), saturated
  output logic [15:0] inv_k,      // round(2^29 / khat), saturated
  output logic [19:0] kr_used     // the K^_R that khat and inv_k were formed from
);

  // ---- core: 37-bit dividend, 21-bit divisor, 37 cycles; a zero divisor gives all ones (saturates)
  logic [36:0] num_q;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [36:0] quo_q;                    // its top bit shifts out
  /* verilator lint_on UNUSEDSIGNAL */
  logic [20:0] den_q, rem_q;             // the remainder stays below the divisor
  logic [21:0] rem_sh;
  logic [5:0]  bit_q;
  logic [1:0]  op_q;
  logic        run_q, second_q;
  logic [19:0] kr_q;

  assign rem_sh = {rem_q, num_q[36]};

  // saturation of the full quotient to each result's width
  function automatic logic [19:0] sat(input logic [36:0] q, input int w);
    logic [36:0] lim;
    lim = (37'd1 << w) - 37'd1;
    return (q > lim) ? lim[19:0] : q[19:0];
  endfunction

  // ---- operand set-up of each division
  logic [36:0] num_in;
  logic [20:0] den_in;
  always_comb begin
    num_in = '0; den_in = '0;
    unique case (op)
      DIV_GB:  begin num_in = 37'd786432;                                   den_in = {8'd0, span}; end
      DIV_KR:  begin num_in = 37'({18'd0, cal_sum} * 37'd49152) + {19'd0, cal_diff[18:1]};
                     den_in = {2'd0, cal_diff}; end
      // the recorded step scaled to the present frequency (the bands' ratio holds over drift, their
      // frequency does not): dF = gm_df*T16/gm_f, T16 = FCW*4096; the second division gives G_b
      DIV_GM:  begin num_in = 37'({19'd0, gm_df} * {20'd0, fcw[20:4]});      den_in = {3'd0, gm_f}; end
      default: begin num_in = {1'b0, kr, 16'd0} + {17'd0, fcw[20:1]};       den_in = fcw; end
    endcase
  end

  // ---- sequence: one division, or two chained for DIV_KHAT (the second divides 2^29 by the first result)
  logic [36:0] quo_d;
  logic        ge;
  assign ge    = rem_sh >= {1'b0, den_q};
  assign quo_d = {quo_q[35:0], ge};
  assign busy  = run_q;
  logic [15:0] k16;
  logic [17:0] q18;
  logic [11:0] gm_do_q;
  assign k16   = 16'(sat(quo_d, 16));
  assign q18   = 18'(sat(quo_d, 18));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      num_q <= '0; quo_q <= '0; den_q <= '0; rem_q <= '0; bit_q <= '0; op_q <= DIV_GB;
      run_q <= 1'b0; second_q <= 1'b0; kr_q <= '0; gm_do_q <= '0;
      done <= 1'b0; done_op <= DIV_GB; gb <= '0; kr_cal <= '0; khat <= '0; inv_k <= '0; kr_used <= '0;
    end else begin
      done <= 1'b0;
      if (!run_q) begin
        if (start) begin
          num_q <= num_in; den_q <= den_in; rem_q <= '0; quo_q <= '0; bit_q <= 6'd36;
          op_q <= op; run_q <= 1'b1; second_q <= 1'b0; kr_q <= kr; gm_do_q <= gm_do;
        end
      end else begin
        rem_q <= ge ? 21'(rem_sh - {1'b0, den_q}) : rem_sh[20:0];
        num_q <= {num_q[35:0], 1'b0};
        quo_q <= quo_d;
        bit_q <= bit_q - 6'd1;
        if (bit_q == 6'd0) begin
          if (op_q == DIV_KHAT && !second_q) begin
            // K^ done: start inv_k = round(2^29 / K^)
            khat     <= k16;
            num_q    <= (37'd1 << 29) + {22'd0, k16[15:1]};
            den_q    <= {5'd0, k16};
            rem_q    <= '0; quo_q <= '0; bit_q <= 6'd36; second_q <= 1'b1;
          end else if (op_q == DIV_GM && !second_q) begin
            // the present step dF done: start G_b = 4096*|dOTW| / dF
            num_q    <= {13'd0, gm_do_q, 12'd0};
            den_q    <= {3'd0, q18};
            rem_q    <= '0; quo_q <= '0; bit_q <= 6'd36; second_q <= 1'b1;
          end else begin
            run_q   <= 1'b0;
            done    <= 1'b1;
            done_op <= op_q;
            unique case (op_q)
              DIV_GB, DIV_GM: gb <= 12'(sat(quo_d, 12));
              DIV_KR:  kr_cal <= sat(quo_d, 20);
              default: begin inv_k <= k16; kr_used <= kr_q; end
            endcase
          end
        end
      end
    end

endmodule

`default_nettype wire
