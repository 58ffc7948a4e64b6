// =====================================================================================================
// loop_filter: type-II PI filter of the phase error in absolute form, giving the fine tuning word OTW
// =====================================================================================================
// equations, formats and timing: README section 4.3
`timescale 1ns/1ps
`default_nettype none
module loop_filter import pll_pkg::*; (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               preload,    // OTW := otw0_in, S := 0 while set (RESET, and pll_ctrl's hold)
  input  logic [11:0]        otw0_in,    // UQ8.4
  input  logic signed [15:0] phi_lf,     // Q3.12 UI, limited to +-8 UI, 0 when the cycle is not valid
  input  logic [13:0]        g_b,        // UQ10.4 fine LSB per UI
  input  logic               gain_wr,    // register write port: load alpha_in, beta_sh_in (reset 5/64, 2^-11)
  input  logic [5:0]         alpha_in,   // UQ0.6
  input  logic [3:0]         beta_sh_in,
  input  logic [11:0]        sd_acc,     // the Sigma-Delta's accumulator (UQ0.12 fine LSB)
  output logic [20:0]        sd_sum,     // next OTW plus sd_acc, mod 2^21 (Q.12): the Sigma-Delta's sum off the rails
  output logic               rail_hi,    // the next OTW is clamped at its top (255 + 4095/4096) ...
  output logic               rail_lo,    // ... or at 0
  output logic [11:0]        otw         // registered OTW, UQ8.4 (debug)
);

  // ---- registers
  logic [5:0]  alpha_q;
  logic [3:0]  beta_sh_q;
  logic [11:0] otw0_q;
  logic [13:0] gb_q;                     // G_b of the products, taken with A
  logic [22:0] a_q;                      // A = (alpha + beta)*G_b, UQ11.12 fine LSB per UI
  logic signed [27:0] s_q, s_d;          // integrator S, Q15.12 UI
  logic signed [19:0] t_q, t_d;          // T = S >>> beta_sh, Q3.16 UI, limited to +-8 UI
  logic        rail_hi_q, rail_lo_q;
  logic [11:0] otw_q;                    // UQ8.4 debug copy
  logic [11:0] otw_d;                    // next OTW clamped, to UQ8.4 (debug; the Sigma-Delta takes sd_sum)

  // ---- gains (one product a path): A from alpha*G_b and G_b >> beta_sh, registered every cycle
  logic [19:0] ag;                       // alpha*G_b, UQ10.10
  logic [22:0] bg;                       // beta*G_b, UQ11.12 (below 2^-12 dropped when beta_sh > 8)
  always_comb begin
    ag = {14'd0, alpha_q} * {6'd0, g_b};
    bg = ({9'd0, g_b} << 8) >> beta_sh_q;
  end

  // ---- integrator (anti-windup on the rails) and its shifted copy T
  logic signed [28:0] s_add;
  logic signed [31:0] s_sh;              // S*2^(4 - beta_sh), Q.16
  always_comb begin
    s_add = 29'(s_q) + 29'(phi_lf);
    if (s_add > 29'sd134217727)       s_d = 28'sd134217727;
    else if (s_add < -29'sd134217728) s_d = -28'sd134217728;
    else                              s_d = 28'(s_add);
    if ((rail_hi_q && phi_lf > 0) || (rail_lo_q && phi_lf < 0)) s_d = s_q;
    if (preload) s_d = '0;
    s_sh = ($signed({s_d, 4'd0})) >>> beta_sh_q;
    if (s_sh > 32'sd524287)       t_d = 20'sd524287;
    else if (s_sh < -32'sd524288) t_d = -20'sd524288;
    else                          t_d = 20'(s_sh);
  end

  // ---- PI sum: two products from flops into one adder, the clamp (Q.12 fine LSB kept for the Sigma-Delta), and
  // the same sum with the Sigma-Delta's accumulator as a fourth term (its carry is then the sum's bit 12); in the
  // preload the Sigma-Delta runs on OTW_0 (the hold bit's loop open, V2)
  logic signed [39:0] pa;                // A*phi, Q.24
  logic signed [34:0] pt;                // G_b*T, Q.20
  logic signed [27:0] otw_full;          // Q.12
  logic [11:0]        otw0_use;
  always_comb begin
    pa       = 40'($signed({1'b0, a_q})) * 40'(phi_lf);
    pt       = 35'($signed({1'b0, gb_q})) * 35'(t_q);
    otw0_use = preload ? otw0_in : otw0_q;
    otw_full = $signed({8'd0, otw0_use, 8'd0}) + 28'(pa >>> 12) + 28'(pt >>> 8);
    sd_sum   = {1'b0, otw0_use, 8'd0} + 21'(pa >>> 12) + 21'(pt >>> 8) + {9'd0, sd_acc};
    if (preload) sd_sum = {1'b0, otw0_in, 8'd0} + {9'd0, sd_acc};
    rail_hi  = ~preload & (otw_full > 28'sd1048575);
    rail_lo  = ~preload & (otw_full < 28'sd0);
    if (preload)      otw_d = otw0_in;
    else if (rail_hi) otw_d = 12'hFFF;
    else if (rail_lo) otw_d = 12'd0;
    else              otw_d = otw_full[19:8];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      alpha_q <= ALPHA_RST; beta_sh_q <= BETA_SH_RST; gb_q <= '0; a_q <= '0;
      otw0_q <= {FINE_RST, 4'd0}; s_q <= '0; t_q <= '0; rail_hi_q <= 1'b0; rail_lo_q <= 1'b0;
      otw_q <= {FINE_RST, 4'd0};
    end else begin
      if (gain_wr) begin
        alpha_q <= alpha_in; beta_sh_q <= beta_sh_in;
      end
      gb_q      <= g_b;
      a_q       <= {1'b0, ag, 2'd0} + bg;
      if (preload) otw0_q <= otw0_in;
      s_q       <= s_d;
      t_q       <= t_d;
      rail_hi_q <= rail_hi;
      rail_lo_q <= rail_lo;
      otw_q     <= otw_d;
    end
  assign otw = otw_q;

endmodule

`default_nettype wire
