* ==================================================================================================================
* cnt_beh.spice: behavioural 7-bit counter of CKV falls for the settling run (settle bench) only, never in the IP
* ==================================================================================================================
* Same ports as the transistor cnt_tspc, and its structure: synchronous, every bit one clock-to-output after the
* CKV fall (no ripple). The settle bench fits each bit to cnt_tspc at the corner and the target frequency
* (loopcal.measure_cnt): rdI/fdI its rising/falling delay from CKV's falling VDD/2 to its own, reI/feI its 20-80 %
* edges, vh the corner's supply. The defaults are never used: the bench passes every value.
.subckt cnt_beh CKV Q0 Q1 Q2 Q3 Q4 Q5 Q6 VDD VSS vh=1.8
+ rd0=250p rd1=250p rd2=250p rd3=250p rd4=250p rd5=250p rd6=250p
+ fd0=250p fd1=250p fd2=250p fd3=250p fd4=250p fd5=250p fd6=250p
+ re0=60p re1=60p re2=60p re3=60p re4=60p re5=60p re6=60p
+ fe0=60p fe1=60p fe2=60p fe3=60p fe4=60p fe5=60p fe6=60p
aone one cnt_one
aadc [CKV] [dckv] cnt_adc
ack dckv ckf cnt_inv
* ---- state: T flip-flops on one clock, the inverse of CKV, T_i = Q0..Q(i-1) all high ----
at0 one ckf NULL NULL dq0 NULL cnt_t0
at1 dq0 ckf NULL NULL dq1 NULL cnt_t1
at2 t2  ckf NULL NULL dq2 NULL cnt_t2
at3 t3  ckf NULL NULL dq3 NULL cnt_t3
at4 t4  ckf NULL NULL dq4 NULL cnt_t4
at5 t5  ckf NULL NULL dq5 NULL cnt_t5
at6 t6  ckf NULL NULL dq6 NULL cnt_t6
ag2 [dq0 dq1] t2 cnt_and
ag3 [dq0 dq1 dq2] t3 cnt_and
ag4 [dq0 dq1 dq2 dq3] t4 cnt_and
ag5 [dq0 dq1 dq2 dq3 dq4] t5 cnt_and
ag6 [dq0 dq1 dq2 dq3 dq4 dq5] t6 cnt_and
* ---- outputs: linear ramps of edge/0.6 (20-80 % = edge), each started edge/1.2 before its VDD/2 delay ----
ad0 [dq0] [Q0] cnt_d0
ad1 [dq1] [Q1] cnt_d1
ad2 [dq2] [Q2] cnt_d2
ad3 [dq3] [Q3] cnt_d3
ad4 [dq4] [Q4] cnt_d4
ad5 [dq5] [Q5] cnt_d5
ad6 [dq6] [Q6] cnt_d6
.model cnt_one d_pullup(load=1e-15)
* clocked at CKV's VDD/2, as the delays are measured (at the next analog time point after the crossing)
.model cnt_adc adc_bridge(in_low={vh/2} in_high={vh/2} rise_delay=1e-12 fall_delay=1e-12)
* the clock's inversion: 1 ps; the carry gates: 1 ps, settled a CKV period before the next fall samples them
.model cnt_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model cnt_and d_and(rise_delay=1e-12 fall_delay=1e-12)
* each bit's flip-flop: 1 ps from the clock (and 1 ps of bridge, 1 ps of inversion), then its own delay to the ramp's
* start
.model cnt_t0 d_tff(clk_delay=1e-12 ic=0 rise_delay={rd0-re0/1.2-3e-12} fall_delay={fd0-fe0/1.2-3e-12})
.model cnt_t1 d_tff(clk_delay=1e-12 ic=0 rise_delay={rd1-re1/1.2-3e-12} fall_delay={fd1-fe1/1.2-3e-12})
.model cnt_t2 d_tff(clk_delay=1e-12 ic=0 rise_delay={rd2-re2/1.2-3e-12} fall_delay={fd2-fe2/1.2-3e-12})
.model cnt_t3 d_tff(clk_delay=1e-12 ic=0 rise_delay={rd3-re3/1.2-3e-12} fall_delay={fd3-fe3/1.2-3e-12})
.model cnt_t4 d_tff(clk_delay=1e-12 ic=0 rise_delay={rd4-re4/1.2-3e-12} fall_delay={fd4-fe4/1.2-3e-12})
.model cnt_t5 d_tff(clk_delay=1e-12 ic=0 rise_delay={rd5-re5/1.2-3e-12} fall_delay={fd5-fe5/1.2-3e-12})
.model cnt_t6 d_tff(clk_delay=1e-12 ic=0 rise_delay={rd6-re6/1.2-3e-12} fall_delay={fd6-fe6/1.2-3e-12})
* each bit's bridge: 0 to the corner's supply, ramps of its fitted edges
.model cnt_d0 dac_bridge(out_low=0 out_high={vh} out_undef={vh/2} t_rise={re0/0.6} t_fall={fe0/0.6})
.model cnt_d1 dac_bridge(out_low=0 out_high={vh} out_undef={vh/2} t_rise={re1/0.6} t_fall={fe1/0.6})
.model cnt_d2 dac_bridge(out_low=0 out_high={vh} out_undef={vh/2} t_rise={re2/0.6} t_fall={fe2/0.6})
.model cnt_d3 dac_bridge(out_low=0 out_high={vh} out_undef={vh/2} t_rise={re3/0.6} t_fall={fe3/0.6})
.model cnt_d4 dac_bridge(out_low=0 out_high={vh} out_undef={vh/2} t_rise={re4/0.6} t_fall={fe4/0.6})
.model cnt_d5 dac_bridge(out_low=0 out_high={vh} out_undef={vh/2} t_rise={re5/0.6} t_fall={fe5/0.6})
.model cnt_d6 dac_bridge(out_low=0 out_high={vh} out_undef={vh/2} t_rise={re6/0.6} t_fall={fe6/0.6})
.ends cnt_beh
