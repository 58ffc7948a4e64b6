* ==================================================================================================================
* retime.spice: the count's capture flops and the REF_LOST watchdog, one level above its leaf cells
* (xschem/retime_ff, retime_ctl)
* ==================================================================================================================
* Q[6:0] = cnt_tspc's D[6:0] at the STB rise, held to the next STB for the logic; REF_LOST after 241 to 256 CKV
* edges without a strobe. Function and timing: README section 4.10.
* Ports: STB CKV D0..D6 Q0..Q6 REF_LOST VDD VSS. CKV stays in the port list of the architecture; no device uses
* it (the watchdog counts CKV through D3, which costs no clock load at the CKV rate).
.subckt retime STB CKV D0 D1 D2 D3 D4 D5 D6 Q0 Q1 Q2 Q3 Q4 Q5 Q6 REF_LOST VDD VSS
* ---- the strobe driver STB -> STBN -> STBP and the watchdog, clocked by count bit D3
xctl STB D3 STBN STBP REF_LOST VDD VSS retime_ctl
* ---- seven capture flip-flops on the two strobe phases
xf0 STBN STBP D0 Q0 VDD VSS retime_ff
xf1 STBN STBP D1 Q1 VDD VSS retime_ff
xf2 STBN STBP D2 Q2 VDD VSS retime_ff
xf3 STBN STBP D3 Q3 VDD VSS retime_ff
xf4 STBN STBP D4 Q4 VDD VSS retime_ff
xf5 STBN STBP D5 Q5 VDD VSS retime_ff
xf6 STBN STBP D6 Q6 VDD VSS retime_ff
.ends retime
