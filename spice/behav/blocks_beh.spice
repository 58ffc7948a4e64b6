* Behavioural stand-ins of the analog blocks, used only to close the loop before the transistor blocks existed
* and to find which block breaks it when the transistor ones are swapped in one at a time (doc/notes/). Same
* ports as the transistor blocks. XSPICE gates and bridges with their delays set explicitly (their default is
* 1 ns). Never part of the IP: the loop bench's deck is checked to hold none of these.

* ref_buf_beh: CLK_REF follows REFIN (0.3 ns); FREF_P rises with REFIN and falls 6 ns later.
.subckt ref_buf_beh REFIN FREF_P CLK_REF EN VDD VSS
aadc [REFIN EN] [dr den] beh_adc
adel dr drd beh_d6n
ainv drd drdn beh_inv0
aand [dr drdn den] dp beh_and
aclk [dr den] dc beh_and
adac [dp dc] [FREF_P CLK_REF] beh_dac
.ends ref_buf_beh

* dtc_beh: FREF_DLY rises t0 + code*step after FREF_P rises; the code is taken at the FREF_P rise (the latch).
* A ramp capacitor charges at 1 V/ns while FREF_P is high and is emptied while it is low; a comparator at
* (t0 + code*step) V/ns gives the edge, and a kit buffer drives FREF_DLY.
.subckt dtc_beh FREF_P C0 C1 C2 C3 C4 C5 C6 C7 FREF_DLY VDD VSS t0=0.8n step=17p
aadc [FREF_P C0 C1 C2 C3 C4 C5 C6 C7] [dp dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7] beh_adc
al0 dc0 dp NULL NULL dq0 dnq0 beh_dff
al1 dc1 dp NULL NULL dq1 dnq1 beh_dff
al2 dc2 dp NULL NULL dq2 dnq2 beh_dff
al3 dc3 dp NULL NULL dq3 dnq3 beh_dff
al4 dc4 dp NULL NULL dq4 dnq4 beh_dff
al5 dc5 dp NULL NULL dq5 dnq5 beh_dff
al6 dc6 dp NULL NULL dq6 dnq6 beh_dff
al7 dc7 dp NULL NULL dq7 dnq7 beh_dff
adac [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7] [l0 l1 l2 l3 l4 l5 l6 l7] beh_dac
Bcode ncode VSS V = (V(l0)>0.9)*1 + (V(l1)>0.9)*2 + (V(l2)>0.9)*4 + (V(l3)>0.9)*8 + (V(l4)>0.9)*16
+ + (V(l5)>0.9)*32 + (V(l6)>0.9)*64 + (V(l7)>0.9)*128
Bramp VSS nramp I = (V(FREF_P,VSS) > V(VDD,VSS)/2) ? 1e-3 : -V(nramp,VSS)*1e-2
Cramp nramp VSS 1p
Rramp nramp VSS 1e9
Bcmp ncmp VSS V = V(VDD,VSS)/2*(1 + tanh(200*(V(nramp,VSS) - (t0 + V(ncode,VSS)*step)*1e9)))
xb ncmp VSS VSS VDD VDD FREF_DLY sky130_fd_sc_hd__buf_2
.ends dtc_beh

* snap_beh: CKG = FREF_DLY taken by each CKV rise (its first rise after FREF_DLY rises is the gated edge);
* STB = CKG taken by the next CKV fall; START = FREF_DLY delayed as the CKG flop is (20 ps).
.subckt snap_beh FREF_DLY CKV CKG STB START VDD VSS
aadc [FREF_DLY CKV] [df dk] beh_adc
ainv dk dkn beh_inv0
ag df dk NULL NULL dg ndg beh_dff
as dg dkn NULL NULL ds nds beh_dff
ad df dst beh_d20p
adac [dg ds dst] [CKG STB START] beh_dac
.ends snap_beh

* tdc_beh: 8 taps of START, 26 ps apart, taken by the CKG rise: a thermometer of how far START ran.
.subckt tdc_beh START CKG Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
aadc [START CKG] [ds dg] beh_adc
at0 ds  dt0 beh_d26p
at1 dt0 dt1 beh_d26p
at2 dt1 dt2 beh_d26p
at3 dt2 dt3 beh_d26p
at4 dt3 dt4 beh_d26p
at5 dt4 dt5 beh_d26p
at6 dt5 dt6 beh_d26p
at7 dt6 dt7 beh_d26p
aq0 dt0 dg NULL NULL dq0 dnq0 beh_dff
aq1 dt1 dg NULL NULL dq1 dnq1 beh_dff
aq2 dt2 dg NULL NULL dq2 dnq2 beh_dff
aq3 dt3 dg NULL NULL dq3 dnq3 beh_dff
aq4 dt4 dg NULL NULL dq4 dnq4 beh_dff
aq5 dt5 dg NULL NULL dq5 dnq5 beh_dff
aq6 dt6 dg NULL NULL dq6 dnq6 beh_dff
aq7 dt7 dg NULL NULL dq7 dnq7 beh_dff
adac [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7] [Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7] beh_dac
.ends tdc_beh

* retime_beh: the count taken at the STB rise; REF_LOST is not modelled (held low).
.subckt retime_beh STB CKV D0 D1 D2 D3 D4 D5 D6 Q0 Q1 Q2 Q3 Q4 Q5 Q6 REF_LOST VDD VSS
aadc [STB D0 D1 D2 D3 D4 D5 D6] [rs rd0 rd1 rd2 rd3 rd4 rd5 rd6] beh_adc
ar0 rd0 rs NULL NULL dq0 dnq0 beh_dff
ar1 rd1 rs NULL NULL dq1 dnq1 beh_dff
ar2 rd2 rs NULL NULL dq2 dnq2 beh_dff
ar3 rd3 rs NULL NULL dq3 dnq3 beh_dff
ar4 rd4 rs NULL NULL dq4 dnq4 beh_dff
ar5 rd5 rs NULL NULL dq5 dnq5 beh_dff
ar6 rd6 rs NULL NULL dq6 dnq6 beh_dff
alo rl beh_lo
adac [dq0 dq1 dq2 dq3 dq4 dq5 dq6 rl] [Q0 Q1 Q2 Q3 Q4 Q5 Q6 REF_LOST] beh_dac
.ends retime_beh

* bias_beh: VBN and VBP from resistive dividers (no start-up, no noise).
.subckt bias_beh EN VBN VBP VDD VSS
rn1 VDD VBN 100k
rn2 VBN VSS 100k
rp1 VDD VBP 100k
rp2 VBP VSS 100k
.ends bias_beh

* out_buf_beh: CLKOUT follows CKV while EN is high (a kit buffer does the drive).
.subckt out_buf_beh CKV EN CLKOUT VDD VSS
xa CKV EN VSS VSS VDD VDD n1 sky130_fd_sc_hd__and2_4
xb n1 VSS VSS VDD VDD CLKOUT sky130_fd_sc_hd__clkbuf_16
.ends out_buf_beh

.model beh_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.model beh_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
.model beh_inv0 d_inverter(rise_delay=1p fall_delay=1p)
.model beh_and d_and(rise_delay=1p fall_delay=1p)
.model beh_d6n d_buffer(rise_delay=6n fall_delay=6n)
.model beh_d20p d_buffer(rise_delay=20p fall_delay=20p)
.model beh_d26p d_buffer(rise_delay=26p fall_delay=26p)
.model beh_lo d_pulldown(load=1f)
