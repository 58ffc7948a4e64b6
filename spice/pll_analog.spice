* ==================================================================================================================
* pll_analog.spice: every analog block as transistors, with the kit std-cell buffers at the boundary to the logic
* ==================================================================================================================
* The leaf cells are the xschem netlists (build/sch); the levels between are spice/dco.spice, dtc.spice, tdc.spice,
* cnt_tspc.spice and retime.spice (.included by the decks).
* Pins, a line each (the datasheet's analog pin table quotes them):
*   REFIN        50 MHz reference (a bench drives it from 50 ohm)
*   EN           enable of the bias and ref_buf, driven by the system (the logic has no such output). Hold it high
*                while the PLL runs: while it is low, CLK_REF stops and the bias is off (VBN at VSS, VBP at VDD).
*                After it returns, reset the logic or write RESTART, so that WAIT_BIAS settles the bias (in the
*                test mode RESET leads to ACQUIRE, with no WAIT_BIAS).
*   BYP          the bias filter's resistor bypass, from the logic (high in WAIT_BIAS only)
*   C0..C7       DTC code, from the logic
*   B0..B4       DCO band, from the logic
*   F0..F7       DCO fine code, from the logic
*   OEN          CLKOUT enable, from the logic
*   CLK_REF      the logic's clock (the FREF rise), into the logic
*   TQ0..TQ7     TDC thermometer, into the logic
*   CQ0..CQ6     retimed CKV count, into the logic
*   REF_LOST     no strobe for 256 CKV edges, into the logic
*   CLKOUT       the output clock into the clock tree (the bench loads it with 0.5 pF + 0.1 pF wire)
*   VDD          analog supply (the power row)
*   VDDD         the logic-side supply of the boundary cells
*   VSS          ground
* The pins from the logic are at VDDD levels, each into a kit buf_2; each pin into the logic comes from a kit
* std-cell stage.
* Wire loads between blocks are estimates (C_w_*), removed once the blocks are drawn.
.subckt pll_analog REFIN EN BYP C0 C1 C2 C3 C4 C5 C6 C7 B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 OEN
+ CLK_REF TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 CQ0 CQ1 CQ2 CQ3 CQ4 CQ5 CQ6 REF_LOST CLKOUT VDD VDDD VSS

* ---- logic outputs into the analog: one kit buffer each (buf_2: a few fF of gate load, 100 ps edges) ----
xbe   EN VSS VSS VDDD VDDD ENb sky130_fd_sc_hd__buf_2
xbo   OEN VSS VSS VDDD VDDD OENb sky130_fd_sc_hd__buf_2
xbp   BYP VSS VSS VDDD VDDD BYPb sky130_fd_sc_hd__buf_2
xbc0  C0 VSS VSS VDDD VDDD C0b sky130_fd_sc_hd__buf_2
xbc1  C1 VSS VSS VDDD VDDD C1b sky130_fd_sc_hd__buf_2
xbc2  C2 VSS VSS VDDD VDDD C2b sky130_fd_sc_hd__buf_2
xbc3  C3 VSS VSS VDDD VDDD C3b sky130_fd_sc_hd__buf_2
xbc4  C4 VSS VSS VDDD VDDD C4b sky130_fd_sc_hd__buf_2
xbc5  C5 VSS VSS VDDD VDDD C5b sky130_fd_sc_hd__buf_2
xbc6  C6 VSS VSS VDDD VDDD C6b sky130_fd_sc_hd__buf_2
xbc7  C7 VSS VSS VDDD VDDD C7b sky130_fd_sc_hd__buf_2
xbb0  B0 VSS VSS VDDD VDDD B0b sky130_fd_sc_hd__buf_2
xbb1  B1 VSS VSS VDDD VDDD B1b sky130_fd_sc_hd__buf_2
xbb2  B2 VSS VSS VDDD VDDD B2b sky130_fd_sc_hd__buf_2
xbb3  B3 VSS VSS VDDD VDDD B3b sky130_fd_sc_hd__buf_2
xbb4  B4 VSS VSS VDDD VDDD B4b sky130_fd_sc_hd__buf_2
xbf0  F0 VSS VSS VDDD VDDD F0b sky130_fd_sc_hd__buf_2
xbf1  F1 VSS VSS VDDD VDDD F1b sky130_fd_sc_hd__buf_2
xbf2  F2 VSS VSS VDDD VDDD F2b sky130_fd_sc_hd__buf_2
xbf3  F3 VSS VSS VDDD VDDD F3b sky130_fd_sc_hd__buf_2
xbf4  F4 VSS VSS VDDD VDDD F4b sky130_fd_sc_hd__buf_2
xbf5  F5 VSS VSS VDDD VDDD F5b sky130_fd_sc_hd__buf_2
xbf6  F6 VSS VSS VDDD VDDD F6b sky130_fd_sc_hd__buf_2
xbf7  F7 VSS VSS VDDD VDDD F7b sky130_fd_sc_hd__buf_2

* ---- the analog blocks ----
xref  REFIN FREF_P CLK_REFa ENb VDD VSS ref_buf
xbias ENb BYPb VBN VBP VDD VSS bias
xdtc  FREF_P C0b C1b C2b C3b C4b C5b C6b C7b FREF_DLY VDD VSS dtc
xsnap FREF_DLY CKV CKG STB START VDD VSS snap
xtdc  START CKG TQa0 TQa1 TQa2 TQa3 TQa4 TQa5 TQa6 TQa7 VDD VSS tdc
xdco  B0b B1b B2b B3b B4b F0b F1b F2b F3b F4b F5b F6b F7b VBN VBP CKV VDD VSS dco
xcnt  CKV N0 N1 N2 N3 N4 N5 N6 VDD VSS cnt_tspc
xret  STB CKV N0 N1 N2 N3 N4 N5 N6 CQa0 CQa1 CQa2 CQa3 CQa4 CQa5 CQa6 REF_LOSTa VDD VSS retime
xout  CKV OENb CLKOUT VDD VSS out_buf

* ---- estimated wire loads (short local routes: 0.2 fF/um) ----
C_w_fref_p   FREF_P   VSS 5f
C_w_fref_dly FREF_DLY VSS 5f
C_w_ckv      CKV      VSS 15f
C_w_stb      STB      VSS 5f
C_w_start    START    VSS 3f
C_w_ckg      CKG      VSS 3f
C_w_vbn      VBN      VSS 10f
C_w_vbp      VBP      VSS 10f

* ---- analog outputs into the logic: each loads a kit std-cell input (buf_1), whose output the logic reads ----
xlr   CLK_REFa VSS VSS VDDD VDDD CLK_REF sky130_fd_sc_hd__clkbuf_4
xlt0  TQa0 VSS VSS VDDD VDDD TQ0 sky130_fd_sc_hd__buf_1
xlt1  TQa1 VSS VSS VDDD VDDD TQ1 sky130_fd_sc_hd__buf_1
xlt2  TQa2 VSS VSS VDDD VDDD TQ2 sky130_fd_sc_hd__buf_1
xlt3  TQa3 VSS VSS VDDD VDDD TQ3 sky130_fd_sc_hd__buf_1
xlt4  TQa4 VSS VSS VDDD VDDD TQ4 sky130_fd_sc_hd__buf_1
xlt5  TQa5 VSS VSS VDDD VDDD TQ5 sky130_fd_sc_hd__buf_1
xlt6  TQa6 VSS VSS VDDD VDDD TQ6 sky130_fd_sc_hd__buf_1
xlt7  TQa7 VSS VSS VDDD VDDD TQ7 sky130_fd_sc_hd__buf_1
xlq0  CQa0 VSS VSS VDDD VDDD CQ0 sky130_fd_sc_hd__buf_1
xlq1  CQa1 VSS VSS VDDD VDDD CQ1 sky130_fd_sc_hd__buf_1
xlq2  CQa2 VSS VSS VDDD VDDD CQ2 sky130_fd_sc_hd__buf_1
xlq3  CQa3 VSS VSS VDDD VDDD CQ3 sky130_fd_sc_hd__buf_1
xlq4  CQa4 VSS VSS VDDD VDDD CQ4 sky130_fd_sc_hd__buf_1
xlq5  CQa5 VSS VSS VDDD VDDD CQ5 sky130_fd_sc_hd__buf_1
xlq6  CQa6 VSS VSS VDDD VDDD CQ6 sky130_fd_sc_hd__buf_1
xll   REF_LOSTa VSS VSS VDDD VDDD REF_LOST sky130_fd_sc_hd__buf_1
.ends pll_analog
