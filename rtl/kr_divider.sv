// =====================================================================================================
// kr_divider: the serial arithmetic of the logic: one restoring divider (a quotient bit a cycle) and one
// shift-add multiplier (a multiplier bit a cycle) on one adder and one set of registers, shared by G_b,
// K^_R at the end of DTC_CAL, K^ with 1/K^, a hop's measured G_b, and the sequencer's OTW_0 and
// recorded-frequency products
// =====================================================================================================
`timescale 1ns/1ps
`default_nettype none
module kr_divider import pll_pkg::*; (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,      // one-cycle pulse, taken only while idle: a division
  input  logic [1:0]  op,         // DIV_GB, DIV_KR, DIV_KHAT (K^, then inv_k from it), DIV_GM
  input  logic [12:0] span,       // DIV_GB:   N_hi - N_lo of the band
  input  logic [11:0] gm_do,      // DIV_GM:   |settled OTW change| of a hop, UQ8.4
  input  logic [17:0] gm_df,      //           |recorded frequency step| of the hop, 1/16 count
  input  logic [17:0] gm_f,       //           recorded frequency of the band before the hop, 1/16 count
  input  logic [18:0] cal_sum,    // DIV_KR:   A + B of DTC_CAL
  input  logic [18:0] cal_diff,   //           |A - B|
  input  logic [19:0] kr,         // DIV_KHAT: K^_R, UQ12.8
  input  logic [20:0] fcw,        //           UQ5.16
  input  logic        mul_start,  // one-cycle pulse, taken only while idle and without start: a product
  input  logic        mul_f16,    // 1: the recorded frequency, 0: OTW_0
  input  logic signed [18:0] mul_a, //  OTW_0: F - 16 N_lo (1/16 count); frequency: o_now - 512 (UQ8.4)
  input  logic [13:0] mul_b,      //           OTW_0: G_b (UQ10.4);       frequency: N_hi - N_lo
  input  logic [12:0] mul_lo,     //           frequency: N_lo (read at the end)
  output logic        busy,
  output logic        done,       // one-cycle pulse; the results below hold until the next done
  output logic [1:0]  done_op,
  output logic [13:0] gb,         // floor(786432 / span), or a hop's 4096*gm_do/(gm_df*T16/gm_f); sat. 16383
  output logic [19:0] kr_cal,     // round(49152 * sum / diff), saturated
  output logic [15:0] khat,       // round(kr * 2^16 / fcw), saturated
  output logic [15:0] inv_k,      // round(2^29 / khat), saturated
  output logic [19:0] kr_used,    // the K^_R that khat and inv_k were formed from
  output logic        mul_done,   // one-cycle pulse; mul_q holds until the next
  output logic [17:0] mul_q       // OTW_0 (UQ8.4, in [11:0]) or the recorded frequency (1/16 count)
);

  // ---- registers: a division shifts the 37-bit dividend left out of num_q into the 21-bit remainder and
  // the quotient into num_q behind it; a product keeps its multiplicand in den_q, its accumulator in rem_q
  // and shifts the multiplier right out of num_q, the product's low bits into num_q's top
  typedef enum logic [1:0] { PH_MUL = 2'd0, PH_MUL2 = 2'd1, PH_DIV = 2'd2, PH_DIV2 = 2'd3 } phase_t;
  logic [36:0] num_q;
  logic [20:0] den_q, rem_q;             // a division's remainder stays below the divisor
  logic [5:0]  bit_q;
  logic [1:0]  op_q;
  phase_t      ph_q;
  logic        run_q, mjob_q, f16_q;
  logic [11:0] gm_do_q;

  // saturation of the full quotient to each result's width
  function automatic logic [19:0] sat(input logic [36:0] q, input int w);
    logic [36:0] lim;
    lim = (37'd1 << w) - 37'd1;
    return (q > lim) ? lim[19:0] : q[19:0];
  endfunction

  // ---- the one adder: a division's trial subtraction rem_sh - den (its carry is rem_sh >= den), or a
  // product's step rem + (multiplier bit ? den : 0), both in two's complement (a product's terms signed)
  logic        mstep;
  logic [21:0] rem_sh, xa, ya;
  logic [22:0] sum;
  logic        ge;
  assign mstep  = (ph_q == PH_MUL) || (ph_q == PH_MUL2);
  assign rem_sh = {rem_q, num_q[36]};
  assign xa     = mstep ? {rem_q[20], rem_q} : rem_sh;
  assign ya     = mstep ? (num_q[0] ? {den_q[20], den_q} : 22'd0) : ~{1'b0, den_q};
  assign sum    = {1'b0, xa} + {1'b0, ya} + {22'd0, ~mstep};
  assign ge     = sum[22];

  // a product's value after this step: P = {rem_n, num_n[36:37-n]} after n steps
  logic [20:0] rem_n;
  logic [36:0] num_n;
  assign rem_n = sum[21:1];
  assign num_n = {sum[0], num_q[36:1]};

  // ---- operand set-up of each job (its first phase)
  logic [36:0] num_in;
  logic [20:0] den_in, rem_in;
  logic [5:0]  bit_in;
  phase_t      ph_in;
  always_comb begin
    num_in = '0; den_in = '0; rem_in = '0; bit_in = 6'd36; ph_in = PH_DIV;
    if (!start) begin
      // a product: OTW_0 = (F - 16 N_lo)*G_b, 14 steps; the frequency first span*21845, 17 steps
      ph_in = PH_MUL;
      if (mul_f16) begin num_in = {24'd0, mul_b[12:0]}; den_in = 21'd21845; bit_in = 6'd16; end
      else begin         num_in = {23'd0, mul_b};       den_in = 21'(mul_a);  bit_in = 6'd13; end
    end else unique case (op)
      // 786432 < 2^20: 22 steps (the quotient's top bits are zero), so that SELECT's G_b and OTW_0 together
      // take the 40 cycles that the one division and a one-cycle OTW_0 took
      DIV_GB:  begin num_in = 37'd786432 << 15; den_in = {8'd0, span}; bit_in = 6'd21; end
      // 49152*sum + floor(diff/2): the product's accumulator starts at floor(diff/2), 17 steps, then diff
      DIV_KR:  begin num_in = 37'd49152; den_in = {2'd0, cal_sum}; rem_in = {3'd0, cal_diff[18:1]};
                     bit_in = 6'd16; ph_in = PH_MUL; end
      // the recorded step scaled to the present frequency (the bands' ratio holds over drift, their
      // frequency does not): dF = gm_df*T16/gm_f, T16 = FCW*4096 (the product, 17 steps, then gm_f); the
      // second division gives G_b
      DIV_GM:  begin num_in = {20'd0, fcw[20:4]}; den_in = {3'd0, gm_df}; bit_in = 6'd16; ph_in = PH_MUL; end
      default: begin num_in = {1'b0, kr, 16'd0} + {17'd0, fcw[20:1]}; den_in = fcw; end
    endcase
  end

  // ---- results at a job's last step
  logic [36:0] quo_d;
  assign quo_d = {num_q[35:0], ge};
  logic [15:0] k16;
  logic [17:0] q18;
  assign k16   = 16'(sat(quo_d, 16));
  assign q18   = 18'(sat(quo_d, 18));
  // OTW_0 = 512 + floor(P/4096), P = {rem_n, num_n[36:23]}; clamped to 0 .. 4095
  logic signed [23:0] otw0_full;
  logic [11:0]        otw0_r;
  assign otw0_full = 24'sd512 + $signed({rem_n[20], rem_n, num_n[36:35]});
  assign otw0_r    = (otw0_full < 0) ? 12'd0 : (otw0_full > 24'sd4095) ? 12'd4095 : otw0_full[11:0];
  // the recorded frequency = 16 N_lo + floor(P/2^22), P = {rem_n, num_n[36:9]} = (o_now - 512)*span*21845;
  // clamped to 0 .. 2^18 - 1
  logic signed [27:0] f16_full;
  logic [17:0]        f16_r;
  assign f16_full = $signed({11'd0, mul_lo, 4'd0}) + $signed({rem_n, num_n[36:31]});
  assign f16_r    = (f16_full < 0) ? 18'd0 : (f16_full > 28'sd262143) ? 18'h3FFFF : f16_full[17:0];
  // the product handed on: to the second product (the frequency's), or as a dividend
  logic [36:0] num_mid;
  assign num_mid = {2'b00, rem_n[17:0], num_n[36:20]};

  assign busy = run_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      num_q <= '0; den_q <= '0; rem_q <= '0; bit_q <= '0; op_q <= DIV_GB; ph_q <= PH_DIV;
      run_q <= 1'b0; mjob_q <= 1'b0; f16_q <= 1'b0; gm_do_q <= '0;
      done <= 1'b0; done_op <= DIV_GB; gb <= '0; kr_cal <= '0; khat <= '0; inv_k <= '0; kr_used <= '0;
      mul_done <= 1'b0; mul_q <= '0;
    end else begin
      done     <= 1'b0;
      mul_done <= 1'b0;
      if (!run_q) begin
        if (start || mul_start) begin
          num_q <= num_in; den_q <= den_in; rem_q <= rem_in; bit_q <= bit_in; ph_q <= ph_in;
          op_q <= op; run_q <= 1'b1; mjob_q <= !start; f16_q <= mul_f16; gm_do_q <= gm_do;
          // the K^_R that K^ is formed from (the divider is busy until K^ and inv_k are out)
          if (start && op == DIV_KHAT) kr_used <= kr;
        end
      end else begin
        bit_q <= bit_q - 6'd1;
        if (mstep) begin
          rem_q <= rem_n;
          num_q <= num_n;
        end else begin
          rem_q <= ge ? sum[20:0] : rem_sh[20:0];
          num_q <= quo_d;
        end
        if (bit_q == 6'd0) begin
          if (mjob_q && f16_q && ph_q == PH_MUL) begin
            // span*21845 done: (o_now - 512) times it, 28 steps
            num_q <= num_mid; den_q <= 21'(mul_a); rem_q <= '0; bit_q <= 6'd27; ph_q <= PH_MUL2;
          end else if (mjob_q) begin
            run_q    <= 1'b0;
            mul_done <= 1'b1;
            mul_q    <= f16_q ? f16_r : {6'd0, otw0_r};
          end else if (ph_q == PH_MUL) begin
            // the dividend done: divide by |A - B| or by the recorded frequency
            num_q <= num_mid; den_q <= (op_q == DIV_KR) ? {2'd0, cal_diff} : {3'd0, gm_f};
            rem_q <= '0; bit_q <= 6'd36; ph_q <= PH_DIV;
          end else if (op_q == DIV_KHAT && ph_q == PH_DIV) begin
            // K^ done: start inv_k = round(2^29 / K^)
            khat  <= k16;
            num_q <= (37'd1 << 29) + {22'd0, k16[15:1]};
            den_q <= {5'd0, k16};
            rem_q <= '0; bit_q <= 6'd36; ph_q <= PH_DIV2;
          end else if (op_q == DIV_GM && ph_q == PH_DIV) begin
            // the present step dF done: start G_b = 4096*|dOTW| / dF
            num_q <= {13'd0, gm_do_q, 12'd0};
            den_q <= {3'd0, q18};
            rem_q <= '0; bit_q <= 6'd36; ph_q <= PH_DIV2;
          end else begin
            run_q   <= 1'b0;
            done    <= 1'b1;
            done_op <= op_q;
            unique case (op_q)
              DIV_GB, DIV_GM: gb <= 14'(sat(quo_d, 14));
              DIV_KR:  kr_cal <= sat(quo_d, 20);
              default: inv_k <= k16;
            endcase
          end
        end
      end
    end

endmodule

`default_nettype wire
