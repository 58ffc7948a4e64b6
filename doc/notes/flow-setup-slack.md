# The logic's setup slack at ss_100C_1v60 through the flow bench (the logic's timing rework, design review V32)

*Figures are the flow bench's (flow/sta.tcl on the routed 6_final.odb with its extracted SPEF, one corner a
session, 5 % derate on cells and nets), from the runs named; the grouped endpoint lists come from an OpenROAD
session of the same kind on the same files (the worst path of each start and end register group).*

**Miss.** The per-cycle datapath of the logic does not fit the 20 ns reference cycle at ss_100C_1v60 with the
5 % derate. Fast (ff_n40C_1v95) and hold at both corners are met in every complete run.

## Attempts

1. **The logic before its timing rework (flow-x7, runs/flow-x7.txt; helper F's committed settings).** Setup −23.992 ns at
   slow (u_seq.hp_q → u_seq.gm_f, a SELECT product formed combinationally) and −1.143 ns at fast (u_seq.state →
   fine[4], a code decoded after its flop); hold +0.439 / +0.126 ns. 19,660 placed cells.
2. **The merged logic of its timing rework (flow-m2, runs/flow-m2.txt).** One product on each per-cycle path (A = (α + β)·G_b
   and T = S >>> β_sh registered, the phase detector's decode and x0·inv_k before its capture), every analog-facing
   code from a flop, the event products on the divider's shift-add multiplier, the band records without reset.
   After the tree, before routing, the worst groups at slow were SELECT's scan (u_seq.hp_q → u_bs.best_d_q,
   −5.06 ns: the record read's 32:1 multiplexer and the comparison's adders on one path), DTC_CAL's sums
   (cnt → u_cal.cal_diff, −4.87 ns), the loop filter (u_pd.phi_lf → u_sd.fine, −4.77 ns) and the prediction
   (u_seq.state → u_acc.dtc_code, −5.65 ns: K̂'s RESET multiplexer, then the 13 × 14 product of full adders at
   1.15 to 1.2 ns each).
3. **SELECT's scan in two stages, DTC_CAL's sums a cycle after the last count, the sequencer on REF_LOST's
   synchroniser (flow-a3, runs/flow-a3.txt).** Setup −3.060 ns at slow, +1.032 ns at fast; hold +0.494 / +0.125 ns.
   The worst groups at slow, routed and extracted: the loop filter and the Sigma-Delta (u_pd.phi_lf → u_sd.fine
   −3.060, → u_sd.acc −3.022, → u_lf.otw −2.919 ns), the prediction (u_seq.state → u_acc.dtc_code −2.936 ns) and the
   hop's phase decode into the divider's and the sequencer's registers (u_seq.hp_q → u_div.num_q −2.015 ns and
   380 of the 462 failing endpoints start there, from −1.9 ns to −0.02 ns).
4. **The same logic with Yosys's Booth multipliers and adder trees (flow-a4, runs/flow-a4.txt).** Worse: after global
   routing the flow's own slack read −4.837 ns against flow-a3's −3.938 ns at the same stage; stopped there.

## Cause and what would close it

The products are mapped to the kit's fa_1 and ha_1 cells (the platform's adder map), 1.15 to 1.2 ns each at slow,
five to six in a row in each partial-product tree, before a Kogge-Stone carry. What is left after attempt 3 is
about 3 ns on three kinds of path: the filter's product into its four-term adder and the Sigma-Delta's carry, the
prediction's product behind K̂'s multiplexer, and the hop's phase decode fanning out to the divider's operand set-up.
Not tried: the divider's and multiplier's start pulses and operand selects from their own flops (one cycle later,
with the sequencer's handshake moved to match), K̂'s multiplexer replaced by a register loaded in RESET, and a
second register stage in the filter, which changes the loop latency from 3 to 4 (the gains, the model's bandwidth
rows and the loop bench would follow, the logic's timing rework, part 1).
