// =====================================================================================================
// sigma_delta: first-order Sigma-Delta at fR on the 12 fraction bits of OTW (UQ8.12), and the fine code's
// output flop (the sequence's codes enter it through ovr)
// =====================================================================================================
// equations and timing: README section 4.3
`timescale 1ns/1ps
`default_nettype none
module sigma_delta import pll_pkg::*; (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               preload,  // clear the accumulator with the loop filter's preload
  input  logic [7:0]         pre_fine, // the fine code of the preload: OTW_0's integer part
  input  logic [20:0]        sd_sum,   // the next OTW plus acc mod 2^21, from the loop filter's adder
  input  logic               rail_hi,  // the next OTW is clamped at its top or at 0
  input  logic               rail_lo,
  input  logic               ovr,      // the state after this rise is not a loop state: fine := ovr_fine
  input  logic [7:0]         ovr_fine,
  output logic [11:0]        acc,      // the accumulator, UQ0.12 (to the loop filter's adder)
  output logic [7:0]         fine      // DCO fine code, from its flop
);
  // ---- next state: {carry, acc_k} = acc_(k-1) + OTW_k[11:0] and fine_k = min(OTW_k[19:12] + carry, 255),
  // taken from the loop filter's sum OTW_k + acc_(k-1) (sd_sum) off the rails, and from the clamped OTW on them
  logic [11:0] acc_d, acc_m1;
  logic [7:0]  fine_d;
  always_comb begin
    acc_m1 = acc - 12'd1;                // acc + 4095 mod 4096: OTW on its top rail
    if (preload)                  begin fine_d = pre_fine;     acc_d = 12'd0;           end
    else if (rail_hi)             begin fine_d = 8'd255;       acc_d = acc_m1;          end
    else if (rail_lo)             begin fine_d = 8'd0;         acc_d = acc;             end
    else if (sd_sum[20])          begin fine_d = 8'd255;       acc_d = sd_sum[11:0];    end  // 256: the top code
    else                          begin fine_d = sd_sum[19:12]; acc_d = sd_sum[11:0];   end
  end
  // ---- the accumulator and the fine code's flop (the code that faces the DCO)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) acc <= 12'd0;
    else        acc <= acc_d;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)   fine <= FINE_RST;
    else if (ovr) fine <= ovr_fine;
    else          fine <= fine_d;
endmodule

`default_nettype wire
