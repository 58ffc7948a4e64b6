// =====================================================================================================
// phase_det: captures the TDC and the edge count of cycle k and forms the phase error phi in UI
// =====================================================================================================
// equations, signs and pipeline: the datasheet's section on the phase detector
`timescale 1ns/1ps
`default_nettype none
module phase_det import pll_pkg::*; (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               acquire,    // state is ACQUIRE
  input  logic               track,      // state is TRACK
  input  logic               slip_sign,  // TRACK: a slipped edge (integer part not 0) reads full scale on
                                         // its own side (R1); 0 in the plain test mode, as the first loop
  input  logic [7:0]         tdc_q,      // thermometer of cycle k (stable >= 10 ns before rise k+1)
  input  logic [6:0]         cnt,        // R_V,k: count of the CKV edge that the TDC measured
  input  logic [6:0]         rri_cap,    // R_R,I of cycle k, from phase_acc
  input  logic signed [7:0]  rem_cap,    // rem_k, Q0.8 steps
  input  logic signed [2:0]  del_cap,    // d_k, steps
  input  logic               valid_cap,
  input  logic [9:0]         rho,        // UQ2.8
  input  logic [15:0]        inv_k,      // 2^21/K^
  output logic signed [19:0] phi,        // Q7.12 UI, registered
  output logic               phi_valid,
  output logic signed [6:0]  int_err,    // integer part of the ACQUIRE form after the load, registered
  output logic [3:0]         n_k         // decoded TDC count of the cycle in phi (debug)
);

  // ---- capture registers
  logic [7:0]        q3_q;
  logic [6:0]        c3_q, rri3_q;
  logic signed [7:0] rem3_q;
  logic signed [2:0] del3_q;
  logic              v3_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      q3_q <= '0; c3_q <= '0; rri3_q <= '0; rem3_q <= '0; del3_q <= '0; v3_q <= 1'b0;
    end else begin
      q3_q <= tdc_q; c3_q <= cnt; rri3_q <= rri_cap; rem3_q <= rem_cap; del3_q <= del_cap;
      v3_q <= valid_cap;
    end

  // ---- integer part and the R_R,I load (R6): the first valid capture in ACQUIRE stores the offset
  logic [6:0] int_off_q;
  logic       loaded_q;
  logic [6:0] e_raw, e;
  logic       load;
  always_comb begin
    e_raw = rri3_q + 7'd1 - c3_q;
    load  = acquire & v3_q & ~loaded_q;
    e     = load ? 7'd0 : (e_raw - int_off_q);
  end

  // ---- fraction in DTC steps (Q5.8), clipped in TRACK, times 1/K^
  logic [3:0]          n;
  logic signed [4:0]   nm4;
  logic signed [13:0]  rho_t;            // Q.8 steps, |rho_t| <= 4*4 = 16 steps
  logic signed [13:0]  x, x_lim, x_sel;  // |x| <= 2 + 0.5 + 16 steps < 32
  logic signed [30:0]  prod;             // x * inv_k: Q.29 UI
  logic signed [19:0]  frac;             // Q7.12 UI
  tdc_decode u_dec (.tdc_q(q3_q), .n(n));
  always_comb begin
    nm4   = $signed({1'b0, n}) - 5'sd4;
    rho_t = 14'($signed({1'b0, rho})) * 14'(nm4);
    x     = 14'($signed({del3_q, 8'd0})) - 14'(rem3_q) + rho_t;
    x_lim = $signed({2'd0, rho, 2'b00});  // 4*rho^ in Q.8
    x_sel = x;
    if (track) begin
      if (slip_sign && e != 7'd0) x_sel = e[6] ? -x_lim : x_lim;
      else if (x > x_lim)         x_sel = x_lim;
      else if (x < -x_lim)        x_sel = -x_lim;
    end
    prod  = 31'(x_sel) * 31'($signed({1'b0, inv_k}));
    frac  = 20'(prod >>> 17);
  end

  // ---- phase word and debug words, registered
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      int_off_q <= '0; loaded_q <= 1'b0;
      phi <= '0; phi_valid <= 1'b0; int_err <= '0; n_k <= 4'd0;
    end else begin
      if (load) int_off_q <= e_raw;
      loaded_q  <= acquire & (loaded_q | load);  // a new entry into ACQUIRE loads again
      phi_valid <= v3_q & (acquire | track);
      // the debug words read 0 while no valid cycle is in them
      phi       <= !v3_q ? 20'sd0 : track ? frac : (20'($signed({e, 12'd0})) + frac);
      int_err   <= v3_q ? $signed(e) : 7'sd0;
      n_k       <= n;
    end

endmodule

`default_nettype wire
