// sigma_delta: first-order Sigma-Delta at fR on the 4 fraction bits of OTW (UQ8.4).
//   {carry, acc_k} = acc_(k-1) + OTW_k[3:0];  fine_k = clamp(OTW_k[11:4] + carry, 0, 255)
// The mean of fine is OTW/16 for OTW below 255; the quantisation error is first-order shaped.
// fine is registered: it changes right after the CLK_REF rise.
`timescale 1ns/1ps
`default_nettype none
module sigma_delta import pll_pkg::*; (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        preload,  // clear the accumulator with the loop filter's preload
  input  logic [11:0] otw_d,    // UQ8.4, the loop filter's next OTW
  output logic [7:0]  fine      // DCO fine code, registered
);
  logic [3:0] acc_q;
  logic [4:0] sum;
  logic [7:0] fine_d;
  always_comb begin
    sum    = {1'b0, acc_q} + {1'b0, otw_d[3:0]};
    if (preload)                fine_d = otw_d[11:4];
    else if (otw_d[11:4] == 8'd255) fine_d = 8'd255;
    else                        fine_d = otw_d[11:4] + {7'd0, sum[4]};
  end
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc_q <= 4'd0;
      fine  <= FINE_RST;
    end else begin
      acc_q <= preload ? 4'd0 : sum[3:0];
      fine  <= fine_d;
    end
endmodule

`default_nettype wire
