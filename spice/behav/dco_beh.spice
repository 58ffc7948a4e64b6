* ==================================================================================================================
* dco_beh.spice: behavioural oscillator for the settling run and the all-behavioural loop only, never in the IP
* ==================================================================================================================
* Same ports as spice/dco.spice. An XSPICE controlled digital oscillator (d_osc, exact event times, no integration
* error) whose frequency is a line in the fine code, f = f0 + kf * fine, fine = sum(2^i * F_i) (F_i read against
* VDD/2); f0 and kf are fitted by the settle bench to the transistor DCO's measurement of the band in use at the
* corner (the band inputs are not modelled: the settling run holds the band). A kit std-cell buffer drives CKV, so
* the next stages see a real edge.
.subckt dco_beh B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 VBN VBP CKV VDD VSS f0=900e6 kf=400e3
Bfine nfine VSS V = (V(F0,VSS)>V(VDD,VSS)/2)*1 + (V(F1,VSS)>V(VDD,VSS)/2)*2 + (V(F2,VSS)>V(VDD,VSS)/2)*4
+ + (V(F3,VSS)>V(VDD,VSS)/2)*8 + (V(F4,VSS)>V(VDD,VSS)/2)*16 + (V(F5,VSS)>V(VDD,VSS)/2)*32
+ + (V(F6,VSS)>V(VDD,VSS)/2)*64 + (V(F7,VSS)>V(VDD,VSS)/2)*128
aosc nfine dosc dco_osc
adac [dosc] [nsq] dco_dac
xbuf nsq VSS VSS VDD VDD CKV sky130_fd_sc_hd__buf_4
.model dco_osc d_osc(cntl_array=[0 255] freq_array=[{f0} {f0+255*kf}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model dco_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40e-12 t_fall=40e-12)
.ends dco_beh
