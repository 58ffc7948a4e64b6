// =====================================================================================================
// phase_acc: the reference phase accumulator R_R, the DTC prediction D and its dither, and the DTC code's
// output flop (the sequence's codes enter it through ovr)
// =====================================================================================================
// equations, formats and pipeline: README section 4.1
`timescale 1ns/1ps
`default_nettype none
module phase_acc import pll_pkg::*; (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run_next,   // the state after this rise is ACQUIRE or TRACK
  input  logic [20:0]       fcw,        // UQ5.16
  input  logic [15:0]       k_hat,      // UQ8.8 K^
  input  logic signed [7:0] c_off,      // steps
  input  logic              dith_wr,    // register write port (APB later): load dith_in
  input  logic [1:0]        dith_in,    // 0 off, 1 +-1, 2 +-2, 3 off
  input  logic              ovr,        // the state after this rise is not a loop state: dtc_code := ovr_code
  input  logic [7:0]        ovr_code,
  output logic [7:0]        dtc_code,   // D of the next FREF edge, from its flop
  output logic [6:0]        rri_cap,    // R_R,I of the cycle captured at the next rise
  output logic signed [7:0] rem_cap,    // Q0.8 steps
  output logic signed [2:0] del_cap,    // d_k, steps
  output logic [15:0]       phrf_cap,   // PHRF of the cycle captured at the next rise (for LMS, later)
  output logic              valid_cap   // the captured cycle was run with a valid prediction
);

  // ---- dither register, reset default +-1
  logic [1:0] dith_mode_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)       dith_mode_q <= DITH_RST;
    else if (dith_wr) dith_mode_q <= dith_in;

  // ---- LFSR, four steps a cycle
  function automatic logic [15:0] lfsr_step4(input logic [15:0] s);
    logic [15:0] t;
    t = s;
    for (int i = 0; i < 4; i++) t = {t[14:0], t[15] ^ t[13] ^ t[12] ^ t[10]};
    return t;
  endfunction

  logic [15:0] lfsr_q, lfsr_d;
  assign lfsr_d = lfsr_step4(lfsr_q);

  logic signed [2:0] dith;
  always_comb begin
    unique case (dith_mode_q)
      2'd1:    dith = $signed({2'b00, lfsr_d[0]}) - $signed({2'b00, lfsr_d[1]});
      2'd2:    dith = $signed({2'b00, lfsr_d[0]}) + $signed({2'b00, lfsr_d[1]})
                    - $signed({2'b00, lfsr_d[2]}) - $signed({2'b00, lfsr_d[3]});
      default: dith = 3'sd0;
    endcase
  end

  // ---- accumulator R_R (UQ7.16, wraps mod 128)
  logic [22:0] acc_q, acc_d;
  logic [12:0] one_m_phrf;               // UQ1.12, 1 - PHRF of acc_q to 12 bits (1 when PHRF < 2^-12), registered with it
  assign acc_d = acc_q + {2'b00, fcw};
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc_q  <= '0;
      one_m_phrf <= 13'h1000;
      lfsr_q <= 16'hACE1;
    end else begin
      acc_q  <= acc_d;
      one_m_phrf <= 13'h1000 - {1'b0, acc_d[15:4]};
      lfsr_q <= lfsr_d;
    end

  // ---- prediction from acc_q: y = (1 - PHRF)*K^ in UQ9.24
  logic [13:0] k14;                      // UQ8.6, K^ to 6 fraction bits
  logic [26:0] y;                        // UQ9.18 steps
  logic [8:0]  r;                        // round(y), 0..256
  logic signed [18:0] rem_full;          // y - r, Q0.18
  logic signed [7:0]  rem;
  logic signed [11:0] d_pre;             // r + c_off + d
  logic [7:0]  d_code;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [1:0]  k_lsb;                    // K^ below 2^-6 is not used by the prediction
  /* verilator lint_on UNUSEDSIGNAL */
  assign k_lsb = k_hat[1:0];
  always_comb begin
    k14        = k_hat[15:2];
    y          = 27'({14'd0, one_m_phrf} * {13'd0, k14});
    r          = 9'((y + 27'h0020000) >> 18);
    rem_full   = 19'($signed({1'b0, y}) - $signed({1'b0, r, 18'd0}));
    rem        = 8'(rem_full >>> 10);    // floor to Q0.8: within 2^-8 step
    d_pre      = $signed({3'b000, r}) + 12'(c_off) + 12'(dith);
    if (d_pre < 0)          d_code = 8'd0;
    else if (d_pre > 255)   d_code = 8'd255;
    else                    d_code = d_pre[7:0];
  end

  // ---- stage 1 (cycle j+1) and stage 2 (cycle j)
  logic [6:0]        rri1_q;
  logic signed [7:0] rem1_q;
  logic signed [2:0] del1_q;
  logic [15:0]       phrf1_q, phrf2_q;
  logic              v1_q, v2_q;
  logic [6:0]        rri2_q;
  logic signed [7:0] rem2_q;
  logic signed [2:0] del2_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dtc_code <= 8'd0;
      rri1_q <= '0; rem1_q <= '0; del1_q <= '0; phrf1_q <= '0; v1_q <= 1'b0;
      rri2_q <= '0; rem2_q <= '0; del2_q <= '0; phrf2_q <= '0; v2_q <= 1'b0;
    end else begin
      dtc_code <= ovr ? ovr_code : d_code;
      rri1_q   <= acc_q[22:16];
      rem1_q   <= rem;
      del1_q   <= dith;
      phrf1_q  <= acc_q[15:0];
      v1_q     <= run_next;
      rri2_q   <= rri1_q;
      rem2_q   <= rem1_q;
      del2_q   <= del1_q;
      phrf2_q  <= phrf1_q;
      v2_q     <= v1_q & run_next;
    end

  assign rri_cap   = rri2_q;
  assign rem_cap   = rem2_q;
  assign del_cap   = del2_q;
  assign phrf_cap  = phrf2_q;
  assign valid_cap = v2_q;

endmodule

`default_nettype wire
