// =====================================================================================================
// lock_det: LOCKED after |phi| < 3 TDC steps for LOCK_N cycles of TRACK; REF_LOST clears it at once and
// is released through a two-stage synchroniser on CLK_REF (S4); loss of lock by the share of saturated TDC
// readings over the last SAT_WIN (V23)
// =====================================================================================================
`timescale 1ns/1ps
`default_nettype none
module lock_det import pll_pkg::*; (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               ref_lost,    // asynchronous: CLK_REF stops with the reference
  input  logic               track,       // state is TRACK
  input  logic               stay,        // the state after this rise is TRACK (LOCKED falls with TRACK)
  input  logic signed [19:0] phi,         // Q7.12 UI
  input  logic               phi_valid,
  input  logic [9:0]         rho,         // UQ2.8 TDC step in DTC steps
  input  logic [15:0]        inv_k,       // 2^21/K^
  input  logic [3:0]         n_k,         // the TDC count of the reading in phi
  input  logic               hop_acq,     // a hop's ACQUIRE form: its readings are not counted
  output logic               locked,
  output logic               phi_near,    // this reading's |phi| < 3 TDC steps (a hop's hold rule, V48)
  output logic               sat_lost,    // SAT_WIN_N of the last SAT_WIN readings in TRACK saturated
  output logic               ref_lost_o,  // REF_LOST: set at once, released two CLK_REF rises after the input
  output logic               ref_lost_s   // the same from the synchroniser's flop alone (set at once once armed), for
                                          // the logic on CLK_REF: the raw input reaches no clocked path
);

  // ---- REF_LOST: set asynchronously (by REF_LOST, and by the reset), released synchronously; the three
  // rises after a reset are masked, so that the reset alone does not read as a lost reference: the set,
  // derived from rst_n, may release one rise after the mask's own reset (a release at a rise, V22)
  logic rl1_q, rl2_q, rl_set, rl_sync;
  logic [2:0] arm_q;
  assign rl_set = ~rst_n | ref_lost;
  always_ff @(posedge clk or posedge rl_set)
    if (rl_set) begin rl1_q <= 1'b1; rl2_q <= 1'b1; end
    else        begin rl1_q <= 1'b0; rl2_q <= rl1_q; end
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) arm_q <= 3'b000;
    else        arm_q <= {arm_q[1:0], 1'b1};
  assign rl_sync    = rl2_q & arm_q[2];
  assign ref_lost_o = ref_lost | rl_sync;
  assign ref_lost_s = rl_sync;

  // ---- threshold: 3 TDC steps in UI, Q7.12: 3*rho*inv_k / 2^(8 + 21 - 12), formed again every 16 cycles
  // by a serial shift-add over the bits of inv_k (rho and inv_k are static)
  logic [3:0]  tk_q;
  logic [27:0] tm_q, tacc_q, tacc_d, r3;
  logic [10:0] thr_q;
  assign r3     = {18'd0, rho} + {17'd0, rho, 1'b0};
  assign tacc_d = (tk_q == 4'd0 ? 28'd0 : tacc_q) + (inv_k[tk_q] ? (tk_q == 4'd0 ? r3 : tm_q) : 28'd0);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tk_q <= '0; tm_q <= '0; tacc_q <= '0; thr_q <= '0;
    end else begin
      tk_q   <= tk_q + 4'd1;
      tm_q   <= (tk_q == 4'd0) ? {r3[26:0], 1'b0} : {tm_q[26:0], 1'b0};
      tacc_q <= tacc_d;
      if (tk_q == 4'd15) thr_q <= tacc_d[27:17];
    end
  logic [19:0] phi_abs;
  assign phi_abs  = phi[19] ? 20'(-phi) : 20'(phi);
  assign phi_near = phi_valid && (phi_abs < {9'd0, thr_q});

  // ---- loss of lock (V23): the readings of TRACK (a hop's ACQUIRE form left out) in a window of the last
  // SAT_WIN, a 1 for each at n = 0 or n = 8; sat_lost from the count register once it reaches SAT_WIN_N.
  // The window starts empty at each entry into TRACK.
  logic [SAT_WIN-1:0] win_q;
  logic [6:0]         wcnt_q;
  logic               sat;
  assign sat      = (n_k == 4'd0) || (n_k == 4'd8);
  assign sat_lost = (wcnt_q >= 7'(SAT_WIN_N));
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      win_q <= '0; wcnt_q <= '0;
    end else if (!track || !stay || hop_acq) begin
      win_q <= '0; wcnt_q <= '0;
    end else if (phi_valid) begin
      win_q  <= {win_q[SAT_WIN-2:0], sat};
      wcnt_q <= wcnt_q + {6'd0, sat} - {6'd0, win_q[SAT_WIN-1]};
    end

  // ---- LOCKED: cleared at once by REF_LOST, and on leaving TRACK
  logic       lrst_n;
  logic [6:0] n_q;
  assign lrst_n = rst_n & ~ref_lost;
  always_ff @(posedge clk or negedge lrst_n)
    if (!lrst_n) begin
      n_q <= '0; locked <= 1'b0;
    end else begin
      if (!track || !stay || rl_sync)                                   begin n_q <= '0; locked <= 1'b0; end
      else if (phi_valid && phi_abs < {9'd0, thr_q}) begin
        if (n_q == 7'(LOCK_N - 1)) locked <= 1'b1;
        else                       n_q <= n_q + 7'd1;
      end else if (phi_valid)                                 n_q <= '0;
    end

endmodule

`default_nettype wire
