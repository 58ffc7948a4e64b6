// =====================================================================================================
// phase_det: captures the TDC and the edge count of cycle k and forms the phase error phi in UI
// =====================================================================================================
// equations, signs and pipeline: README section 4.2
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
  output logic signed [15:0] phi_lf,     // Q3.12 UI: phi limited to +-8 UI, 0 when not phi_valid (registered)
  output logic signed [6:0]  int_err,    // integer part of the ACQUIRE form after the load, registered
  output logic [3:0]         n_k         // decoded TDC count of the cycle in phi (debug)
);

  // ---- capture registers: the raw words of cycle k, with its TDC count decoded and its first product
  // x0*inv_k = (d*256 - rem)*inv_k formed on the way in (rem and d come from phase_acc's flops, tdc_q from the
  // TDC's SAFFs, stable >= 10 ns before the rise)
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0]        q3_q;               // the raw thermometer: read by the logic bench's R2 check alone
  /* verilator lint_on UNUSEDSIGNAL */
  logic [6:0]        c3_q, rri3_q;
  logic              v3_q;
  logic [3:0]        n, n3_q;
  logic signed [11:0] x0;               // d*256 - rem, Q.8 steps
  logic signed [11:0] x0_q;
  logic signed [28:0] p0, p0_q;         // x0*inv_k
  tdc_decode u_dec (.tdc_q, .n);
  assign x0 = 12'($signed({del_cap, 8'd0})) - 12'(rem_cap);
  assign p0 = 29'(x0) * 29'($signed({1'b0, inv_k}));
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      q3_q <= '0; c3_q <= '0; rri3_q <= '0; v3_q <= 1'b0; n3_q <= '0; x0_q <= '0; p0_q <= '0;
    end else begin
      q3_q <= tdc_q; c3_q <= cnt; rri3_q <= rri_cap; v3_q <= valid_cap; n3_q <= n; x0_q <= x0; p0_q <= p0;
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

  // ---- rho^*(1/K^) and its triple, registered (rho and inv_k are static; the capture's x0*inv_k takes the same
  // inv_k; the triple, an add, follows one rise later)
  logic [25:0] ri_q;                     // rho^*inv_k: UQ.8 steps times 2^21/K^
  logic [27:0] ri3_q;                    // 3*rho^*inv_k
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin ri_q <= '0; ri3_q <= '0; end
    else        begin ri_q <= {16'd0, rho} * {10'd0, inv_k}; ri3_q <= {2'd0, ri_q} + {1'b0, ri_q, 1'b0}; end

  // ---- fraction x*inv_k = x0*inv_k + (n - 4)*(rho^*inv_k): the second product is a choice of 0 to 4 times
  // rho^*inv_k, added or taken off (Q.29 UI). TRACK clips x to +-4*rho^ (as x*inv_k to +-4*rho^*inv_k), and the
  // clip is decided on x itself in DTC steps (Q.8), beside the sum
  logic [27:0]         m1;               // |n - 4|*rho^*inv_k
  logic [11:0]         r1;               // |n - 4|*rho^, Q.8 steps
  logic signed [31:0]  prod, p_lim, p_sel;
  logic signed [13:0]  x, x_lim;         // x = x0 + (n - 4)*rho^, Q.8 steps
  logic signed [19:0]  frac, frac_t;     // Q7.12 UI, unclipped and TRACK's
  always_comb begin
    unique case (n3_q)
      4'd3, 4'd5: begin m1 = {2'd0, ri_q};       r1 = {2'd0, rho};       end
      4'd2, 4'd6: begin m1 = {1'b0, ri_q, 1'b0}; r1 = {1'b0, rho, 1'b0}; end
      4'd1, 4'd7: begin m1 = ri3_q;              r1 = {1'b0, rho, 1'b0} + {2'd0, rho}; end
      4'd0, 4'd8: begin m1 = {ri_q, 2'b00};      r1 = {rho, 2'b00};      end
      default:    begin m1 = 28'd0;              r1 = 12'd0;             end
    endcase
    prod  = (n3_q < 4'd4) ? 32'(p0_q) - $signed({4'd0, m1}) : 32'(p0_q) + $signed({4'd0, m1});
    x     = (n3_q < 4'd4) ? 14'(x0_q) - $signed({2'd0, r1}) : 14'(x0_q) + $signed({2'd0, r1});
    x_lim = $signed({2'd0, rho, 2'b00});     // 4*rho^ in Q.8
    p_lim = $signed({4'd0, ri_q, 2'b00});    // 4*rho^*inv_k
    p_sel = prod;
    if (slip_sign && e != 7'd0) p_sel = e[6] ? -p_lim : p_lim;
    else if (x > x_lim)         p_sel = p_lim;
    else if (x < -x_lim)        p_sel = -p_lim;
    frac   = 20'(prod >>> 17);
    frac_t = 20'(p_sel >>> 17);
  end

  // ---- phase word, its copy for the loop filter (limited to +-8 UI, 0 out of the loop) and debug words
  logic signed [19:0] phi_d;
  logic               pv_d;
  logic signed [15:0] plf_d;
  always_comb begin
    phi_d = !v3_q ? 20'sd0 : track ? frac_t : (20'($signed({e, 12'd0})) + frac);
    pv_d  = v3_q & (acquire | track);
    if (!pv_d)                     plf_d = 16'sd0;
    else if (phi_d >  20'sd32767)  plf_d = 16'sd32767;
    else if (phi_d < -20'sd32768)  plf_d = -16'sd32768;
    else                           plf_d = 16'(phi_d);
  end
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      int_off_q <= '0; loaded_q <= 1'b0;
      phi <= '0; phi_valid <= 1'b0; phi_lf <= '0; int_err <= '0; n_k <= 4'd0;
    end else begin
      if (load) int_off_q <= e_raw;
      loaded_q  <= acquire & (loaded_q | load);  // a new entry into ACQUIRE loads again
      phi_valid <= pv_d;
      // the debug words read 0 while no valid cycle is in them
      phi       <= phi_d;
      phi_lf    <= plf_d;
      int_err   <= v3_q ? $signed(e) : 7'sd0;
      n_k       <= n3_q;
    end

endmodule

`default_nettype wire
