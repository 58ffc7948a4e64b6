* ==================================================================================================================
* cnt_tspc.spice: the 7-bit counter of CKV rises, one level above its leaf cells (xschem/cnt_bit, cnt_next)
* ==================================================================================================================
* Q[6:0] counts CKV rises mod 128, every bit one clock-to-Q after the rise (no ripple); retime takes it at STB.
* Function and timing: README section 4.10. Ports: CKV Q0 Q1 Q2 Q3 Q4 Q5 Q6 VDD VSS
.subckt cnt_tspc CKV Q0 Q1 Q2 Q3 Q4 Q5 Q6 VDD VSS
* ---- the clock driver, the carry and the next-state muxes: D_i = T_i ? QB_i : Q_i
xnext CKV Q0 Q1 Q2 Q3 Q4 Q5 Q6 QB0 QB1 QB2 QB3 QB4 QB5 QB6 CK D0 D1 D2 D3 D4 D5 D6 VDD VSS cnt_next
* ---- seven TSPC bits on the one clock CK (the benches set the count on each bit's node S = not Q)
xb0 CK D0 Q0 QB0 VDD VSS cnt_bit
xb1 CK D1 Q1 QB1 VDD VSS cnt_bit
xb2 CK D2 Q2 QB2 VDD VSS cnt_bit
xb3 CK D3 Q3 QB3 VDD VSS cnt_bit
xb4 CK D4 Q4 QB4 VDD VSS cnt_bit
xb5 CK D5 Q5 QB5 VDD VSS cnt_bit
xb6 CK D6 Q6 QB6 VDD VSS cnt_bit
.ends cnt_tspc
