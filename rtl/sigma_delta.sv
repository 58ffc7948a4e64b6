// =====================================================================================================
// sigma_delta: first-order Sigma-Delta at fR on the 12 fraction bits of OTW (UQ8.12), and the fine code's
// output flop (the sequence's codes enter it through ovr)
// =====================================================================================================
// {carry, acc_k} = acc_(k-1) + OTW_k[11:0];  fine_k = min(OTW_k[19:12] + carry, 255): the mean of fine is OTW
// for OTW below 255, and only the first-order shaped error reaches the DCO (doc/notes/rtl-loop-datapath.md).
`timescale 1ns/1ps
`default_nettype none
module sigma_delta import pll_pkg::*; (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        preload,   // clear the accumulator with the loop filter's preload
  input  logic [19:0] otw_d,     // UQ8.12, the loop filter's next OTW
  input  logic        ovr,       // the state after this rise is not a loop state: fine := ovr_fine
  input  logic [7:0]  ovr_fine,
  output logic [7:0]  fine       // DCO fine code, from its flop
);
  logic [11:0] acc_q;
  logic [12:0] sum;
  logic [7:0]  fine_d;
  always_comb begin
    sum = {1'b0, acc_q} + {1'b0, otw_d[11:0]};
    if (preload)                     fine_d = otw_d[19:12];
    else if (otw_d[19:12] == 8'd255) fine_d = 8'd255;
    else                             fine_d = otw_d[19:12] + {7'd0, sum[12]};
  end
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) acc_q <= 12'd0;
    else        acc_q <= preload ? 12'd0 : sum[11:0];
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)   fine <= FINE_RST;
    else if (ovr) fine <= ovr_fine;
    else          fine <= fine_d;
endmodule

`default_nettype wire
