// =====================================================================================================
// loop_filter: type-II PI filter of the phase error in absolute form, giving the fine tuning word OTW
// =====================================================================================================
// equations, formats and timing: the datasheet's section on the loop
`timescale 1ns/1ps
`default_nettype none
module loop_filter import pll_pkg::*; (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               preload,    // OTW := otw0_in, S := 0 while set (RESET, and pll_ctrl's hold)
  input  logic [11:0]        otw0_in,    // UQ8.4
  input  logic signed [19:0] phi,        // Q7.12 UI
  input  logic               phi_valid,
  input  logic [11:0]        g_b,        // UQ8.4 fine LSB per UI
  input  logic               gain_wr,    // register write port: load alpha_in, beta_sh_in (reset 5/64, 2^-11)
  input  logic [5:0]         alpha_in,   // UQ0.6
  input  logic [3:0]         beta_sh_in,
  output logic [11:0]        otw_d,      // next OTW, UQ8.4 (to the Sigma-Delta)
  output logic [11:0]        otw         // registered OTW, UQ8.4 (debug)
);

  // ---- registers and datapath words
  logic [5:0]  alpha_q;
  logic [3:0]  beta_sh_q;
  logic [11:0] otw0_q;
  logic signed [27:0] sum_q, sum_d;
  logic        rail_hi_q, rail_lo_q, rail_hi, rail_lo;

  logic signed [15:0] phi_u;             // Q3.12 UI
  logic signed [28:0] sum_add;
  logic signed [22:0] ap;                // alpha*phi, Q.18 UI
  logic signed [28:0] u_full;
  logic signed [15:0] u;                 // Q3.12 UI
  logic signed [28:0] gu;                // G_b*u, Q.16 fine LSB
  logic signed [18:0] otw_full;          // Q.4 fine LSB
  logic [11:0]        otw0_use;

  // ---- phase limit, integrator (anti-windup on the rails), PI sum, G_b and the OTW clamp
  always_comb begin
    if (!phi_valid)              phi_u = 16'sd0;
    else if (phi >  20'sd32767)  phi_u = 16'sd32767;
    else if (phi < -20'sd32768)  phi_u = -16'sd32768;
    else                         phi_u = 16'(phi);
    sum_add = 29'(sum_q) + 29'(phi_u);
    if (sum_add > 29'sd134217727)       sum_d = 28'sd134217727;
    else if (sum_add < -29'sd134217728) sum_d = -28'sd134217728;
    else                                sum_d = 28'(sum_add);
    if ((rail_hi_q && phi_u > 0) || (rail_lo_q && phi_u < 0)) sum_d = sum_q;
    if (preload) sum_d = '0;

    ap     = 23'($signed({1'b0, alpha_q})) * 23'(phi_u);
    u_full = 29'(ap >>> 6) + 29'(sum_d >>> beta_sh_q);
    if (u_full > 29'sd32767)       u = 16'sd32767;
    else if (u_full < -29'sd32768) u = -16'sd32768;
    else                           u = 16'(u_full);

    gu       = 29'($signed({1'b0, g_b})) * 29'(u);
    otw0_use = preload ? otw0_in : otw0_q;
    otw_full = $signed({7'd0, otw0_use}) + 19'(gu >>> 12);
    rail_hi  = otw_full > 19'sd4095;
    rail_lo  = otw_full < 19'sd0;
    if (preload)      otw_d = otw0_in;
    else if (rail_hi) otw_d = 12'd4095;
    else if (rail_lo) otw_d = 12'd0;
    else              otw_d = otw_full[11:0];
  end

  // ---- gains, preload word, integrator, rail flags, debug OTW
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      alpha_q <= ALPHA_RST; beta_sh_q <= BETA_SH_RST;
      otw0_q <= {FINE_RST, 4'd0}; sum_q <= '0; rail_hi_q <= 1'b0; rail_lo_q <= 1'b0;
      otw <= {FINE_RST, 4'd0};
    end else begin
      if (gain_wr) begin
        alpha_q <= alpha_in; beta_sh_q <= beta_sh_in;
      end
      if (preload) otw0_q <= otw0_in;
      sum_q     <= sum_d;
      rail_hi_q <= rail_hi & ~preload;
      rail_lo_q <= rail_lo & ~preload;
      otw       <= otw_d;
    end

endmodule

`default_nettype wire
