* dco_beh: behavioural oscillator for the settling run (settle bench) only, never in the IP.
* Same ports as spice/dco.spice. A quadrature oscillator whose frequency follows the fine code:
*   f = f0 + kf * fine,   fine = sum(2^i * F_i)   (F_i read against VDD/2)
*   dx/dt = -2 pi f y + g (1 - x^2 - y^2) x,   dy/dt = 2 pi f x + g (1 - x^2 - y^2) y
* f0 and kf are fitted by the settle bench to the transistor DCO's own measurement of the band in use at the
* corner (the band inputs are not modelled: the settling run holds the band). CKV rises where y crosses zero
* upwards; its output stage is a kit std-cell buffer, so the next stages see a real edge.
.subckt dco_beh B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 VBN VBP CKV VDD VSS f0=900e6 kf=400e3 g=5e7
Bfine nfine VSS V = (V(F0,VSS)>V(VDD,VSS)/2)*1 + (V(F1,VSS)>V(VDD,VSS)/2)*2 + (V(F2,VSS)>V(VDD,VSS)/2)*4
+ + (V(F3,VSS)>V(VDD,VSS)/2)*8 + (V(F4,VSS)>V(VDD,VSS)/2)*16 + (V(F5,VSS)>V(VDD,VSS)/2)*32
+ + (V(F6,VSS)>V(VDD,VSS)/2)*64 + (V(F7,VSS)>V(VDD,VSS)/2)*128
Rfine nfine nfinef 1k
Cfine nfinef VSS 20f
Bx VSS nx I = -2*pi*(f0 + kf*V(nfinef,VSS))*V(ny,VSS)*1e-12 + g*(1 - V(nx,VSS)**2 - V(ny,VSS)**2)*V(nx,VSS)*1e-12
Cx nx VSS 1p
By VSS ny I =  2*pi*(f0 + kf*V(nfinef,VSS))*V(nx,VSS)*1e-12 + g*(1 - V(nx,VSS)**2 - V(ny,VSS)**2)*V(ny,VSS)*1e-12
Cy ny VSS 1p
Bsq nsq VSS V = V(VDD,VSS)/2*(1 + tanh(40*V(ny,VSS)))
xbuf nsq VSS VSS VDD VDD CKV sky130_fd_sc_hd__buf_4
.ic v(nx)=1 v(ny)=0
.ends dco_beh
