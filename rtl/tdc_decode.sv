// =====================================================================================================
// tdc_decode: bubble-tolerant decode of the 8-stage thermometer tdc_q[7:0] to n = 0..8 (the count of ones)
// =====================================================================================================
// A bubble (a 0 inside the run of 1s, or a stray 1) moves n by at most its own weight, not by the position of
// the first transition. The decode in the loop: README section 4.2.
`timescale 1ns/1ps
`default_nettype none
module tdc_decode (
  input  logic [7:0] tdc_q,  // thermometer code, stage 0 first
  output logic [3:0] n       // 0..8 stages passed
);
  // ---- n: the count of ones
  always_comb begin
    n = 4'd0;
    for (int i = 0; i < 8; i++) n = n + {3'd0, tdc_q[i]};
  end
endmodule

`default_nettype wire
