* ==================================================================================================================
* dtc_wires.spice: the DTC's estimated wire loads, for the schematic DTC only (design review V36)
* ==================================================================================================================
* Moved unchanged from the leaf schematics (xschem/dtc_line.sch, dtc_mux.sch, dtc_fine.sch), whose ideal
* capacitors LVS refuses. Each node is named from the scope that holds the DTC instance xdtc (xdtc.xline.M[3] is
* the line's inner net M[3]); the fine cell's output Y is the DTC's port FREF_DLY. The loads go to ground, where
* the schematic took them to the DTC's VSS, which every bench holds at 0 V. The benches of signoff/pll.toml take
* the drawn DTC's extracted netlist, which carries its own wiring; this file serves only a run on the DTC's leaf
* schematics (signoff sim --schematic), where maaedgepredictclock.loopbench includes it beside xdtc (a copy with
* the prefix xpll. where the DTC sits inside pll_analog).

* ---- dtc_line: 2 fF: tap wire, ~10 um of met1/met2 at 0.2 fF/um from the stage to the tap's own inverter ----
CW_line_CT_64 xdtc.xline.T[64] 0 2f
CW_line_CT_63 xdtc.T63 0 2f
CW_line_CT_62 xdtc.T62 0 2f
CW_line_CT_61 xdtc.T61 0 2f
CW_line_CT_60 xdtc.T60 0 2f
CW_line_CT_59 xdtc.T59 0 2f
CW_line_CT_58 xdtc.T58 0 2f
CW_line_CT_57 xdtc.T57 0 2f
CW_line_CT_56 xdtc.T56 0 2f
CW_line_CT_55 xdtc.T55 0 2f
CW_line_CT_54 xdtc.T54 0 2f
CW_line_CT_53 xdtc.T53 0 2f
CW_line_CT_52 xdtc.T52 0 2f
CW_line_CT_51 xdtc.T51 0 2f
CW_line_CT_50 xdtc.T50 0 2f
CW_line_CT_49 xdtc.T49 0 2f
CW_line_CT_48 xdtc.T48 0 2f
CW_line_CT_47 xdtc.T47 0 2f
CW_line_CT_46 xdtc.T46 0 2f
CW_line_CT_45 xdtc.T45 0 2f
CW_line_CT_44 xdtc.T44 0 2f
CW_line_CT_43 xdtc.T43 0 2f
CW_line_CT_42 xdtc.T42 0 2f
CW_line_CT_41 xdtc.T41 0 2f
CW_line_CT_40 xdtc.T40 0 2f
CW_line_CT_39 xdtc.T39 0 2f
CW_line_CT_38 xdtc.T38 0 2f
CW_line_CT_37 xdtc.T37 0 2f
CW_line_CT_36 xdtc.T36 0 2f
CW_line_CT_35 xdtc.T35 0 2f
CW_line_CT_34 xdtc.T34 0 2f
CW_line_CT_33 xdtc.T33 0 2f
CW_line_CT_32 xdtc.T32 0 2f
CW_line_CT_31 xdtc.T31 0 2f
CW_line_CT_30 xdtc.T30 0 2f
CW_line_CT_29 xdtc.T29 0 2f
CW_line_CT_28 xdtc.T28 0 2f
CW_line_CT_27 xdtc.T27 0 2f
CW_line_CT_26 xdtc.T26 0 2f
CW_line_CT_25 xdtc.T25 0 2f
CW_line_CT_24 xdtc.T24 0 2f
CW_line_CT_23 xdtc.T23 0 2f
CW_line_CT_22 xdtc.T22 0 2f
CW_line_CT_21 xdtc.T21 0 2f
CW_line_CT_20 xdtc.T20 0 2f
CW_line_CT_19 xdtc.T19 0 2f
CW_line_CT_18 xdtc.T18 0 2f
CW_line_CT_17 xdtc.T17 0 2f
CW_line_CT_16 xdtc.T16 0 2f
CW_line_CT_15 xdtc.T15 0 2f
CW_line_CT_14 xdtc.T14 0 2f
CW_line_CT_13 xdtc.T13 0 2f
CW_line_CT_12 xdtc.T12 0 2f
CW_line_CT_11 xdtc.T11 0 2f
CW_line_CT_10 xdtc.T10 0 2f
CW_line_CT_9 xdtc.T9 0 2f
CW_line_CT_8 xdtc.T8 0 2f
CW_line_CT_7 xdtc.T7 0 2f
CW_line_CT_6 xdtc.T6 0 2f
CW_line_CT_5 xdtc.T5 0 2f
CW_line_CT_4 xdtc.T4 0 2f
CW_line_CT_3 xdtc.T3 0 2f
CW_line_CT_2 xdtc.T2 0 2f
CW_line_CT_1 xdtc.T1 0 2f
CW_line_CT_0 xdtc.T0 0 2f
* ---- dtc_line: 0.5 fF: stage-internal wire ----
CW_line_CM_64 xdtc.xline.M[64] 0 0.5f
CW_line_CM_63 xdtc.xline.M[63] 0 0.5f
CW_line_CM_62 xdtc.xline.M[62] 0 0.5f
CW_line_CM_61 xdtc.xline.M[61] 0 0.5f
CW_line_CM_60 xdtc.xline.M[60] 0 0.5f
CW_line_CM_59 xdtc.xline.M[59] 0 0.5f
CW_line_CM_58 xdtc.xline.M[58] 0 0.5f
CW_line_CM_57 xdtc.xline.M[57] 0 0.5f
CW_line_CM_56 xdtc.xline.M[56] 0 0.5f
CW_line_CM_55 xdtc.xline.M[55] 0 0.5f
CW_line_CM_54 xdtc.xline.M[54] 0 0.5f
CW_line_CM_53 xdtc.xline.M[53] 0 0.5f
CW_line_CM_52 xdtc.xline.M[52] 0 0.5f
CW_line_CM_51 xdtc.xline.M[51] 0 0.5f
CW_line_CM_50 xdtc.xline.M[50] 0 0.5f
CW_line_CM_49 xdtc.xline.M[49] 0 0.5f
CW_line_CM_48 xdtc.xline.M[48] 0 0.5f
CW_line_CM_47 xdtc.xline.M[47] 0 0.5f
CW_line_CM_46 xdtc.xline.M[46] 0 0.5f
CW_line_CM_45 xdtc.xline.M[45] 0 0.5f
CW_line_CM_44 xdtc.xline.M[44] 0 0.5f
CW_line_CM_43 xdtc.xline.M[43] 0 0.5f
CW_line_CM_42 xdtc.xline.M[42] 0 0.5f
CW_line_CM_41 xdtc.xline.M[41] 0 0.5f
CW_line_CM_40 xdtc.xline.M[40] 0 0.5f
CW_line_CM_39 xdtc.xline.M[39] 0 0.5f
CW_line_CM_38 xdtc.xline.M[38] 0 0.5f
CW_line_CM_37 xdtc.xline.M[37] 0 0.5f
CW_line_CM_36 xdtc.xline.M[36] 0 0.5f
CW_line_CM_35 xdtc.xline.M[35] 0 0.5f
CW_line_CM_34 xdtc.xline.M[34] 0 0.5f
CW_line_CM_33 xdtc.xline.M[33] 0 0.5f
CW_line_CM_32 xdtc.xline.M[32] 0 0.5f
CW_line_CM_31 xdtc.xline.M[31] 0 0.5f
CW_line_CM_30 xdtc.xline.M[30] 0 0.5f
CW_line_CM_29 xdtc.xline.M[29] 0 0.5f
CW_line_CM_28 xdtc.xline.M[28] 0 0.5f
CW_line_CM_27 xdtc.xline.M[27] 0 0.5f
CW_line_CM_26 xdtc.xline.M[26] 0 0.5f
CW_line_CM_25 xdtc.xline.M[25] 0 0.5f
CW_line_CM_24 xdtc.xline.M[24] 0 0.5f
CW_line_CM_23 xdtc.xline.M[23] 0 0.5f
CW_line_CM_22 xdtc.xline.M[22] 0 0.5f
CW_line_CM_21 xdtc.xline.M[21] 0 0.5f
CW_line_CM_20 xdtc.xline.M[20] 0 0.5f
CW_line_CM_19 xdtc.xline.M[19] 0 0.5f
CW_line_CM_18 xdtc.xline.M[18] 0 0.5f
CW_line_CM_17 xdtc.xline.M[17] 0 0.5f
CW_line_CM_16 xdtc.xline.M[16] 0 0.5f
CW_line_CM_15 xdtc.xline.M[15] 0 0.5f
CW_line_CM_14 xdtc.xline.M[14] 0 0.5f
CW_line_CM_13 xdtc.xline.M[13] 0 0.5f
CW_line_CM_12 xdtc.xline.M[12] 0 0.5f
CW_line_CM_11 xdtc.xline.M[11] 0 0.5f
CW_line_CM_10 xdtc.xline.M[10] 0 0.5f
CW_line_CM_9 xdtc.xline.M[9] 0 0.5f
CW_line_CM_8 xdtc.xline.M[8] 0 0.5f
CW_line_CM_7 xdtc.xline.M[7] 0 0.5f
CW_line_CM_6 xdtc.xline.M[6] 0 0.5f
CW_line_CM_5 xdtc.xline.M[5] 0 0.5f
CW_line_CM_4 xdtc.xline.M[4] 0 0.5f
CW_line_CM_3 xdtc.xline.M[3] 0 0.5f
CW_line_CM_2 xdtc.xline.M[2] 0 0.5f
CW_line_CM_1 xdtc.xline.M[1] 0 0.5f
CW_line_CM_0 xdtc.xline.M[0] 0 0.5f
* ---- dtc_mux: 1 fF: output wire to its leaf TG, ~5 um (the inverter sits beside its TG) ----
CW_mux_CB_63 xdtc.xmux.TB[63] 0 1f
CW_mux_CB_62 xdtc.xmux.TB[62] 0 1f
CW_mux_CB_61 xdtc.xmux.TB[61] 0 1f
CW_mux_CB_60 xdtc.xmux.TB[60] 0 1f
CW_mux_CB_59 xdtc.xmux.TB[59] 0 1f
CW_mux_CB_58 xdtc.xmux.TB[58] 0 1f
CW_mux_CB_57 xdtc.xmux.TB[57] 0 1f
CW_mux_CB_56 xdtc.xmux.TB[56] 0 1f
CW_mux_CB_55 xdtc.xmux.TB[55] 0 1f
CW_mux_CB_54 xdtc.xmux.TB[54] 0 1f
CW_mux_CB_53 xdtc.xmux.TB[53] 0 1f
CW_mux_CB_52 xdtc.xmux.TB[52] 0 1f
CW_mux_CB_51 xdtc.xmux.TB[51] 0 1f
CW_mux_CB_50 xdtc.xmux.TB[50] 0 1f
CW_mux_CB_49 xdtc.xmux.TB[49] 0 1f
CW_mux_CB_48 xdtc.xmux.TB[48] 0 1f
CW_mux_CB_47 xdtc.xmux.TB[47] 0 1f
CW_mux_CB_46 xdtc.xmux.TB[46] 0 1f
CW_mux_CB_45 xdtc.xmux.TB[45] 0 1f
CW_mux_CB_44 xdtc.xmux.TB[44] 0 1f
CW_mux_CB_43 xdtc.xmux.TB[43] 0 1f
CW_mux_CB_42 xdtc.xmux.TB[42] 0 1f
CW_mux_CB_41 xdtc.xmux.TB[41] 0 1f
CW_mux_CB_40 xdtc.xmux.TB[40] 0 1f
CW_mux_CB_39 xdtc.xmux.TB[39] 0 1f
CW_mux_CB_38 xdtc.xmux.TB[38] 0 1f
CW_mux_CB_37 xdtc.xmux.TB[37] 0 1f
CW_mux_CB_36 xdtc.xmux.TB[36] 0 1f
CW_mux_CB_35 xdtc.xmux.TB[35] 0 1f
CW_mux_CB_34 xdtc.xmux.TB[34] 0 1f
CW_mux_CB_33 xdtc.xmux.TB[33] 0 1f
CW_mux_CB_32 xdtc.xmux.TB[32] 0 1f
CW_mux_CB_31 xdtc.xmux.TB[31] 0 1f
CW_mux_CB_30 xdtc.xmux.TB[30] 0 1f
CW_mux_CB_29 xdtc.xmux.TB[29] 0 1f
CW_mux_CB_28 xdtc.xmux.TB[28] 0 1f
CW_mux_CB_27 xdtc.xmux.TB[27] 0 1f
CW_mux_CB_26 xdtc.xmux.TB[26] 0 1f
CW_mux_CB_25 xdtc.xmux.TB[25] 0 1f
CW_mux_CB_24 xdtc.xmux.TB[24] 0 1f
CW_mux_CB_23 xdtc.xmux.TB[23] 0 1f
CW_mux_CB_22 xdtc.xmux.TB[22] 0 1f
CW_mux_CB_21 xdtc.xmux.TB[21] 0 1f
CW_mux_CB_20 xdtc.xmux.TB[20] 0 1f
CW_mux_CB_19 xdtc.xmux.TB[19] 0 1f
CW_mux_CB_18 xdtc.xmux.TB[18] 0 1f
CW_mux_CB_17 xdtc.xmux.TB[17] 0 1f
CW_mux_CB_16 xdtc.xmux.TB[16] 0 1f
CW_mux_CB_15 xdtc.xmux.TB[15] 0 1f
CW_mux_CB_14 xdtc.xmux.TB[14] 0 1f
CW_mux_CB_13 xdtc.xmux.TB[13] 0 1f
CW_mux_CB_12 xdtc.xmux.TB[12] 0 1f
CW_mux_CB_11 xdtc.xmux.TB[11] 0 1f
CW_mux_CB_10 xdtc.xmux.TB[10] 0 1f
CW_mux_CB_9 xdtc.xmux.TB[9] 0 1f
CW_mux_CB_8 xdtc.xmux.TB[8] 0 1f
CW_mux_CB_7 xdtc.xmux.TB[7] 0 1f
CW_mux_CB_6 xdtc.xmux.TB[6] 0 1f
CW_mux_CB_5 xdtc.xmux.TB[5] 0 1f
CW_mux_CB_4 xdtc.xmux.TB[4] 0 1f
CW_mux_CB_3 xdtc.xmux.TB[3] 0 1f
CW_mux_CB_2 xdtc.xmux.TB[2] 0 1f
CW_mux_CB_1 xdtc.xmux.TB[1] 0 1f
CW_mux_CB_0 xdtc.xmux.TB[0] 0 1f
* ---- dtc_mux: 1 fF: level-1 node, ~5 um ----
CW_mux_CE1_15 xdtc.xmux.E1[15] 0 1f
CW_mux_CE1_14 xdtc.xmux.E1[14] 0 1f
CW_mux_CE1_13 xdtc.xmux.E1[13] 0 1f
CW_mux_CE1_12 xdtc.xmux.E1[12] 0 1f
CW_mux_CE1_11 xdtc.xmux.E1[11] 0 1f
CW_mux_CE1_10 xdtc.xmux.E1[10] 0 1f
CW_mux_CE1_9 xdtc.xmux.E1[9] 0 1f
CW_mux_CE1_8 xdtc.xmux.E1[8] 0 1f
CW_mux_CE1_7 xdtc.xmux.E1[7] 0 1f
CW_mux_CE1_6 xdtc.xmux.E1[6] 0 1f
CW_mux_CE1_5 xdtc.xmux.E1[5] 0 1f
CW_mux_CE1_4 xdtc.xmux.E1[4] 0 1f
CW_mux_CE1_3 xdtc.xmux.E1[3] 0 1f
CW_mux_CE1_2 xdtc.xmux.E1[2] 0 1f
CW_mux_CE1_1 xdtc.xmux.E1[1] 0 1f
CW_mux_CE1_0 xdtc.xmux.E1[0] 0 1f
* ---- dtc_mux: 2 fF: level-2 node spans 4 taps, ~10 um ----
CW_mux_CE2_7 xdtc.xmux.E2[7] 0 2f
CW_mux_CE2_6 xdtc.xmux.E2[6] 0 2f
CW_mux_CE2_5 xdtc.xmux.E2[5] 0 2f
CW_mux_CE2_4 xdtc.xmux.E2[4] 0 2f
CW_mux_CE2_3 xdtc.xmux.E2[3] 0 2f
CW_mux_CE2_2 xdtc.xmux.E2[2] 0 2f
CW_mux_CE2_1 xdtc.xmux.E2[1] 0 2f
CW_mux_CE2_0 xdtc.xmux.E2[0] 0 2f
* ---- dtc_mux: 3 fF: level-3 node spans 8 taps, ~15 um ----
CW_mux_CE3_3 xdtc.xmux.E3[3] 0 3f
CW_mux_CE3_2 xdtc.xmux.E3[2] 0 3f
CW_mux_CE3_1 xdtc.xmux.E3[1] 0 3f
CW_mux_CE3_0 xdtc.xmux.E3[0] 0 3f
* ---- dtc_mux: 5 fF: level-4 node spans 16 taps, ~25 um ----
CW_mux_CE4_1 xdtc.xmux.E4[1] 0 5f
CW_mux_CE4_0 xdtc.xmux.E4[0] 0 5f
* ---- dtc_mux: 5 fF: tree output to the fine segment, ~25 um ----
CW_mux_CE5 xdtc.A 0 5f
* ---- dtc_mux: 1 fF: level-1 node, ~5 um ----
CW_mux_CO1_15 xdtc.xmux.O1[15] 0 1f
CW_mux_CO1_14 xdtc.xmux.O1[14] 0 1f
CW_mux_CO1_13 xdtc.xmux.O1[13] 0 1f
CW_mux_CO1_12 xdtc.xmux.O1[12] 0 1f
CW_mux_CO1_11 xdtc.xmux.O1[11] 0 1f
CW_mux_CO1_10 xdtc.xmux.O1[10] 0 1f
CW_mux_CO1_9 xdtc.xmux.O1[9] 0 1f
CW_mux_CO1_8 xdtc.xmux.O1[8] 0 1f
CW_mux_CO1_7 xdtc.xmux.O1[7] 0 1f
CW_mux_CO1_6 xdtc.xmux.O1[6] 0 1f
CW_mux_CO1_5 xdtc.xmux.O1[5] 0 1f
CW_mux_CO1_4 xdtc.xmux.O1[4] 0 1f
CW_mux_CO1_3 xdtc.xmux.O1[3] 0 1f
CW_mux_CO1_2 xdtc.xmux.O1[2] 0 1f
CW_mux_CO1_1 xdtc.xmux.O1[1] 0 1f
CW_mux_CO1_0 xdtc.xmux.O1[0] 0 1f
* ---- dtc_mux: 2 fF: level-2 node spans 4 taps, ~10 um ----
CW_mux_CO2_7 xdtc.xmux.O2[7] 0 2f
CW_mux_CO2_6 xdtc.xmux.O2[6] 0 2f
CW_mux_CO2_5 xdtc.xmux.O2[5] 0 2f
CW_mux_CO2_4 xdtc.xmux.O2[4] 0 2f
CW_mux_CO2_3 xdtc.xmux.O2[3] 0 2f
CW_mux_CO2_2 xdtc.xmux.O2[2] 0 2f
CW_mux_CO2_1 xdtc.xmux.O2[1] 0 2f
CW_mux_CO2_0 xdtc.xmux.O2[0] 0 2f
* ---- dtc_mux: 3 fF: level-3 node spans 8 taps, ~15 um ----
CW_mux_CO3_3 xdtc.xmux.O3[3] 0 3f
CW_mux_CO3_2 xdtc.xmux.O3[2] 0 3f
CW_mux_CO3_1 xdtc.xmux.O3[1] 0 3f
CW_mux_CO3_0 xdtc.xmux.O3[0] 0 3f
* ---- dtc_mux: 5 fF: level-4 node spans 16 taps, ~25 um ----
CW_mux_CO4_1 xdtc.xmux.O4[1] 0 5f
CW_mux_CO4_0 xdtc.xmux.O4[0] 0 5f
* ---- dtc_mux: 5 fF: tree output to the fine segment, ~25 um ----
CW_mux_CO5 xdtc.B 0 5f
* ---- dtc_mux: 1 fF: re-buffer to its level-3 TGs, ~5 um ----
CW_mux_CRE2_7 xdtc.xmux.RE2[7] 0 1f
CW_mux_CRE2_6 xdtc.xmux.RE2[6] 0 1f
CW_mux_CRE2_5 xdtc.xmux.RE2[5] 0 1f
CW_mux_CRE2_4 xdtc.xmux.RE2[4] 0 1f
CW_mux_CRE2_3 xdtc.xmux.RE2[3] 0 1f
CW_mux_CRE2_2 xdtc.xmux.RE2[2] 0 1f
CW_mux_CRE2_1 xdtc.xmux.RE2[1] 0 1f
CW_mux_CRE2_0 xdtc.xmux.RE2[0] 0 1f
* ---- dtc_mux: 2 fF: re-buffer to its level-5 TG, ~10 um ----
CW_mux_CRE4_1 xdtc.xmux.RE4[1] 0 2f
CW_mux_CRE4_0 xdtc.xmux.RE4[0] 0 2f
* ---- dtc_mux: 1 fF: as CRE2 ----
CW_mux_CRO2_7 xdtc.xmux.RO2[7] 0 1f
CW_mux_CRO2_6 xdtc.xmux.RO2[6] 0 1f
CW_mux_CRO2_5 xdtc.xmux.RO2[5] 0 1f
CW_mux_CRO2_4 xdtc.xmux.RO2[4] 0 1f
CW_mux_CRO2_3 xdtc.xmux.RO2[3] 0 1f
CW_mux_CRO2_2 xdtc.xmux.RO2[2] 0 1f
CW_mux_CRO2_1 xdtc.xmux.RO2[1] 0 1f
CW_mux_CRO2_0 xdtc.xmux.RO2[0] 0 1f
* ---- dtc_mux: 2 fF: as CRE4 ----
CW_mux_CRO4_1 xdtc.xmux.RO4[1] 0 2f
CW_mux_CRO4_0 xdtc.xmux.RO4[0] 0 2f
* ---- dtc_fine: 3 fF: the slice node, 8 drains within ~15 um ----
CW_fine_CX xdtc.xfine.X 0 3f
* ---- dtc_fine: 1 fF: between the output inverters ----
CW_fine_CXB xdtc.xfine.XB 0 1f
* ---- dtc_fine: 2 fF: output wire inside the cell (the route to snap is the load) ----
CW_fine_CY FREF_DLY 0 2f

* ---- the select wires (design review V38), estimated from the extraction of the drawn cell (signoff run of this change,
* capacitance only): each tree select runs 233 um on two met1 tracks of the tap select at 0.4 um pitch beside its
* neighbours (SO, SE, SEB, SOB below the n row; SE, SO, SOB, SEB above the p row), so the couplings between the
* neighbours are kept as capacitors between them and the rest goes to ground; the slice selects, segment enables,
* LAST and LE are the latch routing of layout/dtc.tcl and layout/dtc_latch.tcl. The gates are in the leaf netlists. ----
CW_sel_SE0 xdtc.SE0 0 20f
CW_sel_SO0 xdtc.SO0 0 30f
CW_sel_SEB0 xdtc.xmux.SEB[0] 0 28f
CW_sel_SOB0 xdtc.xmux.SOB[0] 0 16f
CW_sel_SESO0 xdtc.SE0 xdtc.SO0 55f
CW_sel_SESEB0 xdtc.SE0 xdtc.xmux.SEB[0] 27f
CW_sel_SOSOB0 xdtc.SO0 xdtc.xmux.SOB[0] 28f
CW_sel_SEBSOB0 xdtc.xmux.SEB[0] xdtc.xmux.SOB[0] 54f
CW_sel_SE1 xdtc.SE1 0 20f
CW_sel_SO1 xdtc.SO1 0 30f
CW_sel_SEB1 xdtc.xmux.SEB[1] 0 28f
CW_sel_SOB1 xdtc.xmux.SOB[1] 0 16f
CW_sel_SESO1 xdtc.SE1 xdtc.SO1 55f
CW_sel_SESEB1 xdtc.SE1 xdtc.xmux.SEB[1] 27f
CW_sel_SOSOB1 xdtc.SO1 xdtc.xmux.SOB[1] 28f
CW_sel_SEBSOB1 xdtc.xmux.SEB[1] xdtc.xmux.SOB[1] 54f
CW_sel_SE2 xdtc.SE2 0 20f
CW_sel_SO2 xdtc.SO2 0 30f
CW_sel_SEB2 xdtc.xmux.SEB[2] 0 28f
CW_sel_SOB2 xdtc.xmux.SOB[2] 0 16f
CW_sel_SESO2 xdtc.SE2 xdtc.SO2 55f
CW_sel_SESEB2 xdtc.SE2 xdtc.xmux.SEB[2] 27f
CW_sel_SOSOB2 xdtc.SO2 xdtc.xmux.SOB[2] 28f
CW_sel_SEBSOB2 xdtc.xmux.SEB[2] xdtc.xmux.SOB[2] 54f
CW_sel_SE3 xdtc.SE3 0 20f
CW_sel_SO3 xdtc.SO3 0 30f
CW_sel_SEB3 xdtc.xmux.SEB[3] 0 28f
CW_sel_SOB3 xdtc.xmux.SOB[3] 0 16f
CW_sel_SESO3 xdtc.SE3 xdtc.SO3 55f
CW_sel_SESEB3 xdtc.SE3 xdtc.xmux.SEB[3] 27f
CW_sel_SOSOB3 xdtc.SO3 xdtc.xmux.SOB[3] 28f
CW_sel_SEBSOB3 xdtc.xmux.SEB[3] xdtc.xmux.SOB[3] 54f
CW_sel_SE4 xdtc.SE4 0 20f
CW_sel_SO4 xdtc.SO4 0 30f
CW_sel_SEB4 xdtc.xmux.SEB[4] 0 28f
CW_sel_SOB4 xdtc.xmux.SOB[4] 0 16f
CW_sel_SESO4 xdtc.SE4 xdtc.SO4 55f
CW_sel_SESEB4 xdtc.SE4 xdtc.xmux.SEB[4] 27f
CW_sel_SOSOB4 xdtc.SO4 xdtc.xmux.SOB[4] 28f
CW_sel_SEBSOB4 xdtc.xmux.SEB[4] xdtc.xmux.SOB[4] 54f
* ---- slice selects: ~110 um of met3 and met2 up to the fine segment, SA beside its SAB ----
CW_sel_SA0 xdtc.SA0 0 9f
CW_sel_SAB0 xdtc.SAB0 0 10f
CW_sel_SASAB0 xdtc.SA0 xdtc.SAB0 6f
CW_sel_SA1 xdtc.SA1 0 9f
CW_sel_SAB1 xdtc.SAB1 0 10f
CW_sel_SASAB1 xdtc.SA1 xdtc.SAB1 6f
CW_sel_SA2 xdtc.SA2 0 9f
CW_sel_SAB2 xdtc.SAB2 0 10f
CW_sel_SASAB2 xdtc.SA2 xdtc.SAB2 6f
CW_sel_SA3 xdtc.SA3 0 9f
CW_sel_SAB3 xdtc.SAB3 0 10f
CW_sel_SASAB3 xdtc.SA3 xdtc.SAB3 6f
* ---- segment enables: met3 tracks under the latch and the line (EN1 175 um, EN2 119 um, EN3 67 um); LAST to the latch ----
CW_sel_EN1 xdtc.EN1 0 22f
CW_sel_EN2 xdtc.EN2 0 8f
CW_sel_EN3 xdtc.EN3 0 8f
CW_sel_EN12 xdtc.EN1 xdtc.EN2 11f
CW_sel_EN23 xdtc.EN2 xdtc.EN3 6f
CW_sel_LAST xdtc.LAST 0 30f
CW_sel_LE xdtc.xlatch.LE 0 30f
