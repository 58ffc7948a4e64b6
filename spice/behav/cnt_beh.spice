* cnt_beh: behavioural 7-bit counter of CKV rises for the settling run (settle bench) only, never in the IP.
* Same ports as the transistor cnt_tspc. XSPICE toggle flip-flops in a ripple chain (stage i+1 is clocked by
* the rise of stage i's inverted output, 5 ps a stage); the outputs are bridged back to VDD-level nodes so that
* the transistor retime flops capture them as they would the transistor counter.
.subckt cnt_beh CKV Q0 Q1 Q2 Q3 Q4 Q5 Q6 VDD VSS
aone one cnt_one
aadc [CKV] [dckv] cnt_adc
at0 one dckv NULL NULL dq0 nq0 cnt_tff
at1 one nq0  NULL NULL dq1 nq1 cnt_tff
at2 one nq1  NULL NULL dq2 nq2 cnt_tff
at3 one nq2  NULL NULL dq3 nq3 cnt_tff
at4 one nq3  NULL NULL dq4 nq4 cnt_tff
at5 one nq4  NULL NULL dq5 nq5 cnt_tff
at6 one nq5  NULL NULL dq6 nq6 cnt_tff
adac [dq0 dq1 dq2 dq3 dq4 dq5 dq6] [Q0 Q1 Q2 Q3 Q4 Q5 Q6] cnt_dac
.model cnt_one d_pullup(load=1e-15)
.model cnt_tff d_tff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model cnt_adc adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1e-12 fall_delay=1e-12)
.model cnt_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30e-12 t_fall=30e-12)
.ends cnt_beh
